import math
import re
from pathlib import Path

import numpy as np

from agarin import bench_slicer, spice

ROOT = Path(__file__).resolve().parent.parent

# setup and hold decks: the demux's first-rank flop, and the edge divider's flop at its input pin
FLOP_DECKS = {"demux": ROOT / "benches" / "divdemux" / "setup_hold.sp",
              "ediv": ROOT / "benches" / "divdemux" / "setup_hold_ediv.sp"}

# the bisection's failing runs leave their clock-to-q measure unfound, which ngspice reports as an error
FAILED_TQ = re.compile(r"^\s*error: measure\s+t_q\s", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)

# inputs past E90's threshold for the small-input delay and for its regeneration time constant
SMALL_LEVEL = 0.001
LARGER_LEVEL = 0.010


class CaptureError(RuntimeError):
    pass


def flop_deck(text, header, netlist):
    """The deck with its corner and cell includes pointed at the run's own, and the end marker."""
    lines, placed = [], False
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and Path(match.group(1)).name == "header.spice":
            lines.append(f".include {Path(header).resolve()}")
            continue
        if match and Path(match.group(1)).name.startswith("agarin_"):
            if not placed:
                lines.append(f".include {Path(netlist).resolve()}")
                placed = True
            continue
        lines.append(line)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1 or not placed:
        raise CaptureError("a setup and hold deck needs one .endc and a cell include")
    lines[ends[0]:ends[0]] = [f"echo {spice.DONE}"]
    return "\n".join(lines) + "\n"


def read_flop(log, where):
    """(setup, hold) in ps from a setup and hold run's log; any error but an unfound t_q fails."""
    kept = "\n".join(line for line in log.splitlines() if not FAILED_TQ.match(line))
    spice.check_log(kept, where)
    return spice.figure(log, "setup") * 1e12, spice.figure(log, "hold") * 1e12


def flop_timing(corner, name, folder):
    path = FLOP_DECKS[name]
    folder = Path(folder)
    deck = flop_deck(path.read_text(), corner.header, corner.netlist)
    try:
        log = spice.run(deck, folder, name)
    except spice.SpiceError as error:
        # a failed t_q measure is part of the bisection, so the log is judged here
        log = (folder / f"{name}.log").read_text(errors="replace")
        if "exit code" in str(error):
            raise
    return read_flop(log, f"{folder / name}.log")


def small_input_delays(corner, folder):
    """E90's slowest delay (ps) 1 mV and 10 mV past the step it follows, by polarity, and the step (mV)."""
    from agarin import slicer_bench

    folder = Path(folder)
    gain, _ = bench_slicer.front_end_gain(corner.header, corner.netlist, folder / "gain")
    step = slicer_bench.edge_step(corner.header, corner.netlist, folder / "step", gain, corner.vdd)
    delays = {}
    for level in (SMALL_LEVEL, LARGER_LEVEL):
        found, _, _ = bench_slicer.run_four_slicers(
            corner.header, corner.netlist, folder / f"past{level * 1e3:g}mv", 16, (step + level, -step - level), gain,
            bench_slicer.SMALL_TARGETS, clocked=("e90",))
        for decision in found:
            delays[level, decision.polarity] = max(delays.get((level, decision.polarity), 0.0), decision.delay * 1e12)
    if len(delays) != 4:
        raise CaptureError("the small-input runs did not give E90 a rising and a falling decision at both levels")
    return delays, step * 1e3


def regeneration(delays):
    """Regeneration time constant (ps) of each polarity from the delays 1 mV and 10 mV past the step."""
    found = {}
    for polarity in (1, -1):
        small, larger = delays[SMALL_LEVEL, polarity], delays[LARGER_LEVEL, polarity]
        if not small > larger > 0:
            raise CaptureError(f"E90 is not slower 1 mV past its step than 10 mV past it ({small}, {larger} ps)")
        found[polarity] = (small - larger) / math.log(LARGER_LEVEL / SMALL_LEVEL)
    return found


def unresolved_input(available, delay, tau, level=SMALL_LEVEL):
    """Input (V) past the threshold below which a decision is not out when its capture comes.

    delay(v) = delay(level) + tau ln(level / v), so the input that takes `available` ps is
    level exp(-(available - delay) / tau).
    """
    if not (tau > 0 and np.isfinite(available) and np.isfinite(delay)):
        raise CaptureError("the unresolved input needs a positive time constant and finite times")
    return level * math.exp(-(available - delay) / tau)


def spans(changes, clocks):
    """Shortest time from a change to the next clock edge, and from a clock edge to the next change."""
    changes, clocks = np.sort(np.asarray(changes, dtype=float)), np.sort(np.asarray(clocks, dtype=float))
    inside = clocks[(clocks > changes[0]) & (clocks < changes[-1])] if len(changes) > 1 else clocks[:0]
    if len(inside) < 2:
        raise CaptureError("fewer than two clock edges lie between the first and last change")
    after = inside - changes[np.searchsorted(changes, inside, side="left") - 1]
    before = changes[np.searchsorted(changes, inside, side="right")] - inside
    return float(after.min()), float(before.min())


def crossing_statistics(time, differential, ui, start):
    """Mean slope (V/s) at the zero crossings after start and their rms spread about the UI grid (s)."""
    late = time > start
    time, wave = time[late], differential[late]
    index = np.flatnonzero(np.sign(wave[:-1]) * np.sign(wave[1:]) < 0)
    if len(index) < 8:
        raise CaptureError(f"the slicer input crosses zero {len(index)} times after the start, fewer than 8")
    step = time[index + 1] - time[index]
    slope = np.abs(wave[index + 1] - wave[index]) / step
    crossings = time[index] + np.abs(wave[index]) / slope
    angle = 2 * np.pi * crossings / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    spread = (np.angle(np.exp(1j * (angle - mean))) * ui / (2 * np.pi))
    return float(np.mean(slope)), float(np.sqrt(np.mean(spread ** 2)))


def unresolved_probability(threshold, slope, spread):
    """Probability that an edge sample at a transition lies within threshold (V) of the slicer's threshold.

    The sample's time about the crossing is taken as normal with the crossings' spread, so the input
    near zero has density 1 / (slope spread sqrt(2 pi)).
    """
    if not (slope > 0 and spread > 0 and threshold >= 0):
        raise CaptureError("the probability needs a positive slope and spread")
    return min(1.0, 2 * threshold / (slope * spread * math.sqrt(2 * math.pi)))
