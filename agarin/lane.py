import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import bench_pi, bench_slicer, bits, clocks, codes, energy, eye, pi_code, prbs, spice, transmitter, waveform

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
PULSE_UIS = 48
SETTLE_WORDS = 1
LANE_BITS = 127
MAX_LATENCY = 48

# realigned bus: q[i] of the lane is (kind, serial slot within the 8-UI word); E270's q[0] is the
# edge after the previous word's last data bit, so its slot is -1
BUS_ORDER = ([("data", 2 * k) for k in range(4)] + [("edge", 2 * k) for k in range(4)]
             + [("data", 2 * k + 1) for k in range(4)] + [("edge", 2 * k - 1) for k in range(4)])

LANE_PORTS = (["padp", "padn", "ckip", "ckin", "ckqp", "ckqn"] + [f"wd{k}" for k in range(15, -1, -1)]
              + ["sid", "sqd"] + [f"we{k}" for k in range(15, -1, -1)] + ["sie", "sqe", "rstb"]
              + [f"q{k}" for k in range(15, -1, -1)] + ["ck2", "ck2b", "vdd", "0"])


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                      Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SystemExit(f"lane: {missing} is not set; run the lane through signoff (make lane)") from None


def includes(corner, *more):
    files = [corner.header, corner.netlist, *more]
    for path in files:
        if not Path(path).is_file():
            raise FileNotFoundError(f"lane: no file {path}")
    return [f".include {Path(path).resolve()}" for path in files]


def control(stop, data, vectors, step=1e-12):
    return [f".tran {step * 1e12:g}p {stop * 1e12:.3f}p 0 {step * 1e12:g}p", ".option method=gear rshunt=1e7",
            ".control", "run", f"wrdata {data} {' '.join(vectors)}",
            f"echo {spice.DONE}", ".endc", ".end", ""]


# pulse response at the slicer inputs

def pulse_deck(corner, stop, sign):
    lines = [f"agarin lane front end, half pulse of sign {sign:+d} at the slicer inputs"]
    lines += includes(corner, CHANNEL)
    lines += ["Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]
    lines += transmitter.half_pulse_lines(sign, common_mode=TX_COMMON_MODE)
    lines += ["Xchannel txp txn padp padn agarin_channel",
              "Xterm padp padn vcm vdd 0 agarin_term",
              "Xctle padp padn slp sln ibias_ctle vdd 0 agarin_ctle",
              "Xbias ibias_ctle ibias_pid ibias_pie vdd 0 agarin_bias"]

    # interpolator bias inputs and the four slicers, held in precharge
    lines += ["Npid ibias_pid ibias_pid 0 0 nmos_lvt nfin=20 l=20n",
              "Npie ibias_pie ibias_pie 0 0 nmos_lvt nfin=20 l=20n",
              "Rclk clk 0 100"]
    lines += [f"Xslicer{k} slp sln clk q{k} qb{k} vdd 0 agarin_slicer" for k in range(4)]
    return lines + control(stop, "pulse.txt", ["v(slp)", "v(sln)"])


def pulse_response(corner):
    """Full-swing pulse response from the transmitter to the slicer inputs, 1/32 UI steps from T0.

    It is the difference of a positive and a negative half pulse about the balanced operating point,
    so the CTLE sees the excursions that data gives it (DR-7).
    """
    stop = transmitter.T0 + PULSE_UIS * UI
    grid = transmitter.T0 + np.arange(PULSE_UIS * STEPS) * UI / STEPS

    def half(sign):
        folder = corner.folder / f"pulse_{'plus' if sign > 0 else 'minus'}"
        folder.mkdir(parents=True, exist_ok=True)
        spice.run("\n".join(pulse_deck(corner, stop, sign)), folder, "pulse")
        time, values = waveform.read_wrdata(folder / "pulse.txt", stop, vectors=2)
        return np.interp(grid, time, values[:, 0] - values[:, 1])

    with ThreadPoolExecutor(max_workers=2) as pool:
        plus, minus = pool.submit(half, 1), pool.submit(half, -1)
        return plus.result() - minus.result()


# interpolator curves with their real loads

def pi_loads(corner):
    """The data PI drives D0, D180 and the divider; the edge PI drives E270 and E90."""
    slicer = "X{name} slp_{name} sln_{name} {clock} q_{name} qb_{name} vddload 0 agarin_slicer"
    bias = "Vslp_{name} slp_{name} 0 0.48\nVsln_{name} sln_{name} 0 0.47"
    data = [slicer.format(name="d0", clock="ckp"), bias.format(name="d0"),
            slicer.format(name="d180", clock="ckn"), bias.format(name="d180"),
            "Xdiv ckp ckn ck4i ck4ib ck4q ck4qb ck2 ck2b vddload vddload 0 agarin_div"]
    edge = [slicer.format(name="e270", clock="ckp"), bias.format(name="e270"),
            slicer.format(name="e90", clock="ckn"), bias.format(name="e90")]
    return "\n".join(data) + "\n", "\n".join(edge) + "\n"


def pi_curves(corner):
    """Both curves, one ngspice process each, run side by side."""
    data_load, edge_load = pi_loads(corner)

    def curve(name, load):
        return bench_pi.pi_curve(corner.header, [corner.netlist], corner.folder / f"pi_{name}", load,
                                 outputs=("ckp", "ckn"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        data, edge = pool.submit(curve, "data", data_load), pool.submit(curve, "edge", edge_load)
        return {"data": data.result(), "edge": edge.result()}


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


def lane_deck(corner, sent, choice, stop):
    lines = [f"agarin lane, PRBS7 through the channel, corner {corner.name}"]
    lines += includes(corner, LANE, CHANNEL)
    lines += ["Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]
    lines += transmitter.source_lines(sent, common_mode=TX_COMMON_MODE)
    lines += ["Xchannel txp txn padp padn agarin_channel", ""]
    lines += clocks.clock_sources(stop)
    lines += code_lines("wd", choice.data_code) + code_lines("we", choice.edge_code)
    release = RESET_RELEASE * 1e12
    lines += [f"Vrstb rstb_source 0 PWL(0 0 {release:.1f}p 0 {release + 20:.1f}p {{vdd}})",
              f"Rrstb rstb_source rstb {CODE_RESISTANCE:g}", ""]
    lines += ["Xlane " + " ".join(LANE_PORTS) + " agarin_lane", ""]

    # the logic's capture flops, as their input inverters
    for k in range(16):
        lines += [f"Nloadn{k} qload{k} q{k} 0 0 nmos_lvt nfin=2 l=20n",
                  f"Nloadp{k} qload{k} q{k} vdd_bench vdd_bench pmos_lvt nfin=2 l=20n"]
    lines += ["Nloadck2n ck2load ck2 0 0 nmos_lvt nfin=4 l=20n",
              "Nloadck2p ck2load ck2 vdd_bench vdd_bench pmos_lvt nfin=4 l=20n", ""]

    vectors = (["v(xlane.slp)", "v(xlane.sln)", "i(vdd)", "v(ck2)", "v(xlane.xctle.sp)", "v(xlane.xctle.sn)",
                "v(xlane.ckd)", "v(xlane.cke)", "v(xlane.ck4i)", "v(xlane.ck4q)"]
               + [f"v(xlane.{name})" for name in ("d0", "e90", "d180", "e270")]
               + [f"v(q{k})" for k in range(16)])
    return lines + control(stop, "lane.txt", vectors), vectors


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


def run_lane(corner, choice):
    """PRBS7 from T0, long enough that LANE_BITS bits past the latency window reach the bus."""
    units = MAX_LATENCY + LANE_BITS + 3 * 8
    sent = np.tile(prbs.prbs7(LANE_BITS), int(np.ceil(units / LANE_BITS)) + 1)
    stop = transmitter.T0 + units * UI
    folder = corner.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    deck, vectors = lane_deck(corner, sent, choice, stop)
    spice.run("\n".join(deck), folder, "lane")
    time, values = waveform.read_wrdata(folder / "lane.txt", stop, vectors=len(vectors))
    return sent, time, {name: values[:, index] for index, name in enumerate(vectors)}


def aligned(stream, first):
    """The stream placed at its absolute UI index; the leading filler is never scored."""
    return np.concatenate([np.zeros(first, dtype=np.uint8), stream])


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

    differential = columns["v(xlane.slp)"] - columns["v(xlane.sln)"]
    noiseless = eye.superposition_eye(pulse, sent[:LANE_BITS], UI, transmitter.T0)
    skip = int(np.ceil((RESET_RELEASE + 2 * WORD - transmitter.T0) / UI))

    # fold the transistor eye on its own mean crossing, the one nearest the model's
    settled = time > noiseless.origin + skip * UI
    crossing = eye.crossing_time(time[settled], differential[settled], UI, noiseless.origin)
    origin = crossing - UI if crossing - noiseless.origin > UI / 2 else crossing
    measured = eye.measure(time, differential, UI, origin, skip=skip, bits=sent)
    height_error, width_error = eye.agreement(noiseless, measured)

    start = edges[0]
    count = int((edges[-1] - start) / UI)
    per_bit = energy.energy_per_bit(time, columns["i(vdd)"], corner.vdd, start, count, UI, sign=-1)
    tail = min(columns["v(xlane.xctle.sp)"].min(), columns["v(xlane.xctle.sn)"].min())
    common = np.mean((columns["v(xlane.slp)"] + columns["v(xlane.sln)"]) / 2)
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
        "model_height_error_pct": height_error,
        "model_width_error_pct": width_error,
        "energy_pj_per_bit": per_bit,
        "ctle_tail_vds_min_mv": tail * 1e3,
        "ctle_output_cm_v": common,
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


def capture_margins(time, columns, vdd, curves, choice, start):
    """Early and late margins (ps) of each demux capture, with the data offset swept from 0 to 32.

    ts (slicer clock to SR output) and td (divider clock to 4 GHz phase) come from the lane transient.
    The edge clocks move against ckd by the interpolator curves, so only the edge captures change with
    the offset. Early uses the slowest ts, late the fastest.
    """
    half = vdd / 2
    late = time > start
    ckd_rise = rising(time[late], columns["v(xlane.ckd)"][late], half)
    ckd_fall = falling(time[late], columns["v(xlane.ckd)"][late], half)
    cke_rise = rising(time[late], columns["v(xlane.cke)"][late], half)
    cke_fall = falling(time[late], columns["v(xlane.cke)"][late], half)

    def switching(name):
        wave = columns[f"v(xlane.{name})"][late]
        return np.sort(np.concatenate([rising(time[late], wave, half), falling(time[late], wave, half)]))

    ts = {"d0": delays_after(switching("d0"), ckd_rise, PERIOD / 2),
          "d180": delays_after(switching("d180"), ckd_fall, PERIOD / 2),
          "e270": delays_after(switching("e270"), cke_rise, PERIOD / 2),
          "e90": delays_after(switching("e90"), cke_fall, PERIOD / 2)}
    td = np.concatenate([delays_after(switching("ck4i"), ckd_rise, PERIOD / 2),
                         delays_after(switching("ck4q"), ckd_fall, PERIOD / 2)])

    data_curve = curves["data"].arrivals["ckp"]
    edge_curve = curves["edge"].arrivals["ckp"]
    rows = []
    for offset in range(codes.MAX_OFFSET + 1):
        lag = (data_curve[(choice.edge_code + offset) % codes.CODES] - edge_curve[choice.edge_code]) % PERIOD
        fire = {"d0": 0.0, "e90": PERIOD / 2 - lag, "d180": PERIOD / 2, "e270": PERIOD - lag}
        capture = {"d0": PERIOD / 2 + td.max(), "e90": PERIOD + td.max(),
                   "d180": PERIOD + td.max(), "e270": 1.5 * PERIOD + td.max()}
        early_capture = {name: value - td.max() + td.min() for name, value in capture.items()}
        row = {}
        for name in fire:
            row[name] = ((capture[name] - fire[name] - ts[name].max()) * 1e12,
                         (fire[name] + PERIOD + ts[name].min() - early_capture[name]) * 1e12)
        rows.append(row)
    return rows, ts, td


def main():
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    pulse = pulse_response(corner)
    curves = pi_curves(corner)
    timing = bench_slicer.sampling_instant(corner.header, corner.netlist, corner.folder / "slicer", 0.48, 0.02)

    crossing, centre = codes.eye_times(pulse, prbs.prbs7(LANE_BITS), transmitter.T0 * 1e12)
    data_curve = curves["data"].arrivals["ckp"] * 1e12
    edge_curve = curves["edge"].arrivals["ckp"] * 1e12
    choice = codes.choose(data_curve, edge_curve, timing.instant * 1e12, crossing, centre)

    print(f"codes from the first-cut model: edge {choice.edge_code}, data offset {choice.data_offset}, "
          f"data {choice.data_code}")
    print(f"sampling_instant_ps = {timing.instant * 1e12:.2f}")
    print(f"eye_crossing_ps = {crossing:.2f}")
    print(f"eye_centre_ps = {centre:.2f}")
    print(f"edge_code = {choice.edge_code}")
    print(f"data_code = {choice.data_code}")
    print(f"data_offset = {choice.data_offset}")

    sent, time, columns = run_lane(corner, choice)
    for name, value in figures(corner, sent, time, columns, pulse, choice).items():
        print(f"{name} = {float(value):.6g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}")

    rows, ts, td = capture_margins(time, columns, corner.vdd, curves, choice, RESET_RELEASE + SETTLE_WORDS * WORD)
    print("capture margins (early/late ps) over data offsets 0 to 32; ts and td from this transient")
    for offset, row in enumerate(rows):
        print(f"  offset {offset:2d}: " + "  ".join(f"{name} {early:6.1f}/{late:6.1f}" for name, (early, late) in row.items()))
    for name in ("d0", "e90", "d180", "e270"):
        print(f"slicer_{name}_ts_ps = {ts[name].max() * 1e12:.2f}")
        print(f"capture_{name}_early_min_ps = {min(row[name][0] for row in rows):.2f}")
        print(f"capture_{name}_late_min_ps = {min(row[name][1] for row in rows):.2f}")
    print(f"divider_td_ps = {td.max() * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
