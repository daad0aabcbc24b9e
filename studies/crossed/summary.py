"""Figures of the attempt runs under build/crossed_attempts, one line a bench and corner."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


def read_log(path):
    figures, rows = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURES.match(line)
        if match and not line.startswith("row "):
            items = [PAIR.match(item) for item in match.group(3).split(", ")]
            if all(items):
                figures.update((item.group(1), float(item.group(2))) for item in items)
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = match.group(2)
    return figures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempt")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures to print")
    args = parser.parse_args()
    folder = ROOT / "build" / "crossed_attempts" / args.attempt / args.bench
    logs = sorted(folder.glob("*.log"))
    if not logs:
        print(f"no runs in {folder}", file=sys.stderr)
        return 1
    failed = 0
    for log in logs:
        figures, rows = read_log(log)
        missing = [name for name in args.names if name not in figures]
        if missing:
            print(f"{log.stem}: no figure {', '.join(missing)}", file=sys.stderr)
            failed = 1
            continue
        shown = " ".join(f"{name}={figures[name]:.4g}" for name in args.names)
        missed = [name for name, verdict in rows.items() if verdict != "met"]
        print(f"{log.stem:20s} {shown}  missed: {', '.join(missed) or 'none'}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
