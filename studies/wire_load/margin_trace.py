#!/usr/bin/env python3
"""The margin bench on saved blocks, printing the phases that its pooled comparison checks against the eye."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import margin, stateye  # noqa: E402

reference_phases = margin.reference_phases
phase_errors = margin.phase_errors
eye_start = stateye.StatEye.__init__


def traced_reference(blocks, edge_code, offsets, anchor):
    d0, d180 = reference_phases(blocks, edge_code, offsets, anchor)
    print(f"trace: reference phases at edge code {edge_code}, offsets {offsets[0]} to {offsets[-1]}, anchor {anchor}: "
          f"d0 {d0.min():.2f} to {d0.max():.2f} ps, d180 {d180.min():.2f} to {d180.max():.2f} ps", flush=True)
    return d0, d180


def traced_errors(*args, **kwargs):
    histogram = phase_errors(*args, **kwargs)
    centres = histogram.centres_ps()
    print(f"trace: pooled phase errors {centres[0]:.2f} to {centres[-1]:.2f} ps, rms {histogram.rms_ps():.3f} ps",
          flush=True)
    return histogram


def traced_eye(self, *args, **kwargs):
    eye_start(self, *args, **kwargs)
    print(f"trace: eye centre {self.centre_ps:.2f} ps, window {self.phases_ps[0]:.2f} to {self.phases_ps[-1]:.2f} ps",
          flush=True)


def edge_codes_by_offset(folder):
    """Edge codes that the word trace recorded at each data offset of the scan, and around it."""
    from agarin import bring_up

    trace = bring_up.read_trace(folder / "scan" / "trace.csv")
    scan = trace.state == bring_up.SCAN
    if not np.any(scan):
        raise SystemExit("margin_trace.py: the trace holds no scan")
    first, last = trace.word[scan][0], trace.word[scan][-1]
    print(f"trace: edge codes before the scan end with {trace.edge_code[trace.word < first][-4:].tolist()}")
    offsets = trace.data_offset()[scan]
    for offset in sorted(set(offsets.tolist())):
        codes = trace.edge_code[scan][offsets == offset]
        print(f"trace: offset {offset:2d}: edge code {codes.min()} to {codes.max()}, first {codes[0]}, last {codes[-1]}")
    print(f"trace: edge codes after the scan end with {trace.edge_code[trace.word > last][-4:].tolist()}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="margin_trace.py")
    parser.add_argument("blocks", type=Path, help="blocks.json of a margin run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(arguments)
    if not args.blocks.is_file():
        parser.error(f"no blocks file {args.blocks}")

    # the bench reads its blocks and folder from the environment
    os.environ.update(AGARIN_BLOCKS=str(args.blocks), SIGNOFF_CORNER=args.corner, SIGNOFF_DIR=str(args.out))
    margin.reference_phases = traced_reference
    margin.phase_errors = traced_errors
    stateye.StatEye.__init__ = traced_eye

    from agarin import margin_bench
    try:
        return margin_bench.main()
    finally:
        edge_codes_by_offset(args.out)


if __name__ == "__main__":
    sys.exit(main())
