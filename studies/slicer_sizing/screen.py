import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import bench_slicer, cpu, offset_bench  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="D0's offset on the first seeds with its neighbours idle, for sizing")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=offset_bench.SHIFT_SEEDS)
    parser.add_argument("--workers", type=int, default=offset_bench.WORKERS)
    args = parser.parse_args()
    if not (args.header and args.netlist and args.folder):
        parser.error("give --header, --netlist and --folder (or SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)")
    folder = Path(args.folder)

    vdd = offset_bench.corner_vdd(args.header)
    lines = offset_bench.subckt(args.netlist, offset_bench.CELL)
    sigma = np.array([offset_bench.device_sigma(nfin, *offset_bench.card_geometry(args.header, model))
                      for _, model, nfin in offset_bench.devices(lines)])
    gain, _ = bench_slicer.front_end_gain(args.header, args.netlist, folder / "gain")
    seeds = list(range(1, args.seeds + 1))
    shifts = offset_bench.shifts_by_seed(seeds, sigma)

    def measure(index):
        decide = offset_bench.transistor_decisions(args.header, args.netlist, lines, shifts[index][None, :],
                                                   [offset_bench.IDLE], gain, vdd, folder / f"seed{seeds[index]}")
        return float(offset_bench.thresholds(decide, 1)[0][0])

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        offsets = list(pool.map(measure, range(len(seeds))))
    mean, spread, sigma3 = offset_bench.statistics(offsets)
    print("offsets_mv: " + " ".join(f"{value * 1e3:.3f}" for value in offsets))
    print(f"seeds = {len(seeds)}")
    print(f"idle_mean_mv = {mean * 1e3:.3f}")
    print(f"idle_sigma_mv = {spread * 1e3:.3f}")
    print(f"idle_sigma3_mv = {sigma3 * 1e3:.3f}")
    cpu.report()


if __name__ == "__main__":
    main()
