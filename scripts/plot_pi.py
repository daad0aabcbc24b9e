#!/usr/bin/env python3
"""Draw both interpolator curves of a pi bench run and their INL."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agarin import bench_pi, pi_code  # noqa: E402

EDGES = ("ckp_rise_ps", "ckp_fall_ps", "ckn_rise_ps", "ckn_fall_ps")


def read_curves(folder):
    path = Path(folder) / "pi_curves.json"
    table = json.loads(path.read_text())
    for name in ("data", "edge"):
        missing = [edge for edge in EDGES if len(table.get(name, {}).get(edge, [])) != pi_code.CODES]
        if missing:
            raise SystemExit(f"{path}: the {name} curve lacks {', '.join(missing)}")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a pi bench run folder, e.g. build/signoff/agarin.sim.pi/spec/pi/ss_hot")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/pi_curves.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    table = read_curves(args.folder)
    codes = np.arange(pi_code.CODES)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8))
    colours = {"data": "tab:blue", "edge": "tab:orange"}

    for name in ("data", "edge"):
        for edge, style in zip(EDGES, ("-", "--", ":", "-.")):
            label = f"{name} {edge[:-3].replace('_', ' ')}"
            profile, steps = bench_pi.inl_profile(np.array(table[name][edge]) * 1e-12)
            axes[0].plot(codes, steps * 1e12, style, color=colours[name], linewidth=1, label=label)
            axes[1].plot(codes, profile, style, color=colours[name], linewidth=1, label=label)
    axes[0].axhline(bench_pi.PERIOD / pi_code.CODES * 1e12, color="grey", linewidth=0.8)

    axes[0].set_ylabel("step to the next code (ps)")
    axes[0].set_title("steps, the wrap from 63 to 0 at code 63", fontsize=9)
    axes[1].set_ylabel("INL (deg)")
    axes[1].set_title("INL of every output edge", fontsize=9)
    for axis in axes:
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    handles, labels = axes[1].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=7, frameon=False)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
