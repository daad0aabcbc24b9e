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
