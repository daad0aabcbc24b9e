import argparse
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from agarin import bench_slicer, cpu, spice
from agarin.bench_slicer import corner_vdd, rising_crossings, sweep_points
from agarin.spice import SpiceError
from agarin.waveform import read_wrdata

A_VT = 1.2e-9
LENGTH = 20e-9
CELL = "agarin_slicer"

PERIOD = bench_slicer.PERIOD
FIRST_EDGE = bench_slicer.ORIGIN
READ_DELAY = 110e-12
STEP = 1e-12
SPAN = (-0.064, 0.064)
COUNT = 8
ROUNDS = 2
# the kickback shift is a fraction of a millivolt, below the two-round search's 1 mV half-width, so
# the paired seeds take a third round of six points
SHIFT_COUNT = 6
SHIFT_ROUNDS = 3
HYSTERESIS = 0.002
LADDER = 8

# data offsets at which the neighbours fire, the ends of the clamp's 0 to 32 codes, where E270 fires
# with D0 or E90 a few picoseconds after it, and None for the neighbours held in precharge
OFFSETS = (0, 32)
IDLE = None

# The kickback shift is a paired difference on the first SHIFT_SEEDS seeds at each offset and idle, so
# the seeds' own spread cancels. Kickback also scales each seed's offset, which the paired slope gives.
# All the seeds then run at the offset whose first seeds give the largest mean plus 3 sigma.
SHIFT_SEEDS = 20
WORKERS = 3


def card_geometry(header, model):
    """HFIN and TFIN of `model` from the model card that the corner header includes."""
    header = Path(header)
    if not header.is_file():
        raise SpiceError(f"no corner header {header}")
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".include":
            continue
        card = Path(words[1].strip("'\""))
        if not card.is_file():
            raise SpiceError(f"{header}: the included file {card} is missing")
        text = card.read_text().lower()
        match = re.search(rf"^\.model\s+{model.lower()}\s.*?(?=^\.model|\Z)", text, re.M | re.S)
        if not match:
            continue
        values = dict(re.findall(r"\b(hfin|tfin)\s*=\s*([-+0-9.e]+)", match.group(0)))
        if set(values) == {"hfin", "tfin"}:
            return float(values["hfin"]), float(values["tfin"])
    raise SpiceError(f"{header}: no included model card gives hfin and tfin for {model}")


def device_sigma(nfin, hfin, tfin):
    """Threshold sigma in volts for a device of `nfin` fins drawn at LENGTH."""
    if nfin < 1 or hfin <= 0 or tfin <= 0:
        raise ValueError(f"bad device geometry: nfin {nfin}, hfin {hfin}, tfin {tfin}")
    return A_VT / math.sqrt(nfin * (2 * hfin + tfin) * LENGTH)


def subckt(netlist, cell):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise SpiceError(f"{netlist}: no complete .subckt {cell}")


def devices(lines):
    """Name, model and fin count of every FinFET in the cell."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "n":
            continue
        nfin = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
        if len(words) < 6 or not nfin:
            raise SpiceError(f"{CELL}: cannot read the device line {line!r}")
        found.append((words[0], words[5].lower(), int(nfin.group(1))))
    if not found:
        raise SpiceError(f"{CELL} holds no devices")
    return found


def shifted_copy(lines, suffix, shifts):
    """The cell renamed with `suffix`, each device carrying its own threshold shift."""
    count = sum(1 for line in lines if line.split() and line.split()[0][0].lower() == "n")
    if count != len(shifts):
        raise ValueError(f"{len(shifts)} shifts for {count} devices")
    out, index = [], 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], words[1] + suffix, 1)
        elif words and words[0][0].lower() == "n":
            line = f"{line} delvtrand={shifts[index]:.6e}"
            index += 1
        out.append(line)
    return out


# many copies of the front end and four slicers in one transient

def sequence(points, floor):
    """Input levels cycle by cycle: the floor, then the points in rising order."""
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] < 2 or np.any(np.diff(points, axis=1) <= 0) or np.any(points[:, 0] < floor):
        raise ValueError("the points of each copy must rise from the floor")
    return np.column_stack([np.full(points.shape[0], float(floor)), points])


def ladder(inner, spacing, floor, ratio=LADDER):
    """Rungs 1, ratio, ratio^2 ... spacings below each copy's first inner point, as many as stay above floor.

    The first rung is the low end of the last bracket. Each step up the ladder is a few times the
    gap that it leaves, so the CTLE's settling tail after a step never reaches the sweep.
    """
    inner = np.asarray(inner, float)
    gaps = []
    while np.all(inner[:, 0] - spacing * ratio ** len(gaps) > floor):
        gaps.append(spacing * ratio ** len(gaps))
    return np.column_stack([inner[:, 0] - gap for gap in reversed(gaps)]) if gaps else np.zeros((len(inner), 0))


def first_clock(offset, subject="d0"):
    return float(bench_slicer.firing_times(0 if offset is IDLE else offset, 1)[subject][0])


def input_points(levels, first=FIRST_EDGE):
    """Source breakpoints for one copy: levels[k] from GAP after the tested slicer's clock edge k - 1."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        change = first + (k - 1) * PERIOD + bench_slicer.GAP
        times += [change, change + STEP]
        values += [levels[k - 1], levels[k]]
    return list(zip(times, values))


def copy_clocks(offset, subject="d0"):
    """Clock sources of one copy: the tested slicer always, the others at the data offset or held in precharge."""
    fires = bench_slicer.firing_times(0 if offset is IDLE else offset, 1)
    return {name: bench_slicer.clock_pulse(float(fires[name][0])) if name == subject or offset is not IDLE
            else bench_slicer.IDLE for name in bench_slicer.SLICERS}


def offset_deck(header, netlist, lines, shifts, offsets, levels, gain, subject="d0"):
    """One copy a row of shifts: the tested slicer carries the shifts, its neighbours fire at that row's offset."""
    if not len(shifts) == len(offsets) == len(levels):
        raise ValueError("one offset and one row of levels are needed for each copy")
    first = first_clock(offsets[0], subject)
    if any(first_clock(offset, subject) != first for offset in offsets):
        raise ValueError(f"every copy's {subject} must clock at the same times")
    cycles = levels.shape[1]
    stop = first + (cycles - 1) * PERIOD + READ_DELAY + 5e-12
    text = [f"agarin_slicer offset over seeds, {len(shifts)} copies", f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}", "", "Vdd vdd 0 {vdd}", ""]
    for index, (shift, offset, row) in enumerate(zip(shifts, offsets, levels)):
        suffix = f"_{index}"
        text += shifted_copy(lines, suffix, shift)
        text += bench_slicer.front_end(suffix)
        text += [f"Vdiff{suffix} dsrc{suffix} 0 {bench_slicer.pwl(input_points(row / gain, first))}"]
        text += bench_slicer.lane_slicers(copy_clocks(offset, subject), suffix, cells={subject: f"{CELL}{suffix}"},
                                          vdd=corner_vdd(header), high=row[0] > 0)
        text += [""]
    vectors = " ".join([f"v(clk_{subject}_0)"] + [f"v(q_{subject}_{index})" for index in range(len(shifts))])
    text += [".option method=gear",
             ".control",
             f"tran {STEP * 1e12:g}p {stop * 1e12:.3f}p 0 {STEP * 1e12:g}p",
             "linearize",
             f"wrdata offset.txt {vectors}",
             f"echo {spice.DONE}",
             ".endc", ".end", ""]
    return "\n".join(text), stop


def read_decisions(time, clock, q, vdd, cycles, first=FIRST_EDGE, unresolved=None):
    """Decision (q high) of every copy in every cycle, read READ_DELAY after each clock rise.

    A decision at the threshold can leave the SR latch between the rails when its clock falls, and
    then it is read by the side of vdd / 2 that it is on. One such reading a copy is allowed, and
    their count is appended to unresolved; more than one is taken for a broken run.
    """
    edges = rising_crossings(time, clock, vdd / 2)
    edges = edges[edges > first - PERIOD / 4]
    if len(edges) < cycles:
        raise SpiceError(f"{len(edges)} clock edges, expected {cycles}")
    nominal = first + PERIOD * np.arange(cycles)
    if np.any(np.abs(edges[:cycles] - nominal) > PERIOD / 4):
        raise SpiceError("the clock edges are not where the source put them")
    samples = np.array([np.interp(edges[:cycles] + READ_DELAY, time, column) for column in q.T])
    between = np.count_nonzero((samples > 0.2 * vdd) & (samples < 0.8 * vdd), axis=1)
    if np.any(between > 1):
        raise SpiceError("a slicer output sits between the rails at more than one reading")
    if unresolved is not None:
        unresolved.append(int(between.sum()))
    return samples > vdd / 2


def transistor_decisions(header, netlist, lines, shifts, offsets, gain, vdd, folder, subject="d0", sign=1,
                         unresolved=None):
    """A decide function for thresholds(): the tested slicer's decisions on rising sweeps of its input.

    With sign -1 every level is negated and every decision inverted, so the search finds minus the
    threshold of decisions that follow a high one.
    """
    runs = []

    def decide(points):
        levels = sign * sequence(points, SPAN[0])
        deck, stop = offset_deck(header, netlist, lines, shifts, offsets, levels, gain, subject)
        runs.append(stop)
        spice.run(deck, folder, f"round{len(runs)}")
        time, values = read_wrdata(Path(folder) / "offset.txt", stop, vectors=1 + len(shifts))
        decided = read_decisions(time, values[:, 0], values[:, 1:], vdd, levels.shape[1],
                                 first_clock(offsets[0], subject), unresolved) != (sign < 0)
        if np.any(decided[:, 0]):
            raise SpiceError(f"a copy decided {'high' if sign > 0 else 'low'} at {sign * SPAN[0] * 1e3:.0f} mV")
        return decided[:, 1:]
    return decide


def first_flip(points, decided):
    """Bracket between the last low decision and the first high one of a rising sweep.

    Only decisions that follow a low one are trusted, because the previous decision moves
    the threshold. A low decision more than HYSTERESIS above the first high one fails.
    """
    points, decided = np.asarray(points, float), np.asarray(decided, bool)
    if decided[0] or not decided[-1]:
        raise ValueError(f"the decision is not low at {points[0] * 1e3:.2f} mV and high at {points[-1] * 1e3:.2f} mV")
    first = int(np.argmax(decided))
    late = points[~decided & (points > points[first] + HYSTERESIS)]
    if len(late):
        raise ValueError(f"low at {late[0] * 1e3:.2f} mV after the first high decision at {points[first] * 1e3:.2f} mV")
    return points[first - 1], points[first]


def thresholds(decide, copies, span=SPAN, count=COUNT, rounds=ROUNDS):
    """Input at which each copy's decision flips, and the half-width of its bracket.

    decide takes a (copies, points) array of rising inputs and returns the decisions, high
    above the threshold. The first round sweeps `count` points across the span, ends included.
    Each later round sweeps `count` points strictly inside the bracket left by the one before,
    so the bracket shrinks by count - 1 and then by count + 1 a round, after a ladder of rungs
    from well below the bracket. The rungs' decisions count, because the previous decisions can
    move a threshold that sits near those of the neighbours below the last round's bracket.
    """
    low, high = np.full(copies, float(span[0])), np.full(copies, float(span[1]))
    for round_index in range(rounds):
        first = round_index == 0
        points = np.array([sweep_points(a, b, count, ends=first) for a, b in zip(low, high)])
        if not first:
            spacing = float(np.mean(points[:, 1] - points[:, 0]))
            points = np.hstack([ladder(points, spacing, span[0]), points])
        decided = np.asarray(decide(points), bool)
        if decided.shape != points.shape:
            raise ValueError(f"decide returned shape {decided.shape} for points {points.shape}")
        if not first:
            points = np.hstack([points, high[:, None]])
            decided = np.hstack([decided, np.ones((copies, 1), bool)])
        for index in range(copies):
            try:
                low[index], high[index] = first_flip(points[index], decided[index])
            except ValueError as error:
                raise ValueError(f"copy {index}, round {round_index + 1}: {error}") from None
    return (low + high) / 2, (high - low) / 2


def search(decide, copies, fine=False):
    """thresholds() in two rounds of COUNT points, or, for the kickback study's paired seeds, in
    SHIFT_ROUNDS rounds of SHIFT_COUNT points."""
    if fine:
        return thresholds(decide, copies, count=SHIFT_COUNT, rounds=SHIFT_ROUNDS)
    return thresholds(decide, copies)


def statistics(offsets):
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("need two or more finite offsets")
    mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def shifts_by_seed(seeds, sigma):
    """Each seed's threshold shifts, one a device in the cell's order."""
    return np.array([np.random.default_rng(seed).standard_normal(len(sigma)) * sigma for seed in seeds])


def kickback_shift(firing, idle):
    """Mean of the paired differences between offsets with the neighbours firing and idle, and its standard error."""
    firing, idle = np.asarray(firing, float), np.asarray(idle, float)
    if firing.shape != idle.shape or firing.ndim != 1 or len(firing) < 2:
        raise ValueError("the firing and idle offsets must pair up, two or more")
    difference = firing - idle
    return float(difference.mean()), float(difference.std(ddof=1) / math.sqrt(len(difference)))


def kickback_gain(firing, idle):
    """Slope of the offsets with the neighbours firing against the same seeds' offsets idle."""
    firing, idle = np.asarray(firing, float), np.asarray(idle, float)
    if firing.shape != idle.shape or firing.ndim != 1 or len(firing) < 2 or np.ptp(idle) == 0:
        raise ValueError("the firing and idle offsets must pair up, two or more, with a spread")
    return float(np.polyfit(idle, firing, 1)[0])


def worst_offset(offsets):
    """The data offset whose seeds give the largest magnitude of mean plus 3 sigma; the first of equal ones."""
    if not offsets:
        raise ValueError("no offsets")
    return max(offsets, key=lambda offset: statistics(offsets[offset])[2])


def main():
    parser = argparse.ArgumentParser(description="agarin_slicer input offset over fixed mismatch seeds, "
                                                 "driven by the CTLE with its three neighbours")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--shift-seeds", type=int, default=SHIFT_SEEDS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    if not (args.header and args.netlist and args.folder):
        parser.error("give --header, --netlist and --folder (or SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)")
    if not 2 <= args.shift_seeds <= args.seeds:
        parser.error("the shift seeds must be two or more and no more than the seeds")
    folder = Path(args.folder)

    vdd = corner_vdd(args.header)
    lines = subckt(args.netlist, CELL)
    found = devices(lines)
    sigma = np.array([device_sigma(nfin, *card_geometry(args.header, model)) for _, model, nfin in found])
    gain, common_mode = bench_slicer.front_end_gain(args.header, args.netlist, folder / "gain")
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    shifts = dict(zip(seeds, shifts_by_seed(seeds, sigma)))

    unresolved = []

    first = seeds[:args.shift_seeds]

    def measure(seed, offset):
        name = "idle" if offset is IDLE else f"offset{offset}"
        decide = transistor_decisions(args.header, args.netlist, lines, shifts[seed][None, :], [offset], gain, vdd,
                                      folder / name / f"seed{seed}", unresolved=unresolved)
        found_offsets, found_widths = search(decide, 1, fine=seed in first)
        return float(found_offsets[0]), float(found_widths[0])

    def measure_all(pairs):
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = [pool.submit(measure, *pair) for pair in pairs]
            try:
                return {pair: future.result() for pair, future in zip(pairs, futures)}
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise

    # the first seeds at every offset and idle, then the other seeds at the worst offset
    results = measure_all([(seed, offset) for offset in (IDLE, *OFFSETS) for seed in first])
    chosen = worst_offset({offset: [results[seed, offset][0] for seed in first] for offset in OFFSETS})
    results.update(measure_all([(seed, chosen) for seed in seeds[args.shift_seeds:]]))

    offsets = np.array([results[seed, chosen][0] for seed in seeds])
    mean, spread, sigma3 = statistics(offsets)
    idle = [results[seed, IDLE][0] for seed in first]
    with open(folder / "offsets.txt", "w") as table:
        table.write("# seed, data offset at which the neighbours fired (idle: held in precharge), offset in mV\n")
        for (seed, offset), (value, _) in sorted(results.items(), key=lambda item: (str(item[0][1]), item[0][0])):
            table.write(f"{seed} {'idle' if offset is IDLE else offset} {value * 1e3:.4f}\n")

    print(f"front_end_gain = {gain:.4f}")
    print(f"common_mode_v = {common_mode:.4f}")
    names = [name.lower() for name, _, _ in found]
    if "ninp" in names:
        print(f"input_device_sigma_mv = {sigma[names.index('ninp')] * 1e3:.3f}")
    shifts_mv = {}
    for offset in OFFSETS:
        firing = [results[seed, offset][0] for seed in first]
        shift, error = kickback_shift(firing, idle)
        shifts_mv[offset] = shift * 1e3
        print(f"kickback_shift_offset{offset}_mv = {shift * 1e3:.3f}")
        print(f"kickback_shift_offset{offset}_error_mv = {error * 1e3:.3f}")
        print(f"kickback_gain_offset{offset} = {kickback_gain(firing, idle):.3f}")
        print(f"shift_seeds_sigma3_offset{offset}_mv = {statistics(firing)[2] * 1e3:.3f}")
    print(f"kickback_shift_mv = {max(shifts_mv.values(), key=abs):.3f}")
    print(f"idle_mean_mv = {np.mean(idle) * 1e3:.3f}")
    print(f"shift_seeds_sigma3_idle_mv = {statistics(idle)[2] * 1e3:.3f}")
    print(f"shift_seeds = {len(first)}")
    print(f"data_offset = {chosen}")
    print(f"seeds = {len(seeds)}")
    print(f"first_seed = {seeds[0]}")
    print(f"mean_mv = {mean * 1e3:.3f}")
    print(f"sigma_mv = {spread * 1e3:.3f}")
    print(f"sigma3_mv = {sigma3 * 1e3:.3f}")
    print(f"worst_mv = {np.abs(offsets).max() * 1e3:.3f}")
    print(f"resolution_mv = {max(width for _, width in results.values()) * 1e3:.3f}")
    print(f"shift_resolution_mv = {max(width for (seed, _), (_, width) in results.items() if seed in first) * 1e3:.3f}")
    print(f"unresolved_reads = {sum(unresolved)}")
    cpu.report()


if __name__ == "__main__":
    main()
