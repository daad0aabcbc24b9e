#!/usr/bin/env python3
"""Jitter-tolerance curve: the block bench's configuration, the collected results and the plot."""
import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "agarin.toml"
BLOCKS_BENCH = "jtol_blocks"
SPEC_POINTS_UIPP = (0.2, 0.35)
SPEC_HZ = 10e6

COMMIT = re.compile(r"^[0-9a-f]{40}$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CHANGE = re.compile(r"^[ MADRCU?!]{2} \S")


class CurveError(RuntimeError):
    pass


def blocks_config(out):
    """The project's configuration with one more bench, which measures the blocks once for the curve."""
    text = CONFIG.read_text()
    data = tomllib.loads(text)
    benches = {bench.get("name"): bench for bench in data.get("bench", [])}
    if BLOCKS_BENCH in benches:
        raise CurveError(f"{CONFIG} already has a bench named {BLOCKS_BENCH}")
    if "model" not in benches or not benches["model"].get("cell"):
        raise CurveError(f"{CONFIG} has no model bench with cells to copy")
    cells = ", ".join(f'"{cell}"' for cell in benches["model"]["cell"])
    text += (f'\n[[bench]]\nname = "{BLOCKS_BENCH}"\ncell = [{cells}]\n'
             f'command = ".venv/bin/python -m agarin.jtol_bench --blocks-only"\nminutes = 30\n')
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no bench log at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise CurveError(f"{path}: {line.strip()!r} is not a figure") from None
    return figures


def read_point(folder):
    """One frequency's result from its own folder, checked against the figures that the bench printed."""
    folder = Path(folder)
    path = folder / "jtol.json"
    if not path.is_file():
        raise CurveError(f"{folder}: the bench left no jtol.json (see {folder / 'jtol.log'})")
    try:
        point = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    if not isinstance(point, dict):
        raise CurveError(f"{path}: not a result")
    for key in ("sj_hz", "uipp", "tracked_words"):
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise CurveError(f"{path}: {key} is {value!r}")
    if point["sj_hz"] <= 0:
        raise CurveError(f"{path}: SJ frequency {point['sj_hz']!r}")
    if not isinstance(point.get("at_least_cap"), bool):
        raise CurveError(f"{path}: at_least_cap is {point.get('at_least_cap')!r}")
    fail = point.get("fail_uipp")
    if point["at_least_cap"] != (fail is None):
        raise CurveError(f"{path}: a capped result has no failing SJ, and only a capped one")
    if fail is not None and not (isinstance(fail, (int, float)) and fail > point["uipp"]):
        raise CurveError(f"{path}: failing SJ {fail!r} is not above the passing {point['uipp']!r}")
    steps = point.get("steps")
    if not isinstance(steps, list) or not steps or not all(isinstance(step, dict) for step in steps):
        raise CurveError(f"{path}: no bisection steps")

    figures = read_figures(folder / "jtol.log")
    suffix = f"{point['sj_hz'] / 1e6:g}".replace(".", "p") + "mhz"
    printed = figures.get(f"jtol_uipp_{suffix}")
    if printed is None or abs(printed - point["uipp"]) > 1e-4:
        raise CurveError(f"{folder}: jtol_uipp_{suffix} printed as {printed!r}, jtol.json holds {point['uipp']!r}")
    if "cpu_seconds" not in figures:
        raise CurveError(f"{folder}: the bench printed no cpu_seconds")
    point["cpu_seconds"] = figures["cpu_seconds"]
    return point


def read_commit(path):
    """The commit of a run record and the working-tree changes that git status listed under it."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no run record at {path}")
    lines = path.read_text().splitlines()
    if not lines or not COMMIT.match(lines[0].strip()):
        raise CurveError(f"{path}: the first line is not a commit")
    return lines[0].strip(), [line for line in lines[1:] if CHANGE.match(line)]


def collect(curve, frequencies, command, out):
    curve = Path(curve)
    points = [read_point(curve / f"{mhz}mhz") for mhz in frequencies]
    for mhz, point in zip(frequencies, points):
        if not math.isclose(point["sj_hz"], float(mhz) * 1e6, rel_tol=1e-9):
            raise CurveError(f"{curve / f'{mhz}mhz'} holds {point['sj_hz']:g} Hz, not {mhz} MHz")
    blocks_log = curve / "blocks" / "spec" / BLOCKS_BENCH / "tt" / "command.log"
    blocks_cpu = read_figures(blocks_log).get("cpu_seconds")
    if blocks_cpu is None:
        raise CurveError(f"{blocks_log}: the block bench printed no cpu_seconds")
    commit, changes = read_commit(curve / "run.txt")
    results = {"commit": commit, "uncommitted": changes, "command": command, "corner": "tt",
               "blocks": str(curve / "blocks" / "spec" / BLOCKS_BENCH / "tt" / "blocks.json"),
               "blocks_cpu_seconds": blocks_cpu, "points": sorted(points, key=lambda point: point["sj_hz"])}
    Path(out).write_text(json.dumps(results, indent=1) + "\n")
    for point in results["points"]:
        bound = "at least " if point["at_least_cap"] else ""
        print(f"{point['sj_hz'] / 1e6:g} MHz: {bound}{point['uipp']:.4f} UIpp, {len(point['steps'])} steps, "
              f"{point['cpu_seconds']:.0f} CPU s")
    return results


def load_results(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no results at {path}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    if not isinstance(results, dict) or not COMMIT.match(str(results.get("commit", ""))):
        raise CurveError(f"{path}: no commit")
    points = results.get("points")
    if not isinstance(points, list) or len(points) < 2:
        raise CurveError(f"{path}: fewer than two points")
    return results


def plot(results, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    points = results["points"]
    measured = [point for point in points if not point["at_least_cap"] and point["uipp"] > 0]
    capped = [point for point in points if point["at_least_cap"]]
    failed = [point for point in points if point["uipp"] == 0]
    drawn = [point for point in points if point["uipp"] > 0]
    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axis.plot([point["sj_hz"] for point in drawn], [point["uipp"] for point in drawn], color="tab:blue",
              linewidth=1)
    axis.plot([point["sj_hz"] for point in measured], [point["uipp"] for point in measured], "o",
              color="tab:blue", markersize=4, label="largest passing SJ")
    if capped:
        axis.plot([point["sj_hz"] for point in capped], [point["uipp"] for point in capped], "^",
                  color="tab:blue", markersize=5, label="passes at the cap (at least)")
    # a log axis has no zero, so a frequency that failed every step is drawn at its smallest failing SJ
    if failed:
        axis.plot([point["sj_hz"] for point in failed], [point["fail_uipp"] for point in failed], "v",
                  color="tab:orange", markersize=5, label="fails at every SJ tried (under this)")
    for uipp, marker in zip(SPEC_POINTS_UIPP, ("s", "D")):
        axis.plot([SPEC_HZ], [uipp], marker, color="tab:red", fillstyle="none", markersize=7,
                  label=f"specification {uipp:g} UIpp at 10 MHz")
    axis.set_xscale("log")
    axis.set_yscale("log")
    low, high = axis.get_ylim()
    axis.set_yticks([tick for tick in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20) if low <= tick <= high])
    axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("SJ frequency (Hz)")
    axis.set_ylabel("SJ (UIpp)")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7)
    dirty = " with uncommitted changes" if results.get("uncommitted") else ""
    axis.set_title(f"Jitter tolerance, model estimate: BER 1e-12 and locked, +200 ppm, tt\n"
                   f"(make jtol-curve at {results['commit'][:7]}{dirty})", fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    config = commands.add_parser("config", help="write the configuration with the block bench")
    config.add_argument("out", type=Path)
    results = commands.add_parser("results", help="collect every frequency's run")
    results.add_argument("curve", type=Path)
    results.add_argument("frequencies", nargs="+", help="MHz, as the run folders are named")
    results.add_argument("--command", required=True)
    results.add_argument("--out", type=Path, required=True)
    drawing = commands.add_parser("plot", help="draw the curve from the collected results")
    drawing.add_argument("results", type=Path)
    drawing.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    try:
        if args.action == "config":
            blocks_config(args.out)
        elif args.action == "results":
            collect(args.curve, args.frequencies, args.command, args.out)
        else:
            plot(load_results(args.results), args.out)
    except CurveError as error:
        sys.exit(f"plot_jtol: {error}")


if __name__ == "__main__":
    main()
