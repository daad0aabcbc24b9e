#!/usr/bin/env python3
"""Write the datasheet's results table from the limits and the values of one or more sign-off runs."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def read_values(folder):
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise SystemExit(f"datasheet: no {path}")
    values = {}
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise SystemExit(f"datasheet: {path} has no row, where and value columns")
    for row in rows:
        try:
            values[row["row"], row["where"]] = float(row["value"])
        except ValueError:
            raise SystemExit(f"datasheet: {path}: unreadable value {row['value']!r} for {row['row']}") from None
    return values


def log_figures(folder, bench, corner):
    path = Path(folder) / bench / corner / "command.log"
    if not path.is_file():
        raise SystemExit(f"datasheet: no {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.eE+-]+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"agarin:spec:(\w+)\s+(.*)", line)
        if match:
            rows[match[1]] = match[2]
    return rows


def figure(log, name):
    if name not in log:
        raise SystemExit(f"datasheet: the run's log has no {name}")
    return log[name]


def basis(row, corner, folder, values):
    """Kind of simulation and the count behind a row's figure."""
    lane_bits = values.get(("prbs_bits", corner), values.get(("prbs_tt_bits", corner), 0))
    if row in ("ber", "ber_sj035"):
        case = "sj020" if row == "ber" else "sj035"
        log = log_figures(folder, "model", corner)
        bits = sum(figure(log, f"model_bits_{side}200_{case}") for side in ("plus", "minus"))
        return f"model estimate, {bits:,.0f} bits tracked"
    if row.startswith("margin"):
        log = log_figures(folder, "margin", corner)
        return (f"model, {figure(log, 'bits_per_code'):,.0f} bits a code, "
                f"{figure(log, 'scan_words'):,.0f} words scanned")
    if row.startswith(("prbs", "eye", "energy", "capture")):
        return f"schematic lane, {lane_bits:,.0f} bits"
    if row.startswith("model_"):
        return f"model against schematic lane, {lane_bits:,.0f} bits"
    if row.startswith("return_loss"):
        return "schematic, AC"
    if row == "slicer_resolve":
        return "schematic, four slicers from the CTLE, slowest 20 mV decision at offsets 0 to 32"
    if row in ("slicer_offset", "offset_seeds"):
        return f"schematic, four slicers from the CTLE, {values.get(('offset_seeds', corner), 0):.0f} seeds"
    if row.startswith("pi_"):
        return "schematic, 64 codes a curve"
    if row.startswith("logic"):
        log = log_figures(folder, "logic", corner)
        return f"RTL in Verilator on the model, {figure(log, 'words'):,.0f} words"
    if row.startswith("reset"):
        return "RTL in Icarus"
    if row.startswith(("setup", "hold")):
        return "routed logic, the corner timed alone on the flow's parasitics"
    return "routed logic, the flow's slow and fast corners together"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {number(spec['min'])}{unit}"
    return f"at most {number(spec['max'])}{unit}"


def margin(spec, value):
    spare = [value - spec["min"]] if "min" in spec else []
    spare += [spec["max"] - value] if "max" in spec else []
    return min(spare)


def number(value):
    if value == int(value) and abs(value) < 1e7:
        return f"{value:,.0f}"
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:,.0f}"


def table(limits, runs, pending):
    lines = []
    for spec in limits["spec"]:
        row = spec["name"]
        corners = spec.get("corners", CORNERS)
        for corner in corners:
            source = next(((index, folder, values) for index, (_, folder, values) in reversed(list(enumerate(runs, 1)))
                           if (row, corner) in values), None)
            stretch = " (stretch)" if spec.get("stretch") else ""
            if source is None:
                if row not in pending:
                    raise SystemExit(f"datasheet: no run holds {row} at {corner}, and it is not pending")
                lines.append([row + stretch, corner, "not measured", limit_text(spec), "", "open", pending[row], ""])
                continue
            index, folder, values = source
            value = values[row, corner]
            spare = margin(spec, value)
            lines.append([row + stretch, corner, number(value), limit_text(spec), number(spare),
                          "met" if spare >= 0 else "not met", basis(row, corner, folder, values), str(index)])
    return lines


def render(lines, runs, generator):
    out = [f".. generated by {generator} from the values of the runs below, up to results-end", ""]
    out += ["The figures come from these runs, a later run taking the rows it holds:", ""]
    out += [f"{index}. {name}" for index, (name, _, _) in enumerate(runs, 1)] + [""]
    header = ["Row", "Corner", "Figure", "Limit", "Margin", "Result", "Basis", "Run"]
    out += [".. csv-table::", "   :header: " + ", ".join(f'"{cell}"' for cell in header),
            "   :widths: 14, 8, 8, 12, 8, 7, 35, 4", ""]
    for cells in lines:
        out.append("   " + ", ".join('"' + cell.replace('"', '""') + '"' for cell in cells))
    return "\n".join(out) + "\n"


def place(document, block):
    """Put the block between the document's results-begin and results-end comments."""
    begin, end = ".. results-begin\n", ".. results-end\n"
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise SystemExit("datasheet: the document needs one results-begin and one results-end comment, in that order")
    head, rest = document.split(begin)
    return head + begin + "\n" + block + "\n" + end + rest.split(end, 1)[1]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--limits", type=Path, default=Path("signoff/agarin.limits.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--run", nargs=2, action="append", metavar=("NAME", "FOLDER"), required=True,
                        help="a run's name and its spec folder (values.csv, BENCH/CORNER/command.log)")
    parser.add_argument("--document", type=Path, default=Path("doc/datasheet.rst"))
    args = parser.parse_args(arguments)

    limits = tomllib.loads(args.limits.read_text())
    runs = [(name, Path(folder), read_values(folder)) for name, folder in args.run]
    lines = table(limits, runs, pending_rows(args.pending))
    document = args.document.read_text()
    args.document.write_text(place(document, render(lines, runs, "scripts/datasheet_results.py")))
    print(f"datasheet: {len(lines)} rows written to {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
