import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import cpu, pulse, spice, waveform  # noqa: E402
from agarin.measure import MeasureError, check_corner, corner_from_environment  # noqa: E402
from agarin.spice import SpiceError  # noqa: E402

HERE = Path(__file__).resolve().parent
RL_DECK = ROOT / "benches" / "rl" / "rl.sp"
CTLE_DECK = ROOT / "benches" / "frontend" / "ctle_ac.sp"
NETLISTS = ROOT / "build" / "rlstudy" / "netlist"
RESULTS = "rl_study.json"

TRIM_BITS = 4
CODES = 2 ** TRIM_BITS
REPLICA_SCALE = 4
TEST_CURRENT = 1e-3
LINE_OHM = 50.0
LSCALES = (0.9, 1.0, 1.1)
# the coil's sizing runs, 0.8 to 1.25 of 460 pH; 1.25 is Z0^2 C
SIZING = (0.8, 1.25)
WORKERS = 2

CALIBRATION = re.compile(r"^calibration (\d+) (\S+) (\S+)\s*$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Attempt:
    name: str
    term: str
    ctle: str
    # trimmed terminations: the calibration aims the trimmed network at this, less than 50 ohm by any coil
    target_ohm: float = None
    coil: bool = False
    sizing: tuple = ()
    # (old, new) text changes to the termination's netlist, each of which must apply
    term_edits: tuple = ()

    @property
    def trimmed(self):
        return self.target_ohm is not None

    def cells(self):
        return [cell for cell in (self.term, self.ctle) if cell not in COMMITTED] + (
            ["agarin_term_replica"] if self.trimmed else [])


COMMITTED = {"agarin_term", "agarin_ctle"}

ATTEMPTS = (
    Attempt("base", "agarin_term", "agarin_ctle"),
    Attempt("small", "agarin_term", "agarin_ctle_small"),
    Attempt("trim", "agarin_term_trim", "agarin_ctle", target_ohm=50.0),
    Attempt("trim_small", "agarin_term_trim", "agarin_ctle_small", target_ohm=50.0),
    Attempt("coil", "agarin_term_coil", "agarin_ctle", coil=True, sizing=SIZING),
    Attempt("trim_coil", "agarin_term_trim_coil", "agarin_ctle", target_ohm=48.0, coil=True),
    # the coil with twice the assumed resistance and capacitance, the line kept at 50 ohm
    Attempt("coil_lossy", "agarin_term_coil", "agarin_ctle", coil=True, term_edits=(
        ("coilp termp {2 *rscale}", "coilp termp {4 *rscale}"), ("coiln termn {2 *rscale}", "coiln termn {4 *rscale}"),
        ("termp vcm {48 *rscale}", "termp vcm {46 *rscale}"), ("termn vcm {48 *rscale}", "termn vcm {46 *rscale}"),
        ("{7.5f *cscale}", "{15f *cscale}"))),
)


# deck edits

def swap_instance(lines, prefix, attempt):
    """Point the one instance line whose name is prefix (xterm, xctle) at the attempt's cell."""
    places = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == prefix]
    if len(places) != 1:
        raise StudyError(f"the deck has {len(places)} instances {prefix}, one expected")
    words = lines[places[0]].split()
    if prefix == "xterm":
        if len(words) != 7 or words[-1] != "agarin_term":
            raise StudyError(f"unexpected termination line: {lines[places[0]]}")
        trim = [f"trimb{bit}" for bit in range(TRIM_BITS)] if attempt.trimmed else []
        words = words[:4] + trim + words[4:6] + [attempt.term]
    else:
        if words[-1] != "agarin_ctle":
            raise StudyError(f"unexpected ctle line: {lines[places[0]]}")
        words[-1] = attempt.ctle
    lines[places[0]] = " ".join(words)


def code_sources(code, vdd):
    """Trim bits as bench sources behind 1 kohm, active low: bit set, gate at 0."""
    lines = []
    for bit in range(TRIM_BITS):
        level = 0.0 if (code >> bit) & 1 else vdd
        lines += [f"vtrimb{bit} trimdrive{bit} 0 dc {level:g}", f"rtrimb{bit} trimdrive{bit} trimb{bit} 1k"]
    return lines


def study_deck(text, includes, attempt, code=None, vdd=None, lscale=1.0, keep_includes=False):
    """A committed deck with the attempt's cells in place. Its own corner and cell includes give way to
    the ones given, unless keep_includes (a deck that agarin already wrote for the corner)."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise StudyError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not keep_includes:
            name = Path(match.group(1)).name
            if name == "corner.spice" or (name.startswith("agarin_") and name.endswith(".spice")):
                continue
        body.append(line)
    swap_instance(body, "xterm", attempt)
    swap_instance(body, "xctle", attempt)

    # ctle_ac.sp prints no end marker of its own
    if not any(line.strip() == f"echo {spice.DONE}" for line in body):
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if not ends:
            raise StudyError("the deck has no .control block to close with the end marker")
        body.insert(ends[-1], f"echo {spice.DONE}")

    added = [f".include {path}" for path in includes]
    if attempt.coil:
        added.append(f".param lscale={lscale:g}")
    if attempt.trimmed:
        if code is None or vdd is None:
            raise StudyError(f"{attempt.name}: a trimmed termination needs its code and vdd")
        added += code_sources(code, vdd)
    return "\n".join([lines[0]] + added + body) + "\n"


# calibration

def calibration_deck(includes, attempt, vdd):
    """Replica against the off-chip resistor, and the line's own resistance, at every code."""
    lines = [f"agarin rl study, termination calibration, {attempt.name}"]
    lines += [f".include {path}" for path in includes]
    if attempt.coil:
        lines.append(".param lscale=1")
    lines += ["Vdd vdd 0 {vdd}",
              "xreplica sense trimb0 trimb1 trimb2 trimb3 vdd agarin_term_replica",
              f"* off-chip precision resistor, {REPLICA_SCALE} x {attempt.target_ohm:g} ohm, not scaled by the corner",
              f"rext sense 0 {REPLICA_SCALE * attempt.target_ohm:g}",
              f"xterm padp padn vcm trimb0 trimb1 trimb2 trimb3 vdd 0 {attempt.term}",
              f"itest padn padp dc {TEST_CURRENT:g}"]
    lines += code_sources(0, vdd)
    lines.append(".control")
    for code in range(CODES):
        for bit in range(TRIM_BITS):
            level = 0.0 if (code >> bit) & 1 else vdd
            lines.append(f"alter vtrimb{bit} dc = {level:g}")
        lines += ["op", "let sense_v = v(sense)",
                  f"let line_ohm = (v(padp) - v(padn))/{2 * TEST_CURRENT:g}",
                  f'echo "calibration {code} $&sense_v $&line_ohm"']
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_calibration(log):
    """Sense voltage and line resistance a code, from the calibration log."""
    rows = {}
    for match in CALIBRATION.finditer(log):
        code = int(match.group(1))
        if code in rows:
            raise StudyError(f"calibration: code {code} printed twice")
        try:
            rows[code] = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise StudyError(f"calibration: code {code} has no number: {match.group(0).strip()}") from None
    if sorted(rows) != list(range(CODES)):
        raise StudyError(f"calibration: codes {sorted(rows)} printed, 0 to {CODES - 1} expected")
    values = np.array([rows[code] for code in range(CODES)])
    if not np.all(np.isfinite(values)):
        raise StudyError("calibration: a value that is not finite")
    return values[:, 0], values[:, 1]


def search_code(sense_v, vdd):
    """The code that the on-chip search ends on: it counts up from 0 and stops at the first code whose
    comparator finds the replica at or below the off-chip resistor (sense at or above vdd / 2)."""
    sense_v = np.asarray(sense_v, dtype=float)
    if sense_v.ndim != 1 or len(sense_v) != CODES or not np.all(np.isfinite(sense_v)):
        raise StudyError(f"search: {CODES} finite sense voltages expected")
    if np.any(np.diff(sense_v) <= 0):
        raise StudyError("search: the replica is not monotonic in the code")
    above = np.flatnonzero(sense_v >= vdd / 2)
    if not len(above):
        raise StudyError(f"search: the replica stays above the resistor at code {CODES - 1}; trim range short")
    return int(above[0])


def nearest_code(line_ohm, target_ohm):
    line_ohm = np.asarray(line_ohm, dtype=float)
    if line_ohm.ndim != 1 or not len(line_ohm) or not np.all(np.isfinite(line_ohm)):
        raise StudyError("nearest code: no finite line resistances")
    return int(np.argmin(np.abs(line_ohm - target_ohm)))


# figures

def figure(log, name, where):
    try:
        return spice.figure(log, name)
    except SpiceError as error:
        raise StudyError(f"{where}: {error}") from None


def worst_return_loss(by_lscale):
    """The lowest min_db over the coil's spread; every run must have given one."""
    if not by_lscale:
        raise StudyError("no return-loss run")
    values = list(by_lscale.values())
    if not all(np.isfinite(values)):
        raise StudyError("a return loss that is not finite")
    return float(min(values))


def pulse_peak(time, differential, edge):
    """Peak of p(t) = s(t) - s(t - UI) (mV) and the settled swing of the step (mV)."""
    shape = pulse.pulse_from_step(time, differential, edge)
    swing, _ = pulse.settled_swing(time, differential, edge)
    return float(np.max(shape)) * 1e3, swing * 1e3


def edit_netlist(text, edits):
    for old, new in edits:
        if old not in text:
            raise StudyError(f"the netlist has no '{old}' to change")
        text = text.replace(old, new)
    return text


# runs

def includes_for(corner, attempt, folder):
    paths = [Path(corner.header), Path(corner.netlist)]
    paths += [NETLISTS / f"{cell}.spice" for cell in attempt.cells()]
    for path in paths:
        if not path.is_file():
            raise StudyError(f"no file {path}; make rl-study netlists the study's cells")
    if attempt.term_edits:
        edited = Path(folder) / f"{attempt.term}.spice"
        edited.write_text(edit_netlist((NETLISTS / f"{attempt.term}.spice").read_text(), attempt.term_edits))
        paths = [edited if path == NETLISTS / f"{attempt.term}.spice" else path for path in paths]
    return [path.resolve() for path in paths]


def check_netlists(attempts=ATTEMPTS):
    for cell in sorted({cell for attempt in attempts for cell in attempt.cells()}):
        schematic = HERE / "xschem" / f"{cell}.sch"
        netlist = NETLISTS / f"{cell}.spice"
        if not netlist.is_file():
            raise StudyError(f"no netlist {netlist}; make rl-study netlists the study's cells")
        if schematic.stat().st_mtime > netlist.stat().st_mtime:
            raise StudyError(f"{netlist} is older than {schematic}")


def run_attempt(corner, attempt):
    folder = Path(corner.folder) / attempt.name
    folder.mkdir(parents=True, exist_ok=True)
    includes = includes_for(corner, attempt, folder)
    vdd = float(corner.vdd)
    found = {}

    code = None
    if attempt.trimmed:
        log = spice.run(calibration_deck(includes, attempt, vdd), folder, "calibration")
        sense_v, line_ohm = read_calibration(log)
        code = search_code(sense_v, vdd)
        found["trim_code"] = code
        found["nearest_code"] = nearest_code(line_ohm, LINE_OHM)
        found["line_ohm"] = float(line_ohm[code])

    by_lscale = {}
    for lscale in sorted((set(LSCALES) | set(attempt.sizing)) if attempt.coil else {1.0}):
        name = f"rl_l{round(100 * lscale):03d}"
        log = spice.run(study_deck(RL_DECK.read_text(), includes, attempt, code, vdd, lscale), folder, name)
        by_lscale[lscale] = figure(log, "min_db", f"{attempt.name} {name}")
        if lscale == 1.0:
            found["rl_8g_db"] = figure(log, "rl_8g_db", f"{attempt.name} {name}")
            found["pad_cm_v"] = figure(log, "pad_cm_v", f"{attempt.name} {name}")
    found["min_db"] = worst_return_loss({lscale: by_lscale[lscale] for lscale in by_lscale if lscale not in attempt.sizing})
    if attempt.coil:
        for lscale, value in by_lscale.items():
            found[f"min_db_l{round(100 * lscale):03d}"] = value

    log = spice.run(study_deck(CTLE_DECK.read_text(), includes, attempt, code, vdd), folder, "ctle_ac")
    for name in ("dc_gain_db", "peak_8g_db", "zero_ghz", "ctle_power_mw", "out_cm_v"):
        found[name] = figure(log, name, f"{attempt.name} ctle_ac")
    # the deck takes the pad load beyond 200 fF as the ctle's, which holds only with the plain termination
    if attempt.term == "agarin_term":
        found["input_cap_8g_ff"] = figure(log, "input_cap_8g_ff", f"{attempt.name} ctle_ac")

    lines, stop = pulse.pulse_deck(corner)
    deck = study_deck("\n".join(lines), includes[2:], attempt, code, vdd, keep_includes=True)
    spice.run(deck, folder, "step")
    time, values = waveform.read_wrdata(folder / "step.txt", stop, vectors=len(pulse.OUTPUTS + pulse.TAILS))
    edge = pulse.T0 + pulse.SETTLE_UIS * pulse.UI
    found["pulse_peak_mv"], found["step_swing_mv"] = pulse_peak(time, values[:, 0] - values[:, 1], edge)
    settled = time > pulse.T0 + 4 * pulse.UI
    found["tail_vds_min_mv"] = float(values[settled][:, 2:].min()) * 1e3
    return found


def run_corner(corner, attempts=ATTEMPTS):
    check_corner(corner)
    check_netlists(attempts)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda attempt: run_attempt(corner, attempt), attempts))
    return {attempt.name: result for attempt, result in zip(attempts, results)}


SOURCES = ["xschem", "benches/rl", "benches/frontend", "agarin", "channel", "scripts", "studies/return_loss"]


def source_state():
    """The last commit that touched the cells, decks or the study, and what differed from it."""
    last = subprocess.run(["git", "log", "-1", "--format=%H", "--", *SOURCES], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True, text=True)
    if last.returncode or changed.returncode or not last.stdout.strip():
        raise StudyError("git cannot name the commit of the committed cells")
    return last.stdout.strip(), changed.stdout.splitlines()


def print_figures(results):
    for attempt, found in results.items():
        for name, value in found.items():
            print(f"{attempt}_{name} = {value:.6g}")


# table of the five corners

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def load_runs(folder):
    runs = {}
    for path in sorted(Path(folder).glob(f"*/**/{RESULTS}")):
        record = json.loads(path.read_text())
        if record.get("corner") in runs:
            raise StudyError(f"two runs of corner {record['corner']} under {folder}")
        runs[record["corner"]] = record
    missing = [corner for corner in CORNER_ORDER if corner not in runs]
    if missing:
        raise StudyError(f"no run of {', '.join(missing)} under {folder}")
    commits = {runs[corner]["commit"] for corner in CORNER_ORDER}
    if len(commits) != 1:
        raise StudyError(f"the corners ran against different commits: {sorted(commits)}")
    return runs


def table(runs, figure_name, attempts=ATTEMPTS, digits=2):
    rows = [["attempt", *CORNER_ORDER]]
    for attempt in attempts:
        row = [attempt.name]
        for corner in CORNER_ORDER:
            value = runs[corner]["results"][attempt.name].get(figure_name)
            row.append("" if value is None else f"{value:.{digits}f}")
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows[1:]]
    return "\n".join(text + [rule])


def print_tables(folder):
    runs = load_runs(folder)
    record = runs["tt"]
    print(f"commit {record['commit']}, changed: {', '.join(record['changed']) or 'none'}")
    for corner in CORNER_ORDER:
        print(f"{corner}: run {runs[corner]['date']}, {runs[corner].get('cpu_seconds', 'no')} CPU seconds")
    for name, digits in (("min_db", 2), ("rl_8g_db", 2), ("trim_code", 0), ("nearest_code", 0), ("line_ohm", 2),
                         ("min_db_l080", 2), ("min_db_l090", 2), ("min_db_l100", 2), ("min_db_l110", 2), ("min_db_l125", 2), ("pad_cm_v", 3), ("input_cap_8g_ff", 1), ("dc_gain_db", 2),
                         ("peak_8g_db", 2), ("zero_ghz", 2), ("ctle_power_mw", 3), ("out_cm_v", 3),
                         ("pulse_peak_mv", 1), ("step_swing_mv", 1), ("tail_vds_min_mv", 1)):
        print(f"\n{name}\n")
        print(table(runs, name, digits=digits))


def main(argv=None):
    parser = argparse.ArgumentParser(description="return-loss attempts at one corner, or the table of five")
    parser.add_argument("--table", type=Path, help="print the tables of the runs under this folder")
    args = parser.parse_args(argv)
    try:
        if args.table:
            print_tables(args.table)
            return 0
        corner = corner_from_environment()
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the path")
        commit, changed = source_state()
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        results = run_corner(corner)
    except (StudyError, MeasureError, SpiceError, pulse.PulseError, waveform.WaveformError, OSError,
            ValueError, subprocess.SubprocessError) as error:
        print(f"rl study: {error}", file=sys.stderr)
        cpu.report()
        return 1
    record = {"corner": corner.name, "commit": commit, "changed": changed, "date": date,
              "cpu_seconds": round(cpu.cpu_seconds(), 1), "results": results}
    (Path(corner.folder) / RESULTS).write_text(json.dumps(record, indent=1) + "\n")
    print_figures(results)
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
