#!/usr/bin/env python3
"""Draw the slicer-input eye of a lane run folder next to its noiseless superposition eye."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agarin import eye, lane, prbs, transmitter, waveform  # noqa: E402
from model import blocks  # noqa: E402


def read_run(folder):
    deck = (folder / "lane" / "lane.sp").read_text()
    vectors = re.search(r"(?m)^wrdata lane.txt (.*)$", deck)[1].split()
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)p", deck)[1]) * 1e-12
    time, values = waveform.read_wrdata(folder / "lane" / "lane.txt", stop, vectors=len(vectors))
    columns = {name: values[:, index] for index, name in enumerate(vectors)}
    return time, columns["v(xlane.slp)"] - columns["v(xlane.sln)"]


def read_pulse(folder):
    """The model's pulse (V) from the block measurements that the lane bench saved."""
    measured = blocks.load(folder / "blocks.json")
    if abs(measured.pulse_start_ps - transmitter.T0 * 1e12) > 1e-6:
        raise ValueError(f"{folder}: the pulse does not start at the transmitter's origin")
    return (measured.pulse_mv - measured.pulse_mv[0]) * 1e-3


def fold(time, values, start):
    """Two UIs a trace, the eye centred."""
    return np.mod(time - start + lane.UI / 2, 2 * lane.UI) / lane.UI - 0.5, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a lane run folder, e.g. build/signoff/agarin/spec/lane/tt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/eye_tt.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    time, differential = read_run(args.folder)
    pulse = read_pulse(args.folder)
    bits = prbs.prbs7(lane.LANE_BITS)
    noiseless = eye.superposition_eye(pulse, bits, lane.UI, transmitter.T0)
    start = noiseless.origin + int(np.ceil((lane.RESET_RELEASE + 2 * lane.WORD) / lane.UI)) * lane.UI

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    kept = time >= start
    x, y = fold(time[kept], differential[kept], start)
    axes[0].plot(x, 1e3 * y, ".", markersize=0.6, color="tab:blue")
    axes[0].set_title("transistor lane, schematic", fontsize=9)

    wave = eye.superposed(pulse, bits)
    periodic = transmitter.T0 + np.arange(len(wave)) * lane.UI / eye.STEPS
    x, y = fold(periodic, wave, start)
    axes[1].plot(x, 1e3 * y, ".", markersize=1.0, color="tab:orange")
    axes[1].set_title("noiseless superposition of the pulse response", fontsize=9)

    for axis in axes:
        axis.set_xlabel("time (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential (mV)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
