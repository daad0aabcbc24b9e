import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import bench_pi, clocks, cpu, spice  # noqa: E402
from agarin.spice import SpiceError  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+(\w+)\s", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
CORNER_FILES = {"corner.spice", "header.spice"}


class StudyError(RuntimeError):
    pass


@dataclass
class Bench:
    deck: str
    stop: float = None
    edits: list = field(default_factory=list)
    may_fail: tuple = ()


# tail Vds less Vdsat at the operating point, the lower of the two tails
TAIL_OP_LINES = [
    "let vds_op = (v(xctle.sp) + v(xctle.sn) - abs(v(xctle.sp) - v(xctle.sn)))/2",
    "let tail_op_headroom_mv = 1e3*(vds_op - vdsat)",
    "let tail_op_vds_mv = 1e3*vds_op",
    'echo "tail_op_vds_mv = $&tail_op_vds_mv"',
    'echo "tail_op_headroom_mv = $&tail_op_headroom_mv"',
]

# 1 Tohm from every node to ground, kept to compare with the plain deck. It served while the slicer
# stand-ins sat at zero Vds and stalled the plain deck at ff_high_rc_low_vdd.
SHUNT_LINES = [".option rshunt=1e12"]

BENCHES = {
    "bias": Bench("benches/frontend/bias_op.sp", stop=400e-9),
    "ctle_ac": Bench("benches/frontend/ctle_ac.sp"),
    "ctle_tran": Bench("benches/frontend/ctle_tran.sp", stop=8.2e-9,
                       edits=[("let vdsat = @n.xctle.n3[vdssat]", TAIL_OP_LINES)]),
    "ctle_tran_shunt": Bench("benches/frontend/ctle_tran.sp", stop=8.2e-9,
                             edits=[("vddbias vddb 0 {vdd}", SHUNT_LINES),
                                    ("let vdsat = @n.xctle.n3[vdssat]", TAIL_OP_LINES)]),
    "pi_op": Bench("benches/pi/pi_operating_point.sp", stop=1.5e-9),
    "div": Bench("benches/divdemux/div_tran.sp", stop=5e-9),
    "demux": Bench("benches/divdemux/demux_tran.sp", stop=12e-9),
    "setup_hold": Bench("benches/divdemux/setup_hold.sp", stop=750e-12, may_fail=("t_q",)),
}


def figures(text):
    """name = value lines of a log; a later value under the same name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no figure {', '.join(missing)}")
    values = [found[name] for name in names]
    if not np.all(np.isfinite(values)):
        raise StudyError(f"{where}: figure that is not finite among {', '.join(names)}")
    return values


def worst_magnitude(values):
    return float(np.max(np.abs(values)))


def corner_deck(text, header, cells, edits=(), stop=None):
    """The deck with its corner and cell includes replaced by signoff's, a few lines added, and the end marker."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise StudyError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            name = Path(match.group(1)).name
            if name in CORNER_FILES or (name.startswith("agarin_") and name.endswith(".spice")):
                continue
        body.append(line)

    for anchor, added in edits:
        places = [index for index, line in enumerate(body) if line.strip() == anchor]
        if len(places) != 1:
            raise StudyError(f"the deck has {len(places)} lines '{anchor}', one expected")
        body[places[0] + 1:places[0] + 1] = added

    # ngspice can stop a transient early with exit code 0, so the last time point is printed
    closing = []
    if stop is not None:
        closing += ["let study_end = time[length(time) - 1]", "let study_end_ps = 1e12*study_end",
                    'echo "study_end_ps = $&study_end_ps"']
    closing.append(f"echo {spice.DONE}")
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if ends:
        body[ends[-1]:ends[-1]] = closing
    else:
        finish = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        if not finish:
            raise StudyError("the deck has no .end line")
        body[finish[-1]:finish[-1]] = [".control", "run"] + closing + [".endc"]
    return "\n".join([lines[0], f".include {header}", f".include {cells}"] + body) + "\n"


def expected_line(line, may_fail):
    """A figure line (error_ctle_pct = 1.4), or a failed measure that the deck tests for itself."""
    if FIGURE.match(line):
        return True
    match = FAILED_MEASURE.match(line)
    return bool(match) and match.group(1).lower() in may_fail


def run_spice(deck, folder, name, may_fail=()):
    """agarin.spice.run, but with the lines of expected_line not taken for ngspice errors."""
    folder = Path(folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode:
        raise SpiceError(f"{folder / name}.log: ngspice exit code {done.returncode}")
    kept = [line for line in text.splitlines() if not expected_line(line, may_fail)]
    spice.check_log("\n".join(kept), f"{folder / name}.log")
    return text


def run_deck(name, folder, header, cells):
    bench = BENCHES[name]
    deck = corner_deck((ROOT / bench.deck).read_text(), header, cells, bench.edits, bench.stop)
    log = run_spice(deck, folder, name, bench.may_fail)
    found = figures(log)
    if bench.stop is not None:
        (end,) = need(found, ["study_end_ps"], name)
        if end < bench.stop * 1e12 * (1 - 1e-6):
            raise StudyError(f"{name}: the transient ended at {end:.1f} ps, before {bench.stop * 1e12:.1f} ps")
    return found


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# one command a bench

def bias(corner):
    found = run_deck("bias", corner.folder, corner.header, corner.netlist)
    names = ["ideal_ua", "ibias_ctle_ua", "ibias_pid_ua", "ibias_pie_ua", "error_ctle_pct", "error_pid_pct",
             "error_pie_pct", "sat_margin_ctle_mv", "sat_margin_pid_mv", "sat_margin_pie_mv", "vcm_ratio",
             "startup_end_ratio", "tran_reached_end"]
    values = dict(zip(names, need(found, names, "bias")))
    if values["tran_reached_end"] != 1:
        raise StudyError("bias: the start-up transient did not reach its end")
    return {
        "ideal_ua": values["ideal_ua"],
        "ibias_ctle_ua": values["ibias_ctle_ua"],
        "ibias_pid_ua": values["ibias_pid_ua"],
        "ibias_pie_ua": values["ibias_pie_ua"],
        "error_pct": worst_magnitude([values["error_ctle_pct"], values["error_pid_pct"], values["error_pie_pct"]]),
        "sat_margin_mv": min(values["sat_margin_ctle_mv"], values["sat_margin_pid_mv"], values["sat_margin_pie_mv"]),
        "vcm_ratio": values["vcm_ratio"],
        "startup_end_ratio": values["startup_end_ratio"],
    }


def ctle_ac(corner):
    found = run_deck("ctle_ac", corner.folder, corner.header, corner.netlist)
    names = ["out_cm_v", "ctle_supply_ma", "dc_gain_db", "peak_8g_db", "zero_ghz"]
    return dict(zip(names, need(found, names, "ctle_ac")))


def ctle_tran(corner, name="ctle_tran"):
    found = run_deck(name, corner.folder, corner.header, corner.netlist)
    names = ["tail_op_vds_mv", "tail_op_headroom_mv", "tail_vds_min_mv", "tail_vdsat_mv", "tail_headroom_mv",
             "out_cm_mean_v", "out_cm_min_v", "out_cm_max_v", "compression_db", "tran_reached_end"]
    values = dict(zip(names, need(found, names, name)))
    if values.pop("tran_reached_end") != 1:
        raise StudyError(f"{name}: the transient did not reach its end")
    return values


def ctle_tran_shunt(corner):
    return ctle_tran(corner, "ctle_tran_shunt")


# slicer resolve with its input common mode set by hand in place of the CTLE's; an edge that never
# resolves fails the run
SLICER_DECK = "benches/slicer/slicer_resolve.sp"
SLICER_CM_LINE = "alter vcm dc = cm_v"
SLICER_CM_VOLTS = tuple(sorted({round(0.38 + 0.02 * step, 3) for step in range(12)} | {0.45}))
SLICER_LIMIT_PS = 45.0
DESIGN_RANGE = (0.45, 0.52)


def slicer_deck_at(text, volts):
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.strip() == SLICER_CM_LINE]
    if len(places) != 1:
        raise StudyError(f"the slicer deck has {len(places)} lines '{SLICER_CM_LINE}', one expected")
    lines[places[0]] = f"alter vcm dc = {volts:.4f}"
    return "\n".join(lines) + "\n"


def passing_span(volts, resolve_ps, limit_ps, inside):
    """Lowest and highest common mode of the run of passing points that holds every point of inside."""
    volts = np.asarray(volts, dtype=float)
    passing = np.asarray(resolve_ps, dtype=float) <= limit_ps
    if np.any(np.diff(volts) <= 0):
        raise StudyError("common modes must rise")
    held = np.flatnonzero((volts >= inside[0] - 1e-9) & (volts <= inside[1] + 1e-9))
    if held.size == 0:
        raise StudyError("no common mode inside the design range")
    if not np.all(passing[held]):
        return float("nan"), float("nan")
    low, high = held[0], held[-1]
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < len(volts) - 1 and passing[high + 1]:
        high += 1
    return float(volts[low]), float(volts[high])


def slicer_cm(corner):
    text = (ROOT / SLICER_DECK).read_text()
    values, resolves = {}, []
    for volts in SLICER_CM_VOLTS:
        deck = corner_deck(slicer_deck_at(text, volts), corner.header, corner.netlist)
        name = f"slicer_cm{round(volts * 1000):d}"
        (resolve,) = need(figures(run_spice(deck, corner.folder, name)), ["resolve_ps"], name)
        resolves.append(resolve)
        values[f"resolve_cm{round(volts * 1000):d}_ps"] = resolve
    low, high = passing_span(SLICER_CM_VOLTS, resolves, SLICER_LIMIT_PS, DESIGN_RANGE)
    values["resolve_design_max_ps"] = max(value for volts, value in zip(SLICER_CM_VOLTS, resolves)
                                          if DESIGN_RANGE[0] - 1e-9 <= volts <= DESIGN_RANGE[1] + 1e-9)
    values["cm_low_v"] = low
    values["cm_high_v"] = high
    values["cm_low_at_grid_end"] = float(low == SLICER_CM_VOLTS[0])
    values["cm_high_at_grid_end"] = float(high == SLICER_CM_VOLTS[-1])
    return values


def pi_op(corner):
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / "clocks.spice").write_text("\n".join(clocks.clock_sources(1.5e-9)) + "\n")
    found = run_deck("pi_op", corner.folder, corner.header, corner.netlist)
    names = ["supply_code0_ua", "core_code0_ua", "buffer_code0_ua", "swing_code0_mv", "swing_code8_mv",
             "headroom_code0_mv", "headroom_code8_mv", "ckn_after_ckp_ps", "code8_after_code0_ps"]
    values = dict(zip(names, need(found, names, "pi_op")))
    values["headroom_mv"] = min(values["headroom_code0_mv"], values["headroom_code8_mv"])

    # the deck counts the ninth rise of each output, which can fall in different periods
    for name in ("ckn_after_ckp_ps", "code8_after_code0_ps"):
        values[name] = fold_period(values[name])
    return values


def fold_period(delay_ps, period_ps=1e12 * clocks.CLOCK_PERIOD):
    """A delay between two clocks of one period, taken into [0, period)."""
    return float(np.mod(delay_ps, period_ps))


def pi_curve(corner):
    data_load, _ = bench_pi.pi_loads(corner)
    curve = bench_pi.pi_curve(corner.header, [corner.netlist], corner.folder, data_load, outputs=("ckp", "ckn"))
    values = {}
    for output in ("ckp", "ckn"):
        inl, reversals, steps = bench_pi.curve_metrics(curve.arrivals[output])
        values[f"data_{output}_reversals"] = reversals
        values[f"data_{output}_inl_deg"] = inl
        values[f"data_{output}_step_min_ps"] = 1e12 * float(np.min(steps))
        values[f"data_{output}_step_max_ps"] = 1e12 * float(np.max(steps))
        values[f"data_{output}_duty_error_ps"] = 1e12 * worst_magnitude(curve.duty_error(output))
    values["supply_ma"] = 1e3 * curve.mean_supply_current
    return values


def div(corner):
    found = run_deck("div", corner.folder, corner.header, corner.netlist)
    names = ["order_ok", "td_ck4i", "td_ck4q", "td_ck2", "td_ck2b", "phase_q", "phase_ib", "phase_qb", "p_div_mw"]
    values = dict(zip(names, need(found, names, "div")))
    result = {"order_ok": values.pop("order_ok"), "p_div_mw": values.pop("p_div_mw")}
    result.update({f"{name}_ps": 1e12 * value for name, value in values.items()})
    return result


def demux(corner):
    found = run_deck("demux", corner.folder, corner.header, corner.netlist)
    names = ["words", "bits", "errors", "errors_one_bit_late", "ts_bench", "tq_launch", "q_to_capture", "p_dmx_mw"]
    values = dict(zip(names, need(found, names, "demux")))
    for name in ("ts_bench", "tq_launch", "q_to_capture"):
        values[f"{name}_ps"] = 1e12 * values.pop(name)
    return values


def setup_hold(corner):
    found = run_deck("setup_hold", corner.folder, corner.header, corner.netlist)
    names = ["setup", "hold", "clock_to_q_rise", "clock_to_q_fall"]
    values = dict(zip(names, need(found, names, "setup_hold")))
    result = {f"{name}_ps": 1e12 * value for name, value in values.items()}
    result["aperture_ps"] = result["setup_ps"] + result["hold_ps"]
    return result


COMMANDS = {"bias": bias, "ctle_ac": ctle_ac, "ctle_tran": ctle_tran, "ctle_tran_shunt": ctle_tran_shunt,
            "slicer_cm": slicer_cm, "pi_op": pi_op,
            "pi_curve": pi_curve, "div": div, "demux": demux, "setup_hold": setup_hold}


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                        Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise StudyError(f"{missing} is not set; run the study through signoff sim (make crossed)") from None
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise StudyError(f"no file {path}")
    return corner


def main():
    parser = argparse.ArgumentParser(description="one design bench at one corner of the crossed-corner study")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    args = parser.parse_args()
    try:
        corner = corner_from_environment()
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the path")
        values = COMMANDS[args.bench](corner)
    except (StudyError, SpiceError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        cpu.report()
        return 1
    print_figures(values)
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
