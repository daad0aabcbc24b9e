#!/usr/bin/env python3
"""Table of the wire-load study: every row's figure at the base wire load and at the doubled one."""
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
HEADER = ["row", "where", "value", "unit", "netlist"]
WIRE = re.compile(r"^Cwire_\d+\s+\S+\s+0\s+\{(\S+)\s*\*cscale\}\s*$", re.M)
LANE_TOP = re.compile(r"^lane top: (\S+)\s*$", re.M)
CPU = re.compile(r"^cpu_seconds = (\S+)\s*$", re.M)
NOT_MEASURED = re.compile(r"^row (\S+), not measured: (.*)$", re.M)


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    corners: tuple
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        return f"at most {number(self.maximum)}"

    def margin(self, value):
        if self.minimum is not None:
            return value - self.minimum
        return self.maximum - value


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    commit: str
    status: str
    cpu_seconds: float
    deck: bool
    not_measured: tuple = ()
    dwell_cycles: int = 3


# configuration

def load_config(path, root=ROOT):
    """Rows, corners and bench names of a sign-off configuration and its included files."""
    path = Path(path)
    tables, pending = [], [path]
    while pending:
        current = pending.pop(0)
        if not current.is_file():
            raise TableError(f"table: no configuration {current}")
        with current.open("rb") as handle:
            table = tomllib.load(handle)
        tables.append(table)
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(root / name)

    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    benches = [bench["name"] for table in tables for bench in table.get("bench", [])]
    if not corners:
        raise TableError(f"table: {path} and its includes name no corner")
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            if ("min" in spec) == ("max" in spec):
                raise TableError(f"table: row {spec.get('name')} needs exactly one of min and max")
            rows.append(Row(spec["name"], spec["figure"], tuple(spec.get("corners", corners)), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))
    return rows, corners, benches


# values files

def read_values(path):
    """{(row, corner): value} of a signoff values.csv; anything unreadable is an error."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table: no values file {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"table: {path} does not start with the header {','.join(HEADER)}")
    values = {}
    for number_, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"table: {path} line {number_} has {len(fields)} fields, not {len(HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise TableError(f"table: {path} line {number_} has no number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise TableError(f"table: {path} line {number_} is not finite: {fields[2]!r}")
        key = (fields[0], fields[1])
        if key in values:
            raise TableError(f"table: {path} holds {fields[0]} at {fields[1]} twice")
        values[key] = value
    return values


# study runs

def check_wire_load(folder, cwire, netlist):
    """The run's netlist copies, and the lane top it printed, carry the study's wire load only."""
    copies = sorted((folder / "netlists").glob("*.spice"))
    if not copies:
        raise TableError(f"table: {folder} holds no netlist copies")
    found = set()
    for copy in copies:
        found.update(WIRE.findall(copy.read_text()))
    if found != {cwire}:
        raise TableError(f"table: wire load in {folder / 'netlists'} is {sorted(found)}, not {cwire}")

    for log in folder.glob("spec/*/*/command.log"):
        for top in LANE_TOP.findall(log.read_text()):
            top = Path(top) if Path(top).is_absolute() else ROOT / top
            if top.resolve().parent != Path(netlist).resolve():
                raise TableError(f"table: {log} ran the lane top {top}, outside {netlist}")
            found = set(WIRE.findall(top.read_text()))
            if found != {cwire}:
                raise TableError(f"table: wire load in {top} is {sorted(found)}, not {cwire}")


def read_run(study, bench, corner, cwire):
    folder = study / "sim" / bench / corner
    record = study / "runs" / bench / f"{corner}.commit"
    status = study / "runs" / bench / f"{corner}.status"
    log = study / "runs" / bench / f"{corner}.log"
    for path in (record, status, log):
        if not path.is_file():
            raise TableError(f"table: no study run of {bench} at {corner} ({path} is missing)")
    check_wire_load(folder, cwire, study / "netlist")
    commit = record.read_text().split()[0]
    dwell_cycles = curve_dwell(record.read_text(), record)
    command_log = folder / "spec" / bench / corner / "command.log"
    seconds = CPU.findall(command_log.read_text()) if command_log.is_file() else []
    unmeasured = tuple(name for name, _ in NOT_MEASURED.findall(log.read_text()))
    return Run(bench, corner, commit, status.read_text().strip(), float(seconds[-1]) if seconds else None,
               not command_log.is_file(), unmeasured, dwell_cycles), read_values(folder / "spec" / "values.csv")


def curve_dwell(text, record):
    """Cycles a code of the interpolator curve in a run, from its record (three where it names none)."""
    lines = [line for line in text.splitlines() if line.startswith("AGARIN_PI_DWELL_CYCLES")]
    if not lines:
        return 3
    found = re.fullmatch(r"AGARIN_PI_DWELL_CYCLES=(\d+)", lines[-1].strip())
    if not found:
        raise TableError(f"table: {record}: unreadable curve dwell {lines[-1]!r}")
    return int(found.group(1))


# table

def number(value):
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def collect(rows, benches, base, study, notes, cwire):
    """Table lines (row, corner, base, study, limit, margin, note), the study's runs and the failed rows.

    A row that the study run did not measure is a failure only when signoff's log says so; a figure
    that is simply absent is an error.
    """
    skipped = notes.get("not_run", {})
    base_missing = notes.get("base_missing", {})
    runs, study_values, lines, failed = {}, {}, [], []
    for row in rows:
        for corner in row.corners:
            if row.bench in skipped:
                study_text, margin_text, note = "not rerun", "", skipped[row.bench]
            else:
                if row.bench not in benches:
                    raise TableError(f"table: row {row.name} reads bench {row.bench}, which is not configured "
                                     "and has no reason in [not_run]")
                key = (row.bench, corner)
                if key not in runs:
                    runs[key], study_values[key] = read_run(study, row.bench, corner, cwire)
                if (row.name, corner) in study_values[key]:
                    value = study_values[key][(row.name, corner)]
                    margin = row.margin(value)
                    study_text, margin_text = with_unit(value, row.unit), with_unit(margin, row.unit)
                    note = "missed" if margin < 0 else ""
                elif row.name in runs[key].not_measured:
                    study_text, margin_text, note = "not measured", "", "not measured"
                else:
                    raise TableError(f"table: the study run of {row.bench} at {corner} has no figure for "
                                     f"row {row.name}")
                if note:
                    failed.append((row, corner, note))
            if (row.name, corner) in base:
                base_text = with_unit(base[(row.name, corner)], row.unit)
            elif row.bench in base_missing or row.bench in skipped:
                base_text = "not measured"
                note = "; ".join(text for text in (note, base_missing.get(row.bench, "")) if text)
            else:
                raise TableError(f"table: the base run has no figure for row {row.name} at {corner}")
            if row.stretch:
                note = "; ".join(text for text in ("stretch", note) if text)
            lines.append((row.name, corner, base_text, study_text, f"{row.limit_text()} {row.unit}".strip(),
                          margin_text, note))
    return lines, list(runs.values()), failed


def covered(failures, row, corner):
    """Title of the first failure note whose covers list names the row, row/corner, bench/corner or bench."""
    names = {row.name, f"{row.name}/{corner}", f"{row.bench}/{corner}", row.bench}
    for title, note in failures.items():
        if names & set(note.get("covers", [])):
            return title
    return None


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            out.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return out + [""]


def cpu_text(run):
    if run.cpu_seconds is not None:
        return f"{run.cpu_seconds:.0f}"
    return "deck" if run.deck else "none printed"


TABLE_MARK = re.compile(r"\[table (\w+)\]")


def paragraphs(text):
    return [part.strip().replace("\n", " ") for part in text.strip().split("\n\n") if part.strip()]


def render(lines, runs, failed, notes, base_run, study_commit):
    failures = notes.get("failures", {})
    absent = [f"{row.name} at {corner}" for row, corner, _ in failed if covered(failures, row, corner) is None]
    if absent:
        raise TableError(f"table: failures at the doubled wire load with no note in [failures]: {', '.join(absent)}")
    used = {covered(failures, row, corner) for row, corner, _ in failed}
    stale = [key for key in failures if key not in used]
    if stale:
        raise TableError(f"table: notes in [failures] that cover no failure: {', '.join(stale)}")

    out = ["Wire-load study", "===============", "",
           "This page is generated by studies/wire_load/table.py (``make wireload-table``) from the runs of "
           "``make wireload``, which runs outside CI, and from the text in studies/wire_load/notes.toml. "
           "Edit those rather than this page.", ""]
    for part in paragraphs(notes["summary"]):
        out += [part, ""]

    out += ["Runs", "----", ""]
    out += [f"The 0.15 fF column is {base_run}. The 0.30 fF column is ``make wireload``, started at commit "
            f"{study_commit[:7]}, with every cell and the lane top netlisted into build/wireload/netlist and each "
            "bench run by ``signoff sim`` at each corner of its rows. The table below gives each study run's "
            "commit, the sign-off's exit code (1 when a row is missed or not measured), the cycles that the "
            "interpolator curve holds each code (three in the sign-off) and the CPU seconds that "
            "a command bench printed.", ""]
    run_lines = [(run.bench, run.corner, run.commit[:7], run.status, str(run.dwell_cycles), cpu_text(run))
                 for run in runs]
    out += list_table(("Bench", "Corner", "Commit", "Exit", "Curve dwell", "CPU (s)"), run_lines)
    for part in paragraphs(notes.get("runs", "")):
        out += [part, ""]

    out += ["Figures", "-------", ""]
    out += ["Margins are taken at 0.30 fF and are positive when the limit is met.", ""]
    out += list_table(("Row", "Corner", "0.15 fF", "0.30 fF", "Limit", "Margin at 0.30 fF", "Note"), lines,
                      widths=(14, 8, 10, 10, 12, 10, 36))

    out += ["Failures at 0.30 fF", "-------------------", ""]
    if not failed:
        out += ["Every rerun row meets its limit at 0.30 fF.", ""]
    for key in failures:
        items = [(row, corner, kind) for row, corner, kind in failed if covered(failures, row, corner) == key]
        out += [key, "~" * len(key), ""]
        listed = {}
        for row, corner, kind in items:
            listed.setdefault((row.name, kind), []).append(corner)
        out += ["; ".join(f"{name} {kind} at {', '.join(corners)}" for (name, kind), corners in listed.items())
                + ".", ""]
        for part in paragraphs(failures[key]["text"]):
            out += [part, ""]
    findings = notes.get("findings", {})
    if findings:
        out += ["Findings", "--------", ""]
    for title, entry in findings.items():
        out += [title, "~" * len(title), ""]
        out += finding_text(title, entry)
    return "\n".join(out).rstrip() + "\n"


def finding_text(title, entry):
    """Paragraphs of a finding, with each paragraph [table NAME] replaced by the entry's table of that name."""
    tables = entry.get("tables", {})
    out, used = [], set()
    for part in paragraphs(entry["text"]):
        match = TABLE_MARK.fullmatch(part)
        if match is None:
            out += [part, ""]
            continue
        name = match.group(1)
        table = tables.get(name)
        if table is None:
            raise TableError(f"table: finding {title!r} places table {name}, which it does not hold")
        header, rows = table.get("header"), table.get("rows")
        if not header or not rows or any(len(row) != len(header) for row in rows):
            raise TableError(f"table: table {name} of finding {title!r} needs a header and rows of its width")
        out += list_table(header, rows)
        used.add(name)
    unused = sorted(set(tables) - used)
    if unused:
        raise TableError(f"table: finding {title!r} holds tables it does not place: {', '.join(unused)}")
    return out


def study_commit(study):
    record = Path(study) / "run.txt"
    if not record.is_file():
        raise TableError(f"table: no {record}")
    return record.read_text().split()[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="table.py")
    parser.add_argument("config", type=Path)
    parser.add_argument("--base", type=Path, required=True, help="values.csv of the 0.15 fF run")
    parser.add_argument("--base-run", required=True, help="the run that made the 0.15 fF values, as the page names it")
    parser.add_argument("--study", type=Path, required=True, help="folder of make wireload")
    parser.add_argument("--notes", type=Path, default=HERE / "notes.toml")
    parser.add_argument("--cwire", default="0.30f")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(arguments)

    try:
        rows, _, benches = load_config(args.config)
        with args.notes.open("rb") as handle:
            notes = tomllib.load(handle)
        lines, runs, failed = collect(rows, benches, read_values(args.base), args.study, notes, args.cwire)
        text = render(lines, runs, failed, notes, args.base_run, study_commit(args.study))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(error, file=sys.stderr)
        return 1

    if args.out:
        args.out.write_text(text)
    else:
        sys.stdout.write(text)
    for row, corner, kind in failed:
        print(f"{kind} at {args.cwire}: {row.name} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
