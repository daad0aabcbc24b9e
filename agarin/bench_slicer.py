from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import spice
from agarin.finfet import with_junctions
from agarin.spice import SpiceError
from agarin.waveform import read_wrdata

PERIOD = 125e-12
FIRST_EDGE = 100e-12
CLOCK_EDGE = 15e-12
INPUT_EDGE = 2e-12
SOURCE_OHMS = 150
READ_DELAY = 110e-12


@dataclass
class SlicerTiming:
    instant: float
    resolution: float
    clock_to_q: float
    clock_to_q_rise: float
    clock_to_q_fall: float


def rising_crossings(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def falling_crossings(time, wave, level):
    return rising_crossings(time, -wave, -level)


def first_after(crossings, start, what):
    later = crossings[crossings > start]
    if not len(later):
        raise SpiceError(f"no {what} after {start * 1e12:.1f} ps")
    return later[0]


# bounded search for the point where a monotonic decision flips

def sweep_points(low, high, count, ends):
    if count < 2:
        raise ValueError("a sweep needs at least two points")
    points = np.linspace(low, high, count + (0 if ends else 2))
    return points if ends else points[1:-1]


def narrow(points, decisions):
    """Return the pair of neighbouring points between which the decision changes once."""
    points = np.asarray(points, float)
    decisions = np.asarray(decisions, bool)
    if len(points) != len(decisions) or len(points) < 2:
        raise ValueError("points and decisions must pair up, two or more")
    if np.any(np.diff(points) <= 0):
        raise ValueError("points must increase")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if len(changes) != 1:
        pattern = "".join("1" if decision else "0" for decision in decisions)
        raise ValueError(f"the decision changes {len(changes)} times over the sweep ({pattern}), not once")
    return points[changes[0]], points[changes[0] + 1]


def locate_flip(decide, low, high, count=8, rounds=3):
    """Centre and half-width of the interval where decide() flips, in `rounds` sweeps of `count` points.

    decide takes an array of points and returns one boolean a point.
    """
    if not high > low or rounds < 1:
        raise ValueError("need low < high and at least one round")
    points = sweep_points(low, high, count, ends=True)
    decisions = list(decide(points))
    low, high = narrow(points, decisions)
    for _ in range(rounds - 1):
        inner = sweep_points(low, high, count, ends=False)
        first, last = decisions[list(points).index(low)], decisions[list(points).index(high)]
        points = np.concatenate(([low], inner, [high]))
        decisions = [first, *decide(inner), last]
        low, high = narrow(points, decisions)
    return (low + high) / 2, (high - low) / 2


# sampling instant deck

def clock_source(cycles, vdd):
    """PWL for the clock buffer input, so the buffered clock rises near FIRST_EDGE + k PERIOD."""
    points = [(0.0, vdd)]
    for k in range(cycles):
        rise = FIRST_EDGE + k * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise - CLOCK_EDGE / 2, vdd), (rise + CLOCK_EDGE / 2, 0.0),
                   (fall - CLOCK_EDGE / 2, 0.0), (fall + CLOCK_EDGE / 2, vdd)]
    return points


def input_source(levels, steps):
    """Differential input PWL: levels[k] holds from mid-precharge before edge k, or from steps[k] if given."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], 1):
        start = FIRST_EDGE + k * PERIOD - PERIOD / 4 if steps[k] is None else FIRST_EDGE + k * PERIOD + steps[k]
        before = points[-1][1]
        points += [(start - INPUT_EDGE / 2, before), (start + INPUT_EDGE / 2, level)]
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e12:.4f}p {value:.6g}" for time, value in points) + ")"


def timing_deck(header, netlist, common_mode, vdd, levels, steps, stop):
    differential = input_source(levels, steps)
    return "\n".join([
        "agarin_slicer sampling instant",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "",
        "* clock buffer",
        f"Vck ckin 0 {pwl(clock_source(len(levels) + 1, vdd))}",
        with_junctions("Nckp clk ckin vdd_bench vdd_bench pmos_lvt nfin=2 l=20n"),
        with_junctions("Nckn clk ckin 0 0 nmos_lvt nfin=2 l=20n"),
        "",
        "* input from the ctle load resistance",
        f"Vdiff diff 0 {pwl(differential)}",
        f"Bp sp 0 V={{{common_mode} + v(diff)/2}}",
        f"Bn sn 0 V={{{common_mode} - v(diff)/2}}",
        f"Rp sp inp {{{SOURCE_OHMS}*rscale}}",
        f"Rn sn inn {{{SOURCE_OHMS}*rscale}}",
        "",
        "Xdut inp inn clk q qb vdd 0 agarin_slicer",
        "",
        "* demux flop inputs",
        with_junctions("Nlqp yq q vdd_bench vdd_bench pmos_lvt nfin=2 l=20n"),
        with_junctions("Nlqn yq q 0 0 nmos_lvt nfin=2 l=20n"),
        with_junctions("Nlbp yqb qb vdd_bench vdd_bench pmos_lvt nfin=2 l=20n"),
        with_junctions("Nlbn yqb qb 0 0 nmos_lvt nfin=2 l=20n"),
        "Cyq yq 0 {0.15f*cscale}",
        "Cyqb yqb 0 {0.15f*cscale}",
        "",
        ".control",
        f"tran 0.2p {stop * 1e12:.3f}p",
        "wrdata timing.txt v(clk) v(q) v(qb) v(diff)",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
        "",
    ])


def corner_vdd(header):
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == "vdd" and words[2] == "=":
            return float(words[3])
    raise SpiceError(f"{header}: no .param vdd")


def simulate_cycles(header, netlist, folder, common_mode, level, offsets, name):
    """Prime, resolve both polarities, then one step arrival a pair of cycles. Returns waveform and edges."""
    vdd = corner_vdd(header)
    levels = [-level, level, -level]
    steps = [None, None, None]
    for offset in offsets:
        levels += [level, -level]
        steps += [offset, None]
    stop = FIRST_EDGE + len(levels) * PERIOD
    deck = timing_deck(header, netlist, common_mode, vdd, levels, steps, stop)
    spice.run(deck, folder, name)

    time, values = read_wrdata(Path(folder) / "timing.txt", stop, vectors=4)
    clock, q, qb = values[:, 0], values[:, 1], values[:, 2]
    edges = rising_crossings(time, clock, vdd / 2)
    nominal = FIRST_EDGE + PERIOD * np.arange(len(levels))
    if len(edges) < len(levels):
        raise SpiceError(f"{name}: {len(edges)} clock edges, expected {len(levels)}")
    edges = np.array([first_after(edges, start - PERIOD / 4, "clock edge") for start in nominal])
    return vdd, time, q, qb, edges


def decisions_at(time, q, vdd, edges):
    samples = np.interp(edges + READ_DELAY, time, q)
    return samples > vdd / 2


def sampling_instant(header, netlist, folder, common_mode, level, span=(-30e-12, 30e-12), count=8, rounds=3):
    """Sampling instant after the clock's rising 50 % crossing, and clock-to-q at `level`.

    The differential input steps from -level to +level (volts) at a swept time about the
    clock edge. The instant is the step time at which the decision flips, found by `rounds`
    sweeps of `count` step times each, one ngspice run a sweep.
    """
    if level <= 0:
        raise ValueError("level must be positive")
    folder = Path(folder)
    runs = []

    def decide(offsets):
        vdd, time, q, qb, edges = simulate_cycles(header, netlist, folder, common_mode, level, offsets,
                                                  f"instant{len(runs)}")
        measured = edges[3::2]
        delay = measured - (FIRST_EDGE + PERIOD * (3 + 2 * np.arange(len(offsets))))
        runs.append((vdd, time, q, qb, edges, delay))
        decided = decisions_at(time, q, vdd, measured)
        cleared = decisions_at(time, q, vdd, edges[4::2])
        if np.any(cleared):
            raise SpiceError("the slicer did not return to zero on a clearing cycle")
        if len(runs) == 1 and not (decided[0] and not decided[-1]):
            raise SpiceError("an early step must decide high and a late one low")
        return decided

    centre, half_width = locate_flip(decide, *span, count=count, rounds=rounds)

    # steps are placed against the nominal edge, so move to the buffered clock's crossing
    vdd, time, q, qb, edges, delay = runs[0]
    if np.ptp(np.concatenate([run[5] for run in runs])) > 0.05e-12:
        raise SpiceError("the buffered clock edge moves between cycles")
    instant = centre - float(np.mean(delay))

    rise = first_after(rising_crossings(time, q, vdd / 2), edges[1], "q rise") - edges[1]
    fall = first_after(falling_crossings(time, q, vdd / 2), edges[2], "q fall") - edges[2]
    if rise > PERIOD / 2 or fall > PERIOD / 2:
        raise SpiceError(f"q moved {max(rise, fall) * 1e12:.1f} ps after the edge, not in the same cycle")
    return SlicerTiming(instant, half_width, max(rise, fall), rise, fall)



# four slicers on the ctle, each on its own clock as in the lane

SLICERS = ("d0", "e90", "d180", "e270")
CODE_STEP = PERIOD / 64
ORIGIN = 150e-12
START = 300e-12
GAP = 35e-12
SOURCE_RAMP = 1e-12
PAD_OHMS = 50.0
PAD_FARADS = 200e-15
WIRE = "{0.15f*cscale}"
IDLE = "{vdd}"
GAIN_PROBE = 0.01
BEFORE_CLOCK = 10e-12
FRONT_END = ("agarin_term", "agarin_bias", "agarin_ctle", "agarin_slicer")

# The source's steps pass an RC at the CTLE's zero: its 550 ohm and 150 fF of degeneration, with the
# junction capacitance of the pair and tail at each degeneration node (about 36 fF against the 300 fF
# that Cs gives a node). The slicer inputs then reach a new level without the CTLE's peaking, within
# 1 mV of 20 mV from 110 ps after a flip at tt, ss_cold and ss_hot.
FILTER_OHMS = 1e3
FILTER_FARADS = "{88f*rscale*cscale}"

# Clock buffers are the interpolator's last three stages behind a sharp source and an RC. The
# divider's clock gates load a data clock like an inverter of 6 + 18 fins: with junction areas the
# interpolators give 6.3 to 6.4 ps 10-90 % on the data clocks and 4.4 to 4.6 ps on the edge clocks at
# tt (6.7 to 6.8 and 4.7 to 4.9 at ss_cold), and these buffers 6.4 and 4.4 to 4.6 (6.6 to 6.8 and
# 4.6 to 4.9).
CLOCK_OHMS = 1e3
CLOCK_FARADS = 9e-15
BUFFER_FINS = ((6, 4), (9, 6), (18, 12))
DIVIDER_FINS = (6, 18)
DEMUX_FINS = (8, 4)

# each polarity of each slicer once; every flip changes the sign, so the list alternates from +1
TARGETS = (("d0", 1), ("e90", -1), ("d180", 1), ("e270", -1), ("e90", 1), ("d0", -1), ("e270", 1), ("d180", -1))

# The small-input delay is taken on E90 with the other three slicers held in precharge, because with
# all four clocking the differential kickback just before a clock (1 to 2.5 mV at tt) outweighs 1 mV
# and the decisions no longer follow the input. E270 is the same cell with the same clock and load.
# A threshold moves with the last few decisions, so the step that E90 just follows is found in these
# same flips, and the small input is 1 mV past it.
SMALL_TARGETS = (("e90", 1), ("e90", -1))


@dataclass
class Schedule:
    offset: int
    flips: list
    measured: list
    stop: float


@dataclass
class Decision:
    offset: int
    slicer: str
    polarity: int
    delay: float
    input_before: float
    latch: float = float("nan")

    def label(self):
        return f"{self.slicer} with q {'rising' if self.polarity > 0 else 'falling'} at data offset {self.offset}"


def firing_times(offset, cycles, origin=ORIGIN):
    """Source times of each slicer's clock rises: D0 at origin, the edge clock `offset` codes earlier."""
    if int(offset) != offset or not 0 <= offset <= 32:
        raise ValueError(f"data offset {offset} is not a whole code from 0 to 32")
    lag = offset * CODE_STEP
    base = origin + PERIOD * np.arange(cycles)
    return {"d0": base, "d180": base + PERIOD / 2, "e270": base - lag, "e90": base - lag + PERIOD / 2}


def schedule(offset, targets=TARGETS, start=START, gap=GAP):
    """Input flips that give each target one decision on a settled input of the new sign.

    A flip comes `gap` after the target's previous clock, so that decision still sees the old
    sign, and the target decides the new sign one period later. The next flip waits a period
    after each measured clock, so the input holds for as long as a decision may take.
    """
    polarities = [polarity for _, polarity in targets]
    if not targets or polarities[0] != 1 or any(p not in (1, -1) for p in polarities) \
            or any(a == b for a, b in zip(polarities, polarities[1:])):
        raise ValueError("target polarities must alternate, starting from +1")
    if not 0 < gap < PERIOD / 2:
        raise ValueError("the gap must lie within half a period")
    fires = firing_times(offset, int(np.ceil((start - ORIGIN) / PERIOD)) + 3 * len(targets) + 3)
    flips, measured, last = [], [], start - PERIOD
    for slicer, polarity in targets:
        if slicer not in fires:
            raise ValueError(f"no slicer {slicer}")
        edge = float(fires[slicer][fires[slicer] >= last + 2 * PERIOD - gap][0])
        flips.append((edge - PERIOD + gap, polarity))
        measured.append((slicer, polarity, edge))
        last = edge
    return Schedule(int(offset), flips, measured, last + PERIOD + PERIOD / 4)


def input_points(flips, high, low, ramp=SOURCE_RAMP):
    """Differential source points: low at the operating point, then a ramp to high or low at each flip."""
    points, value = [(0.0, low)], low
    for time, polarity in flips:
        points += [(time, value), (time + ramp, high if polarity > 0 else low)]
        value = points[-1][1]
    return points


def clock_pulse(first, ramp=SOURCE_RAMP, period=PERIOD):
    """Sharp source for a three-stage buffer whose output starts high and rises at first + n period."""
    start = first - period / 2 - ramp / 2
    if start < 0:
        raise ValueError(f"a first clock rise at {first * 1e12:.1f} ps leaves no low half before it")
    return (f"PULSE(0 {{vdd}} {start * 1e12:.4f}p {ramp * 1e12:g}p {ramp * 1e12:g}p "
            f"{(period / 2 - ramp) * 1e12:.4f}p {period * 1e12:g}p)")


# deck pieces

def device(name, drain, gate, source, bulk, model, nfin):
    return with_junctions(f"{name} {drain} {gate} {source} {bulk} {model} nfin={nfin} l=20n")


def inverter(name, output, source, fins):
    pfins, nfins = fins
    return [device(f"N{name}p", output, source, "vdd", "vdd", "pmos_lvt", pfins),
            device(f"N{name}n", output, source, "0", "0", "nmos_lvt", nfins)]


def wires(nets):
    return [f"Cw_{net} {net} 0 {WIRE}" for net in nets]


def front_end(suffix=""):
    """Bias, termination, CTLE and the pad source, 50 ohm a side with the pad capacitance.

    The pad source rides on the termination's vcm, so the pads keep the common mode of the lane's
    AC-coupled channel and the operating point already holds the first input level.
    """
    s = suffix
    lines = [f"Xterm{s} padp{s} padn{s} vcm{s} vdd 0 agarin_term",
             f"Xctle{s} padp{s} padn{s} slp{s} sln{s} ibias_ctle{s} vdd 0 agarin_ctle",
             f"Xbias{s} ibias_ctle{s} ibias_pid{s} ibias_pie{s} ibias_ckb{s} vdd 0 agarin_bias",
             device(f"Npid{s}", f"ibias_pid{s}", f"ibias_pid{s}", "0", "0", "nmos_lvt", 32),
             device(f"Npie{s}", f"ibias_pie{s}", f"ibias_pie{s}", "0", "0", "nmos_lvt", 32),
             device(f"Nckb{s}", f"ibias_ckb{s}", f"ibias_ckb{s}", "0", "0", "nmos_lvt", 32),
             f"Rf{s} dsrc{s} dfil{s} {FILTER_OHMS:g}",
             f"Cf{s} dfil{s} 0 {FILTER_FARADS}",
             f"Ecm{s} srccm{s} 0 vcm{s} 0 1",
             f"Ep{s} srcp{s} srccm{s} dfil{s} 0 0.5",
             f"En{s} srcn{s} srccm{s} dfil{s} 0 -0.5",
             f"Rp{s} srcp{s} padp{s} {PAD_OHMS:g}",
             f"Rn{s} srcn{s} padn{s} {PAD_OHMS:g}",
             f"Cp{s} padp{s} 0 {{{PAD_FARADS * 1e15:g}f*cscale}}",
             f"Cn{s} padn{s} 0 {{{PAD_FARADS * 1e15:g}f*cscale}}"]
    return lines + wires([f"dfil{s}", f"srccm{s}", f"srcp{s}", f"srcn{s}"])


def lane_slicers(clocks, suffix="", cells=None, vdd=None, high=False):
    """The four slicers on the CTLE outputs, each with its own clock buffer and the lane's loads.

    clocks maps each slicer to its clock source (a PULSE, or IDLE to hold it in precharge), and
    cells to a subcircuit other than agarin_slicer. Given vdd, the operating point starts from
    every latch holding the decision that the first input level gives, high or low.
    """
    cells = cells or {}
    lines = []
    if vdd is not None:
        same, other = (vdd, 0) if high else (0, vdd)
        for name in SLICERS:
            n = f"{name}{suffix}"
            guess = f".nodeset v(q_{n})={same:g} v(qb_{n})={other:g}"
            if clocks[name] != IDLE:
                guess += f" v(x{n}.outp)={same:g} v(x{n}.outn)={other:g}"
            lines.append(guess)
    for name in SLICERS:
        n = f"{name}{suffix}"
        stages = [f"ckrc_{n}", f"cka_{n}", f"ckb_{n}", f"clk_{n}"]
        lines += [f"Vck_{n} cksrc_{n} 0 {clocks[name]}",
                  f"Rck_{n} cksrc_{n} ckrc_{n} {CLOCK_OHMS:g}",
                  f"Cck_{n} ckrc_{n} 0 {CLOCK_FARADS * 1e15:g}f"]
        for index, fins in enumerate(BUFFER_FINS):
            lines += inverter(f"ck{index}_{n}", stages[index + 1], stages[index], fins)
        nets = stages + [f"q_{n}", f"qb_{n}", f"qload_{n}"]
        if name.startswith("d"):
            lines += inverter(f"div_{n}", f"divload_{n}", f"clk_{n}", DIVIDER_FINS)
            nets.append(f"divload_{n}")
        lines += [f"X{n} slp{suffix} sln{suffix} clk_{n} q_{n} qb_{n} vdd 0 {cells.get(name, 'agarin_slicer')}"]
        lines += inverter(f"dmx_{n}", f"qload_{n}", f"q_{n}", DEMUX_FINS)
        lines += wires(nets)
    return lines


def check_cells(netlist, cells=FRONT_END):
    text = Path(netlist).read_text().lower()
    missing = [cell for cell in cells if f".subckt {cell} " not in text]
    if missing:
        raise SpiceError(f"{netlist}: the four-slicer benches need {', '.join(missing)}")


def gain_deck(header, netlist):
    """Operating points of the front end at -GAIN_PROBE and +GAIN_PROBE of source differential."""
    return "\n".join([
        "agarin front end, dc gain from the pad source to the slicer inputs",
        f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
        "Vdd vdd 0 {vdd}", *front_end(), "Vdiff dsrc 0 0", "",
        ".control",
        f"alter Vdiff dc = {-GAIN_PROBE:g}", "op", "let low = v(slp) - v(sln)",
        f"alter Vdiff dc = {GAIN_PROBE:g}", "op",
        f"let gain = (v(slp) - v(sln) - op1.low)/{2 * GAIN_PROBE:g}",
        "let cm = (v(slp) + v(sln))/2",
        'echo "front_end_gain = $&gain"',
        'echo "slicer_input_cm_v = $&cm"',
        f"echo {spice.DONE}", ".endc", ".end", ""])


def front_end_gain(header, netlist, folder):
    """DC gain from the source's differential to the slicer inputs, and their common mode."""
    check_cells(netlist)
    log = spice.run(gain_deck(header, netlist), folder, "gain")
    gain = spice.figure(log, "front_end_gain")
    if not 0.05 < gain < 20:
        raise SpiceError(f"a gain of {gain:.3g} from the pad source to the slicer inputs is not credible")
    return gain, spice.figure(log, "slicer_input_cm_v")


VECTORS = (tuple(f"v(clk_{name})" for name in SLICERS) + tuple(f"v(q_{name})" for name in SLICERS) + ("v(slp)", "v(sln)")
           + tuple(f"v(x{name}.{side})" for name in SLICERS for side in ("outp", "outn")))


def resolve_deck(header, netlist, plan, high, low, data="resolve.txt", clocked=SLICERS):
    fires = firing_times(plan.offset, 1)
    clocks = {name: clock_pulse(float(fires[name][0])) if name in clocked else IDLE for name in SLICERS}
    return "\n".join([
        f"agarin four slicers on the ctle, data offset {plan.offset}",
        f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
        "Vdd vdd 0 {vdd}", "",
        *front_end(), f"Vdiff dsrc 0 {pwl(input_points(plan.flips, high, low))}", "",
        *lane_slicers(clocks, vdd=corner_vdd(header), high=low > 0), "",
        ".option method=gear",
        ".control",
        f"tran 1p {plan.stop * 1e12:.3f}p 0 1p",
        f"wrdata {data} {' '.join(VECTORS)}",
        f"echo {spice.DONE}", ".endc", ".end", ""])


# measurements on the four-slicer run

def transition_times(time, wave, vdd, rising=True):
    """10-90 % times of every full transition of the wave."""
    if not rising:
        wave = vdd - wave
    low, high = rising_crossings(time, wave, 0.1 * vdd), rising_crossings(time, wave, 0.9 * vdd)
    spans = []
    for end in high:
        start = low[low < end]
        if len(start) and (not spans or start[-1] > spans[-1][1]):
            spans.append((start[-1], end))
    return np.array([end - start for start, end in spans])


def measured_edge(time, clock, vdd, slicer, fire):
    edges = rising_crossings(time, clock, vdd / 2)
    near = edges[np.abs(edges - fire) < PERIOD / 4]
    if len(near) != 1:
        raise SpiceError(f"{slicer}: {len(near)} clock edges within a quarter period of {fire * 1e12:.1f} ps")
    return float(near[0])


def follows(time, waves, vdd, plan):
    """Whether each measured decision took the new sign within a period, after one that held the old sign."""
    for slicer, polarity, fire in plan.measured:
        q = waves[f"v(q_{slicer})"]
        edge = measured_edge(time, waves[f"v(clk_{slicer})"], vdd, slicer, fire)
        before = float(np.interp(edge, time, q))
        if (polarity > 0 and before > 0.2 * vdd) or (polarity < 0 and before < 0.8 * vdd):
            return False
        crossings = rising_crossings(time, q, vdd / 2) if polarity > 0 else falling_crossings(time, q, vdd / 2)
        if not np.any((crossings > edge) & (crossings <= edge + PERIOD)):
            return False
    return True


def decisions(time, waves, vdd, plan):
    """Clock-to-q delay of each measured decision, the input over the 10 ps before its clock, and the
    time from the clock to the half-rail fall of the StrongARM output that falls (outn for a rising q).

    A delay over half a period means that the latch had not resolved when its clock fell, and q
    moved on the precharge edge.
    """
    found = []
    difference = waves["v(slp)"] - waves["v(sln)"]
    for slicer, polarity, fire in plan.measured:
        q = waves[f"v(q_{slicer})"]
        edge = measured_edge(time, waves[f"v(clk_{slicer})"], vdd, slicer, fire)
        before = float(np.interp(edge, time, q))
        if (polarity > 0 and before > 0.2 * vdd) or (polarity < 0 and before < 0.8 * vdd):
            raise SpiceError(f"{slicer}: q is at {before:.3f} V at its clock edge of {edge * 1e12:.1f} ps, "
                             f"so the decision before it did not hold the old sign")
        crossings = rising_crossings(time, q, vdd / 2) if polarity > 0 else falling_crossings(time, q, vdd / 2)
        later = crossings[crossings > edge]
        if not len(later) or later[0] - edge > PERIOD:
            raise SpiceError(f"{slicer}: q did not change within a period of its clock at {edge * 1e12:.1f} ps")
        window = np.linspace(edge - BEFORE_CLOCK, edge, 21)
        side = waves[f"v(x{slicer}.{'outn' if polarity > 0 else 'outp'})"]
        falls = falling_crossings(time, side, vdd / 2)
        falls = falls[(falls > edge) & (falls <= later[0])]
        if not len(falls):
            raise SpiceError(f"{slicer}: no output of its latch fell before q moved at {later[0] * 1e12:.1f} ps")
        found.append(Decision(plan.offset, slicer, polarity, float(later[0] - edge),
                              float(np.mean(np.interp(window, time, difference))), float(falls[0] - edge)))
    return found


def slowest(found):
    """The decision with the longest clock-to-q delay; the first of equal ones."""
    if not found:
        raise ValueError("no decisions")
    return max(found, key=lambda decision: decision.delay)


def simulate_four_slicers(header, netlist, folder, offset, levels, gain, targets=TARGETS, clocked=SLICERS,
                          name="resolve"):
    """One transient of the targets with the inputs flipping between levels (high, low) at the slicer inputs.

    Returns the schedule, the time and the waves.
    """
    plan = schedule(offset, targets)
    high, low = (level / gain for level in levels)
    spice.run(resolve_deck(header, netlist, plan, high, low, f"{name}.txt", clocked), folder, name)
    time, values = read_wrdata(Path(folder) / f"{name}.txt", plan.stop, vectors=len(VECTORS))
    return plan, time, {vector: values[:, index] for index, vector in enumerate(VECTORS)}


def run_four_slicers(header, netlist, folder, offset, levels, gain, targets=TARGETS, clocked=SLICERS, name="resolve"):
    """The decisions of one transient of the targets, and its waves."""
    plan, time, waves = simulate_four_slicers(header, netlist, folder, offset, levels, gain, targets, clocked, name)
    return decisions(time, waves, corner_vdd(header), plan), time, waves
