import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from agarin import (bits, capture, clocks, codes, cpu, energy, eye, measure, pi_code, prbs, reset_state, spice,
                    transmitter, waveform)
from agarin.finfet import with_junctions

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "agarin_channel.spice"
LANE = ROOT / "build" / "netlist" / "agarin_lane.spice"

UI = transmitter.UI
STEPS = eye.STEPS
PERIOD = clocks.CLOCK_PERIOD
WORD = 8 * UI
TX_COMMON_MODE = 0.35
CODE_RESISTANCE = 1e3
RESET_RELEASE = 0.4e-9
SETTLE_WORDS = 1
LANE_BITS = 127
MAX_LATENCY = 48
BRING_UP_SEED = 7
BRING_UP_WORDS = 60_000
BLOCK_WORKERS = 3

# eye widths are taken where every decision clears the assumed 30 mV slicer offset plus half the 20 mV band
WIDTH_LEVEL = 0.030 + 0.020 / 2

# The interpolators' output chains are AC-coupled and self-biased, so at the operating point their
# outputs do not follow the bench clocks. They sit low there (0.2 to 7 mV at the five corners of the
# CI run with rshunt), and the TSPC start is worked out for that and for rstb low. run_lane checks
# the interpolator outputs at t = 0 and fails if they start high.
START_LEVELS = {"vdd": 1, "rstb": 0, "xlane.ckd": 0, "xlane.ckdb": 0, "xlane.cke": 0, "xlane.ckeb": 0}
START_CLOCKS = [("xlane.ckd", "xlane.ckdb"), ("xlane.cke", "xlane.ckeb")]

# realigned bus: q[i] of the lane is (kind, serial slot within the 8-UI word); E270's q[0] is the
# edge after the previous word's last data bit, so its slot is -1
BUS_ORDER = ([("data", 2 * k) for k in range(4)] + [("edge", 2 * k) for k in range(4)]
             + [("data", 2 * k + 1) for k in range(4)] + [("edge", 2 * k - 1) for k in range(4)])

# the edge slicers' demuxes, whose first rank runs on the edge divider, and that rank's outputs
EDGE_DEMUXES = {"e90": "xdme90", "e270": "xdme270"}
RANK1_OUTPUTS = ("a1", "b2")

LANE_PORTS = (["padp", "padn", "ckip", "ckin", "ckqp", "ckqn"] + [f"wd{k}" for k in range(15, -1, -1)]
              + ["sid", "sqd"] + [f"we{k}" for k in range(15, -1, -1)] + ["sie", "sqe", "rstb"]
              + [f"q{k}" for k in range(15, -1, -1)] + ["ck2", "ck2b", "vdd", "0"])


def includes(corner, *more):
    files = [corner.header, corner.netlist, *more]
    for path in files:
        if not Path(path).is_file():
            raise FileNotFoundError(f"lane: no file {path}")
    return [f".include {Path(path).resolve()}" for path in files]


# vdsat of the CTLE's upper tail devices, whose drains are the pair's sources
UPPER_TAILS = (("p", "n6", "sp", "mid_n3"), ("n", "n7", "sn", "mid_n4"))
UPPER_VDSAT = [f"ctle_upper_vdsat_{side}" for side, *_ in UPPER_TAILS]


def control(stop, data, vectors, step=1e-12):
    saved = " ".join(f"@n.xlane.xctle.{device}[vdssat]" for _, device, *_ in UPPER_TAILS)
    derived = [f"let ctle_upper_vdsat_{side} = @n.xlane.xctle.{device}[vdssat]" for side, device, *_ in UPPER_TAILS]
    return [f".tran {step * 1e12:g}p {stop * 1e12:.3f}p 0 {step * 1e12:g}p", ".option method=gear",
            ".control", f"save all {saved}", "run", *derived, f"wrdata {data} {' '.join(vectors)}",
            f"echo {spice.DONE}", ".endc", ".end", ""]


# whole lane

def code_lines(prefix, code):
    setting = pi_code.decode(code)
    levels = dict(zip([f"{prefix}{k}" for k in range(15, -1, -1)], setting.bits()))
    levels[f"si{prefix[1]}"], levels[f"sq{prefix[1]}"] = setting.si, setting.sq
    lines = []
    for net, level in levels.items():
        lines += [f"Vcode_{net} code_{net} 0 {'{vdd}' if level else '0'}",
                  f"Rcode_{net} code_{net} {net} {CODE_RESISTANCE:g}"]
    return lines


def lane_deck(corner, sent, choice, stop, top=LANE):
    lines = [f"agarin lane, PRBS7 through the channel, corner {corner.name}"]
    lines += includes(corner, top, CHANNEL)
    lines += ["Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]
    lines += transmitter.source_lines(sent, common_mode=TX_COMMON_MODE)
    lines += ["Xchannel txp txn padp padn agarin_channel", ""]
    lines += clocks.clock_sources(stop)
    lines += code_lines("wd", choice.data_code) + code_lines("we", choice.edge_code)
    release = RESET_RELEASE * 1e12
    lines += [f"Vrstb rstb_source 0 PWL(0 0 {release:.1f}p 0 {release + 20:.1f}p {{vdd}})",
              f"Rrstb rstb_source rstb {CODE_RESISTANCE:g}", ""]
    instance = "Xlane " + " ".join(LANE_PORTS) + " agarin_lane"
    lines += [instance, ""]

    # the logic's capture flops, as their input inverters
    for k in range(16):
        lines += [with_junctions(f"Nloadn{k} qload{k} q{k} 0 0 nmos_lvt nfin=2 l=20n"),
                  with_junctions(f"Nloadp{k} qload{k} q{k} vdd_bench vdd_bench pmos_lvt nfin=2 l=20n")]
    lines += [with_junctions("Nloadck2n ck2load ck2 0 0 nmos_lvt nfin=4 l=20n"),
              with_junctions("Nloadck2p ck2load ck2 vdd_bench vdd_bench pmos_lvt nfin=4 l=20n"), ""]

    vectors = (["v(xlane.slp)", "v(xlane.sln)", "i(vdd)", "v(ck2)", "v(xlane.xctle.sp)", "v(xlane.xctle.sn)",
                "v(xlane.xctle.mid_n3)", "v(xlane.xctle.mid_n4)", *UPPER_VDSAT, "v(xlane.vcm)", "v(ckip)", "v(xlane.ckd)", "v(xlane.ckdb)", "v(xlane.cke)", "v(xlane.ckeb)"]
               + [f"v(xlane.{name})" for name in ("ck4i", "ck4ib", "ck4q", "ck4qb", "d0", "e90", "d180", "e270")]
               + [f"v(xlane.{name})" for name in ("ck4e", "ck4eb", "ck4eq", "ck4eqb")]
               + [f"v(xlane.{demux}.{node})" for demux in EDGE_DEMUXES.values() for node in RANK1_OUTPUTS]
               + ["v(ck2b)"] + [f"v(q{k})" for k in range(16)])
    lines += start_lines(corner, top, instance) + [""]
    return lines + control(stop, "lane.txt", vectors), vectors


def start_lines(corner, top, instance):
    """The TSPC storage nodes and slicer latches at their reset state, so that no node needs a shunt."""
    text = "\n".join(Path(path).read_text() for path in (corner.netlist, top))
    state = reset_state.start_state(text, [instance], START_LEVELS, START_CLOCKS)
    return ["* start: TSPC storage nodes and slicer SR latch outputs at their reset state by .ic, the other "
            "flop nodes by .nodeset, for rstb low and the interpolator outputs low at t = 0"] + state.lines()


def check_start(columns, vdd):
    """The interpolator outputs must start at the levels that the TSPC start was worked out for."""
    for net in [net for pair in START_CLOCKS for net in pair]:
        value = float(columns[f"v({net})"][0])
        if (value > vdd / 2) != bool(START_LEVELS[net]):
            raise RuntimeError(f"lane: {net} starts at {value:.3f} V, but the TSPC start takes it "
                               f"{'high' if START_LEVELS[net] else 'low'}")


def rising(time, wave, level):
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def bus_words(time, columns, vdd, start):
    """Bus words sampled on ck2 rise; the demux launches on ck2 fall."""
    edges = rising(time, columns["v(ck2)"], vdd / 2)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise RuntimeError("lane: ck2 did not toggle after reset")
    rows = np.array([[np.interp(edges, time, columns[f"v(q{k})"]) > vdd / 2 for k in range(16)]]).squeeze(0).T
    return edges, rows.astype(np.uint8)


def serial(rows, order=BUS_ORDER):
    """Data and edge streams of the bus words; a slot of -1 is taken from the next word as slot 7."""
    rows, order = rows.copy(), list(order)
    for position, (kind, slot) in enumerate(order):
        if slot == -1:
            rows[:-1, position] = rows[1:, position]
            order[position] = (kind, bits.SLOTS - 1)
    return bits.assemble(rows[:-1], order)


LANE_UNITS = MAX_LATENCY + LANE_BITS + 3 * 8


def run_lane(corner, choice, top=LANE):
    """PRBS7 from T0, long enough that LANE_BITS bits past the latency window reach the bus."""
    sent = np.tile(prbs.prbs7(LANE_BITS), int(np.ceil(LANE_UNITS / LANE_BITS)) + 1)
    stop = transmitter.T0 + LANE_UNITS * UI
    folder = corner.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    deck, vectors = lane_deck(corner, sent, choice, stop, top)
    spice.run("\n".join(deck), folder, "lane")
    time, values = waveform.read_wrdata(folder / "lane.txt", stop, vectors=len(vectors))
    columns = {name: values[:, index] for index, name in enumerate(vectors)}
    check_start(columns, corner.vdd)
    return sent, time, columns


def aligned(stream, first):
    """The stream placed at its absolute UI index; the leading filler is never scored."""
    return np.concatenate([np.zeros(first, dtype=np.uint8), stream])


def upper_tail(columns, running):
    """Lowest Vds, and lowest Vds minus vdsat, of the CTLE's upper tail devices over the running words."""
    vds, headroom = [], []
    for side, _, source, middle in UPPER_TAILS:
        across = columns[f"v(xlane.xctle.{source})"][running] - columns[f"v(xlane.xctle.{middle})"][running]
        vds.append(across.min())
        headroom.append((across - columns[f"ctle_upper_vdsat_{side}"][running]).min())
    return float(min(vds)), float(min(headroom))


def figures(corner, sent, time, columns, pulse, choice):
    edges, rows = bus_words(time, columns, corner.vdd, RESET_RELEASE + SETTLE_WORDS * WORD)
    data, edge_bits = serial(rows)

    # slot 0 of the first word sits at the UI that starts a word before its sampling edge
    first = int(np.floor((edges[0] - transmitter.T0) / UI)) - 8
    if first > MAX_LATENCY:
        raise RuntimeError("lane: the first bus word comes after the latency window")
    data, edge_bits = aligned(data, first), aligned(edge_bits, first)
    compared = bits.compare(sent, data, MAX_LATENCY, minimum_bits=LANE_BITS)
    shift = MAX_LATENCY - compared.latency
    checked, edge_errors = bits.edge_errors(sent[shift:], edge_bits[MAX_LATENCY:], 0)

    # both eyes on the model's origin, so a timing offset between them shows
    differential = columns["v(xlane.slp)"] - columns["v(xlane.sln)"]
    model_fold = eye.superposition_fold(pulse, sent[:LANE_BITS], UI, transmitter.T0)
    skip = int(np.ceil((RESET_RELEASE + 2 * WORD - transmitter.T0) / UI))
    transistor_fold = eye.fold_bits(time, differential, UI, model_fold.origin, sent, skip=skip)
    noiseless, measured = eye.eye_of_folded(model_fold), eye.eye_of_folded(transistor_fold)

    # The centres are those of the spans open at 0 V, which a gain difference does not move. Heights are
    # taken where D0 sampled and widths at the offset plus half the band.
    trained = choice.data_time_ps * 1e-12
    model_height, transistor_height = eye.height_at(model_fold, trained), eye.height_at(transistor_fold, trained)
    model_span, transistor_span = eye.opening_at(model_fold, WIDTH_LEVEL), eye.opening_at(transistor_fold, WIDTH_LEVEL)
    height_error = eye.signed_error_pct(model_height, transistor_height)
    width_error = eye.signed_error_pct(model_span.width_ui, transistor_span.width_ui)
    offset = eye.centre_offset(noiseless, measured)

    start = edges[0]
    count = int((edges[-1] - start) / UI)
    per_bit = energy.energy_per_bit(time, columns["i(vdd)"], corner.vdd, start, count, UI, sign=-1)
    # headroom and common modes over the bus words only, after the operating point and reset
    running = time > start
    tail = min(columns["v(xlane.xctle.sp)"][running].min(), columns["v(xlane.xctle.sn)"][running].min())
    upper_vds, upper_headroom = upper_tail(columns, running)
    common = np.mean((columns["v(xlane.slp)"][running] + columns["v(xlane.sln)"][running]) / 2)
    pad_common = np.mean(columns["v(xlane.vcm)"][running])
    return {
        "bits": compared.bits,
        "errors": compared.errors + edge_errors,
        "data_errors": compared.errors,
        "edge_errors": edge_errors,
        "edges_checked": checked,
        "latency_ui": compared.latency,
        "eye_height_mv": measured.height_mv,
        "eye_width_ui": measured.width_ui,
        "model_eye_height_mv": noiseless.height_mv,
        "model_eye_width_ui": noiseless.width_ui,
        "trained_time_ps": (model_fold.origin + ((trained - model_fold.origin) / UI % 1.0) * UI) * 1e12,
        "model_eye_centre_ps": noiseless.centre_time * 1e12,
        "eye_centre_ps": measured.centre_time * 1e12,
        "eye_centre_offset_ps": offset * 1e12,
        "eye_height_trained_mv": transistor_height,
        "model_eye_height_trained_mv": model_height,
        "eye_width_40mv_ui": transistor_span.width_ui,
        "model_eye_width_40mv_ui": model_span.width_ui,
        "model_height_error_pct": abs(height_error),
        "model_height_error_signed_pct": height_error,
        "model_width_error_pct": abs(width_error),
        "model_width_error_signed_pct": width_error,
        "energy_pj_per_bit": per_bit,
        "ctle_tail_vds_min_mv": tail * 1e3,
        "ctle_upper_tail_vds_min_mv": upper_vds * 1e3,
        "ctle_upper_tail_headroom_mv": upper_headroom * 1e3,
        "ctle_output_cm_v": common,
        "pad_cm_v": pad_common,
    }


def falling(time, wave, level):
    return rising(time, -wave, -level)


def delays_after(events, edges, limit):
    """Delay from each edge to the first event within limit after it."""
    found = []
    for edge in edges:
        later = events[(events > edge) & (events < edge + limit)]
        if len(later):
            found.append(later[0] - edge)
    if not found:
        raise RuntimeError("lane: no event follows the clock edges")
    return np.array(found)


def bus_launch(time, columns, vdd, start):
    """Earliest and latest change of a q bit (ps) about its nearest ck2 fall, and the number of changes.

    A change before the fall is negative. Every change after start must lie within a quarter of a
    ck2 period of a fall, so that none comes near the rise on which the logic captures.
    """
    late = time > start
    time = time[late]
    falls = falling(time, columns["v(ck2)"][late], vdd / 2)
    if len(falls) < 3:
        raise RuntimeError("lane: ck2 did not fall after reset")
    period = float(np.median(np.diff(falls)))
    changes = []
    for k in range(16):
        wave = columns[f"v(q{k})"][late]
        changes += [rising(time, wave, vdd / 2), falling(time, wave, vdd / 2)]
    changes = np.sort(np.concatenate(changes))
    changes = changes[(changes > falls[0] - period / 2) & (changes < falls[-1] + period / 2)]
    if not len(changes):
        raise RuntimeError("lane: the bus did not change after reset")
    nearest = np.abs(changes[:, None] - falls[None, :]).argmin(axis=1)
    delays = (changes - falls[nearest]) * 1e12
    stray = int(np.count_nonzero(np.abs(delays) > period / 4 * 1e12))
    if stray:
        raise RuntimeError(f"lane: {stray} bus changes lie more than a quarter period from a ck2 fall")
    return float(delays.min()), float(delays.max()), len(delays)


def clock_rise(time, wave, start):
    """Mean 10-90 % time of the rising edges after start, between the wave's settled extremes."""
    late = time > start
    time, wave = time[late], wave[late]
    low, high = wave.min(), wave.max()
    begins = rising(time, wave, low + 0.1 * (high - low))
    ends = rising(time, wave, low + 0.9 * (high - low))
    spans = [ends[ends > begin][0] - begin for begin in begins[:-1] if np.any(ends > begin)]
    if not spans:
        raise RuntimeError("lane: the clock has no whole rising edge")
    return float(np.mean(spans))


def capture_timing(time, columns, vdd, start):
    """ts of each slicer and td of the dividers' four phases (fastest, slowest; ps) from the transient.

    ts runs from the rise of the slicer's own clock pin to a change of its SR output: ckd for D0,
    ckdb for D180, cke for E270 and ckeb for E90. td runs from ckd rise to a rising edge of ck4i or
    ck4ib, from ckdb rise to one of ck4q or ck4qb, from cke rise to one of ck4e or ck4eb and from
    ckeb rise to one of ck4eq or ck4eqb, since the demux's first flops take those rising edges. The
    model's curves place D180, E90 and the second phases at the complements' rise, so the
    complements' skew against ckd and cke fall must not enter ts or td as well.
    """
    half = vdd / 2
    late = time > start
    time = time[late]
    wave = {name: columns[f"v(xlane.{name})"][late] for name in
            ("ckd", "ckdb", "cke", "ckeb", "d0", "e90", "d180", "e270", "ck4i", "ck4ib", "ck4q", "ck4qb",
             "ck4e", "ck4eb", "ck4eq", "ck4eqb")}
    edges = {clock: rising(time, wave[clock], half) for clock in ("ckd", "ckdb", "cke", "ckeb")}

    def changes(*names):
        found = [rising(time, wave[name], half) for name in names]
        found += [falling(time, wave[name], half) for name in names if name in codes.SLICERS]
        return np.sort(np.concatenate(found))

    def span(events, clock):
        delays = delays_after(events, edges[clock], PERIOD / 2) * 1e12
        return float(delays.min()), float(delays.max())

    ts = {"d0": span(changes("d0"), "ckd"), "d180": span(changes("d180"), "ckdb"),
          "e270": span(changes("e270"), "cke"), "e90": span(changes("e90"), "ckeb")}
    td = {"rise": span(changes("ck4i", "ck4ib"), "ckd"), "fall": span(changes("ck4q", "ck4qb"), "ckdb"),
          "edge_rise": span(changes("ck4e", "ck4eb"), "cke"), "edge_fall": span(changes("ck4eq", "ck4eqb"), "ckeb")}
    return ts, td


def rank2_spans(time, columns, vdd, start):
    """Shortest change-to-clock and clock-to-change spans (ps) of each edge demux's ck2 rank."""
    late = time > start
    time = time[late]
    clocks = np.concatenate([rising(time, columns[f"v({name})"][late], vdd / 2) for name in ("ck2", "ck2b")])
    found = {}
    for slicer, demux in EDGE_DEMUXES.items():
        changes = []
        for node in RANK1_OUTPUTS:
            wave = columns[f"v(xlane.{demux}.{node})"][late]
            changes += [rising(time, wave, vdd / 2), falling(time, wave, vdd / 2)]
        after, before = capture.spans(np.concatenate(changes), clocks)
        found[slicer] = (after * 1e12, before * 1e12)
    return found


def block_curves(blocks):
    return codes.curves(blocks.data_rise_ps, blocks.data_fall_ps, blocks.edge_rise_ps, blocks.edge_fall_ps)


def margin_figures(clock_curves, ts, td, flops, spans, choice, clamp=codes.CLAMP):
    """Worst capture margins over the logic's clamp and at the trained codes, and this corner's own clamp.

    The first-rank captures and the edge divider's retiming have their flops' setup and hold taken
    off. The ck2 rank of the edge demuxes is judged on its spans alone, moved by the change of the
    edge clock's lead over ckd from the trained codes.
    """
    offsets = list(range(codes.MAX_OFFSET + 1))
    early, late = codes.capture_margins(clock_curves, ts, td, flops["demux"], offsets)
    early["retime"], late["retime"] = codes.retime_margins(clock_curves, td["rise"], flops["ediv"], offsets)
    lead = codes.edge_lead(clock_curves, offsets)
    trained_lead = float(lead[choice.edge_code, choice.data_offset])
    rank2 = {}
    for name, (after, before) in spans.items():
        rank2[name] = codes.rank2_margins(after, before, lead, trained_lead)

    worst_early, worst_late = codes.worst_by_offset(early, late)
    rank2_early, rank2_late = codes.worst_by_offset({k: v[0] for k, v in rank2.items()}, {k: v[1] for k, v in rank2.items()})
    both = dict(early, **{f"rank2_{k}": v[0] for k, v in rank2.items()})
    try:
        low, high = codes.clamp(both, dict(late, **{f"rank2_{k}": v[1] for k, v in rank2.items()}), offsets)
    except ValueError as error:
        print(f"no clamp keeps every capture's margin at this corner: {error}")
        low = high = -1
    inside = slice(clamp[0], clamp[1] + 1)
    trained = {name: (early[name][choice.edge_code, choice.data_offset], late[name][choice.edge_code, choice.data_offset])
               for name in early}
    found = {
        "capture_early_min_ps": float(worst_early[inside].min()),
        "capture_late_min_ps": float(worst_late[inside].min()),
        "capture_trained_early_min_ps": float(min(value[0] for value in trained.values())),
        "capture_trained_late_min_ps": float(min(value[1] for value in trained.values())),
        "retime_setup_min_ps": float(early["retime"][:, inside].min()),
        "retime_hold_min_ps": float(late["retime"][:, inside].min()),
        "rank2_after_min_ps": float(rank2_early[inside].min()),
        "rank2_before_min_ps": float(rank2_late[inside].min()),
        "clamp_low": low,
        "clamp_high": high,
    }
    for name in codes.SLICERS:
        found[f"capture_{name}_early_min_ps"] = float(early[name][:, inside].min())
        found[f"capture_{name}_late_min_ps"] = float(late[name][:, inside].min())
    return found, worst_early, worst_late, early


def edge_resolution(early, ts, small, step_mv, slope, spread):
    """Time left for an edge decision and the chance that one at a transition is not out by its capture."""
    tau = capture.regeneration(small)
    available = min(float(early[name].min()) + ts[name][1] for name in ("e90", "e270"))
    found = {"edge_step_mv": step_mv, "edge_capture_available_ps": available}
    worst = 0.0
    for polarity, label in ((1, "rise"), (-1, "fall")):
        delay = small[capture.SMALL_LEVEL, polarity]
        threshold = capture.unresolved_input(available, delay, tau[polarity])
        worst = max(worst, capture.unresolved_probability(threshold, slope, spread))
        found[f"edge_delay_1mv_{label}_ps"] = delay
        found[f"edge_regeneration_{label}_ps"] = tau[polarity]
    found["edge_unresolved_log10"] = math.log10(worst) if worst > 0 else -300.0
    return found


def block_measurements(corner):
    measured, source = measure.shared_blocks(corner, workers=BLOCK_WORKERS)
    print(f"blocks: measured at {corner.name} in this run" if source is None
          else f"blocks: {source}, measured at {corner.name} by another bench of this run")
    measured.save(corner.folder / "blocks.json")
    for name, value in measure.figures(measured).items():
        print(f"blocks_{name} = {value:.6g}")
    return measured


def logic_codes(blocks, corner, clamp=codes.CLAMP):
    """Edge code and data offset that the RTL ends with after bring-up on this corner's model."""
    from agarin import bring_up

    folder = corner.folder / "bring_up"
    result = bring_up.bring_up(blocks, seed=BRING_UP_SEED, clamp=clamp, max_words=BRING_UP_WORDS, folder=folder)
    if result.state != bring_up.TRACK or not result.locked or result.cal_fail:
        raise RuntimeError(f"lane: bring-up on the model ended in {result.state_name}, locked {int(result.locked)}, "
                           f"cal_fail {int(result.cal_fail)}, cause {result.cause}")
    if not clamp[0] <= result.data_offset <= clamp[1]:
        raise RuntimeError(f"lane: the logic set offset {result.data_offset}, outside the clamp {clamp}")
    data = (result.edge_code + result.data_offset) % codes.CODES
    instant = blocks.sampling_instant_ps
    return codes.Choice(result.edge_code, result.data_offset, data,
                        float(codes.sampling_times(blocks.edge_rise_ps, instant)[result.edge_code]),
                        float(codes.sampling_times(blocks.data_rise_ps, instant)[data])), result


def show(name, value):
    if isinstance(value, (float, np.floating)):
        print(f"{name} = {float(value):.6g}")
    else:
        print(f"{name} = {value}")


def measure_lane(corner, top):
    """Every figure of the lane bench at this corner, printed as it is found."""

    # blocks, model, logic; the flops' setup and hold and E90's small-input delays beside them
    with ThreadPoolExecutor(max_workers=2) as pool:
        flop_runs = {name: pool.submit(capture.flop_timing, corner, name, corner.folder / "flops")
                     for name in capture.FLOP_DECKS}
        small_run = pool.submit(capture.small_input_delays, corner, corner.folder / "edge_small")
        blocks = block_measurements(corner)
        choice, result = logic_codes(blocks, corner)
        flops = {name: run.result() for name, run in flop_runs.items()}
        small, step_mv = small_run.result()
    print(f"codes from the logic on the model of this corner: edge {choice.edge_code}, "
          f"data offset {choice.data_offset}, data {choice.data_code} (bring-up seed {BRING_UP_SEED}, "
          f"done at word {result.done_word}, offset clamp {codes.CLAMP[0]} to {codes.CLAMP[1]})")
    show("edge_code", choice.edge_code)
    show("data_offset", choice.data_offset)
    show("data_code", choice.data_code)
    show("sampling_instant_ps", blocks.sampling_instant_ps)
    show("centring_stop_low", int(result.stop_low))
    show("centring_stop_high", int(result.stop_high))
    for line in result.centring_report(codes.CLAMP):
        print(line)
    for name, (setup, hold) in flops.items():
        show(f"{name}_flop_setup_ps", setup)
        show(f"{name}_flop_hold_ps", hold)

    # transistor lane
    print(f"lane top: {top}")
    before = cpu.cpu_seconds()
    sent, time, columns = run_lane(corner, choice, top)
    lane_seconds = cpu.cpu_seconds() - before
    pulse = (blocks.pulse_mv - blocks.pulse_mv[0]) * 1e-3
    for name, value in figures(corner, sent, time, columns, pulse, choice).items():
        show(name, value)
    settled = RESET_RELEASE + SETTLE_WORDS * WORD
    show("clock_rise_10_90_ps", clock_rise(time, columns["v(ckip)"], settled) * 1e12)

    # capture margins over every edge code and offset, with the edge slicers' small-input delay
    ts, td = capture_timing(time, columns, corner.vdd, settled)
    for name in codes.SLICERS:
        show(f"slicer_{name}_ts_ps", ts[name][1])
        show(f"slicer_{name}_ts_fastest_ps", ts[name][0])
    # an edge slicer samples at the crossing, so its slowest lane decision is a draw from the metastable
    # tail; its margins take the delay 1 mV past its threshold, and the tail below is a probability
    small_delay = max(small[capture.SMALL_LEVEL, 1], small[capture.SMALL_LEVEL, -1])
    ts = dict(ts, **{name: (ts[name][0], small_delay) for name in ("e90", "e270")})
    spans = rank2_spans(time, columns, corner.vdd, settled)
    found, worst_early, worst_late, early = margin_figures(block_curves(blocks), ts, td, flops, spans, choice)
    print("worst capture margin over the 64 edge codes, early/late ps, by data offset")
    for offset in range(codes.MAX_OFFSET + 1):
        print(f"  offset {offset:2d}: {worst_early[offset]:6.1f} / {worst_late[offset]:6.1f}")
    for name, value in td.items():
        show(f"divider_td_{name}_min_ps", value[0])
        show(f"divider_td_{name}_max_ps", value[1])
    data_td = [value for key in ("rise", "fall") for value in td[key]]
    show("divider_td_ps", sum(data_td) / 4)
    show("divider_td_min_ps", min(data_td))
    show("divider_td_max_ps", max(data_td))
    for name, (after, before) in spans.items():
        show(f"rank2_{name}_after_ps", after)
        show(f"rank2_{name}_before_ps", before)
    for name, value in found.items():
        show(name, value)
    differential = columns["v(xlane.slp)"] - columns["v(xlane.sln)"]
    slope, spread = capture.crossing_statistics(time, differential, UI, settled)
    show("input_crossing_slope_mv_per_ps", slope * 1e3 * 1e-12)
    show("input_crossing_spread_ps", spread * 1e12)
    for name, value in edge_resolution(early, ts, small, step_mv, slope * 1e-12, spread * 1e12).items():
        show(name, value)
    launch_min, launch_max, launches = bus_launch(time, columns, corner.vdd, settled)
    show("bus_launch_min_ps", launch_min)
    show("bus_launch_max_ps", launch_max)
    show("bus_launch_changes", launches)

    show("lane_cpu_seconds", lane_seconds)
    show("lane_cpu_seconds_per_bit", lane_seconds / LANE_UNITS)
    cpu.report()


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="agarin.lane")
    parser.add_argument("--top", type=Path, default=LANE, help="netlist of agarin_lane")
    top = parser.parse_args(arguments).top
    corner = measure.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    measure_lane(corner, top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
