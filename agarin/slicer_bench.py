import argparse
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from agarin import bench_slicer, cpu
from agarin.bench_slicer import SLICERS, corner_vdd, slowest, transition_times

# the ends of the clamp's 0 to 32 codes, the nominal offset of 16 and the points between
OFFSETS = (0, 8, 16, 24, 32)
LEVEL = 0.02
SMALL_LEVEL = 0.001
SMALL_SPAN = 0.008
SMALL_RESOLUTION = 0.02e-3
WORKERS = 3


def common_mode(time, waves, start=bench_slicer.START):
    """Mean and peak-to-peak of the slicer inputs' common mode after start."""
    later = time >= start
    if np.count_nonzero(later) < 2:
        raise ValueError("no samples after the start")
    mode = (waves["v(slp)"][later] + waves["v(sln)"][later]) / 2
    return float(mode.mean()), float(np.ptp(mode))


def clock_edges(time, waves, vdd, start=bench_slicer.START):
    """Mean 10-90 % rise and fall of the data and edge clocks after start."""
    later = time >= start
    edges = {}
    for kind, names in (("data", ("d0", "d180")), ("edge", ("e90", "e270"))):
        for rising, direction in ((True, "rise"), (False, "fall")):
            spans = np.concatenate([transition_times(time[later], waves[f"v(clk_{name})"][later], vdd, rising)
                                    for name in names])
            if not len(spans):
                raise ValueError(f"no full {direction} of the {kind} clocks")
            edges[f"{kind}_clock_{direction}_ps"] = float(spans.mean()) * 1e12
    return edges


def resolve_figures(found):
    """Slowest delay of each slicer and polarity (ps), the range of inputs seen before the clocks (mV,
    signed with the new decision), and the slowest decision of all."""
    figures = {}
    for name in SLICERS:
        for polarity, direction in ((1, "rise"), (-1, "fall")):
            mine = [decision for decision in found if decision.slicer == name and decision.polarity == polarity]
            if not mine:
                raise ValueError(f"no decision of {name} with q {direction}")
            figures[f"resolve_{name}_{direction}_ps"] = slowest(mine).delay * 1e12
    seen = [decision.input_before * decision.polarity * 1e3 for decision in found]
    figures["input_before_clock_min_mv"] = min(seen)
    figures["input_before_clock_max_mv"] = max(seen)
    return figures, slowest(found)


def smallest_step(follows, low=0.0, high=SMALL_SPAN, resolution=SMALL_RESOLUTION):
    """Smallest level at which follows(level) holds, by bisection between low and high."""
    if not follows(high):
        raise ValueError(f"the slicer does not follow a step of {high * 1e3:.1f} mV")
    while high - low > resolution:
        middle = (low + high) / 2
        if follows(middle):
            high = middle
        else:
            low = middle
    return high


def edge_step(header, netlist, folder, gain, vdd):
    """Smallest level whose sign E90 follows when the input flips between plus and minus that level."""
    runs = []

    def follows(level):
        runs.append(level)
        plan, time, waves = bench_slicer.simulate_four_slicers(
            header, netlist, Path(folder) / f"step{len(runs)}", 16, (level, -level), gain,
            bench_slicer.SMALL_TARGETS, clocked=("e90",))
        return bench_slicer.follows(time, waves, vdd, plan)

    return smallest_step(follows)


def main():
    parser = argparse.ArgumentParser(description="agarin_slicer resolve time with the CTLE driving all four "
                                                 "slicers, and the edge slicers' delay at a small input")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--offsets", type=int, nargs="+", default=list(OFFSETS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    if not (args.header and args.netlist and args.folder):
        parser.error("give --header, --netlist and --folder (or SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)")
    folder = Path(args.folder)
    vdd = corner_vdd(args.header)
    gain, mode = bench_slicer.front_end_gain(args.header, args.netlist, folder / "gain")

    def resolve(offset):
        return bench_slicer.run_four_slicers(args.header, args.netlist, folder / f"offset{offset}", offset,
                                             (LEVEL, -LEVEL), gain)

    def small():
        step = edge_step(args.header, args.netlist, folder / "step", gain, vdd)
        found, _, _ = bench_slicer.run_four_slicers(
            args.header, args.netlist, folder / "small", 16, (step + SMALL_LEVEL, -step - SMALL_LEVEL), gain,
            bench_slicer.SMALL_TARGETS, clocked=("e90",))
        return step, found

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        small_run = pool.submit(small)
        runs = dict(zip(args.offsets, pool.map(resolve, args.offsets)))
        step, small_found = small_run.result()

    print(f"front_end_gain = {gain:.4f}")
    print(f"slicer_input_cm_v = {mode:.4f}")
    found = []
    for offset, (decided, time, waves) in runs.items():
        found += decided
        print(f"resolve_offset{offset}_ps = {slowest(decided).delay * 1e12:.2f}")
        mean, swing = common_mode(time, waves)
        print(f"input_cm_offset{offset}_v = {mean:.4f}")
        print(f"input_cm_swing_offset{offset}_mv = {swing * 1e3:.2f}")
    figures, worst = resolve_figures(found)
    _, time, waves = runs[args.offsets[0]]
    figures.update(clock_edges(time, waves, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"slowest decision: {worst.label()}")
    print(f"slowest_latch_output_ps = {worst.latch * 1e12:.2f}")
    print(f"slowest_sr_latch_ps = {(worst.delay - worst.latch) * 1e12:.2f}")
    print(f"resolve_ps = {worst.delay * 1e12:.2f}")

    print(f"edge_step_mv = {step * 1e3:.3f}")
    for decision in small_found:
        direction = "rise" if decision.polarity > 0 else "fall"
        print(f"edge_delay_1mv_{direction}_ps = {decision.delay * 1e12:.2f}")
    print(f"edge_delay_1mv_ps = {slowest(small_found).delay * 1e12:.2f}")
    cpu.report()


if __name__ == "__main__":
    main()
