#!/usr/bin/env python3
"""Crossed corners of the lane study and the doc page of their lane runs."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies" / "crossed.toml"
LOCKED = ROOT / "signoff" / "agarin.limits.toml"
PAGE = ROOT / "doc" / "lane_crossed.rst"

# (figure in the lane bench's log, column heading, format)
COLUMNS = [
    ("errors", "Errors", "{:.0f}"),
    ("bits", "Bits", "{:.0f}"),
    ("eye_height_mv", "Eye height (mV)", "{:.1f}"),
    ("eye_width_ui", "Eye width (UI)", "{:.3f}"),
    ("pad_cm_v", "Pad CM (V)", "{:.4f}"),
    ("ctle_output_cm_v", "CTLE CM (V)", "{:.4f}"),
    ("capture_early_min_ps", "Capture early (ps)", "{:.2f}"),
    ("capture_late_min_ps", "Capture late (ps)", "{:.2f}"),
    ("lane_cpu_seconds", "Lane CPU (s)", "{:.0f}"),
    ("cpu_seconds", "Bench CPU (s)", "{:.0f}"),
]


class TableError(RuntimeError):
    pass


def corner_names(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise TableError(f"{path}: no named corners")
    return names


def crossed_corners(study=STUDY, locked=LOCKED):
    """The study's corners that are not locked, in the study's order."""
    held = set(corner_names(locked))
    found = [name for name in corner_names(study) if name not in held]
    if not found:
        raise TableError(f"{study}: every corner is a locked one")
    return found


def log_figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.eE+-]+|nan|inf)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def read_run(folder, corner):
    """Figures of one corner's run and the commit recorded beside it; a missing or short run fails."""
    folder = Path(folder)
    record = folder / "run.txt"
    log = folder / "sim" / "spec" / "lane" / corner / "command.log"
    if not record.is_file():
        raise TableError(f"no run record {record}")
    if not log.is_file():
        raise TableError(f"no lane log {log}")
    lines = record.read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise TableError(f"{record}: the first line is not a commit")
    figures = log_figures(log)
    missing = [name for name, *_ in COLUMNS if name not in figures]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return lines[0].strip()[:7], figures


def table(rows):
    heads = ["Corner", "Commit"] + [head for _, head, _ in COLUMNS]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for index, cells in enumerate([heads] + rows):
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def page(runs, corners):
    done, missing = [], []
    for corner in corners:
        folder = Path(runs) / corner
        if not folder.exists():
            missing.append(corner)
            continue
        commit, figures = read_run(folder, corner)
        done.append([corner, commit] + [form.format(figures[name]) for name, _, form in COLUMNS])
    if not done:
        raise TableError(f"no lane run of a crossed corner in {runs}")

    commits = sorted({row[1] for row in done})
    lines = ["Lane at the crossed corners", "===========================", "",
             "The transistor lane bench (``signoff sim studies/crossed.toml lane``) is run at each crossed corner of "
             "the study that is not a locked corner by ``make lane-crossed``, each corner in its own folder. The lane starts "
             "without rshunt, from the reset state of its TSPC flops and slicer latches. The figures are schematic, "
             "from PRBS7 through the channel with the codes that the logic found on that corner's model, and the "
             f"bits column gives the bits compared. The runs are of commit {', '.join(commits)}, and the commit and "
             "netlist checksums are recorded beside each run. This page is written by "
             "``scripts/lane_crossed.py`` from those runs.", ""]
    lines += table(done)
    if missing:
        lines += ["", f"Not run: {', '.join(missing)}."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="lane_crossed")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print the crossed corners that are not locked")
    writer = commands.add_parser("page", help="write the doc page from the runs")
    writer.add_argument("--runs", type=Path, default=ROOT / "build" / "lane_crossed")
    writer.add_argument("--out", type=Path, default=PAGE)
    args = parser.parse_args(arguments)
    try:
        if args.command == "corners":
            print(" ".join(crossed_corners()))
        else:
            args.out.write_text(page(args.runs, crossed_corners()))
    except TableError as error:
        print(f"lane_crossed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
