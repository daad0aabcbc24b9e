#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import cpu  # noqa: E402

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the tree's latency is known only after cts, so the SDC is read again before repair
POST_CTS_TCL = """set ::clock_tree_built 1
source $::env(AGARIN_SDC)
estimate_parasitics -placement
repair_timing_helper -hold
detailed_placement
check_placement -verbose
"""

# the flow's metrics hold the worst slack over both corners only
CORNER_REPORT_TCL = """report_design_area_metrics
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $channel "time_unit [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
    puts $channel "$corner setup [worst_slack -corner $corner -max]"
    puts $channel "$corner hold [worst_slack -corner $corner -min]"
}
close $channel
"""

PLOT_PY = """import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 800, 800)
"""


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def read_corner_slack(path):
    """Worst setup and hold slack of each corner in ns, from the report the final hook writes."""
    unit = None
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "time_unit" and len(words) == 2:
                unit = float(words[1])
                continue
            # an infinite slack means no path was timed, which is never a pass
            if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS and math.isfinite(float(words[2])):
                slack[words[0], words[1]] = float(words[2])
                continue
        except ValueError:
            pass
        raise FlowError(f"{path}:{number}: unparsed line {line!r}")
    if unit is None or not unit > 0:
        raise FlowError(f"{path}: no time unit")
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
            figures[f"{check}_slack_{corner}_ns"] = slack[corner, check] * unit / 1e-9
    return figures


def read_route_violations(report, metrics):
    """Violations in the detailed router's DRC report, which must agree with the router's own count."""
    count = 0
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{report}:{number}: unparsed line {line!r}")
    routed = read_metrics(metrics, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if routed != count:
        raise FlowError(f"{report} lists {count} violations, the router counted {routed}")
    return count


DERATE = re.compile(r"set_timing_derate\s+(.*?)\s+([-+0-9.eE]+)\s*$")


def read_derate_pct(path):
    """The smallest derate on cell and net delays in the written SDC, in percent."""
    factors = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        options = match.group(1).split()
        value = float(match.group(2))
        sides = [side for side in ("-early", "-late") if side in options]
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options]
        if len(sides) != 1:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        if "-cell_check" in options and not kinds:
            continue
        # write_sdc drops the kind when cells and nets are derated alike
        kinds = kinds or ["-cell_delay", "-net_delay"]
        for kind in kinds:
            key = (kind, sides[0])
            factors[key] = min(factors.get(key, value), value) if sides[0] == "-late" else max(factors.get(key, value), value)
    margins = []
    for kind in ("-cell_delay", "-net_delay"):
        if (kind, "-early") not in factors or (kind, "-late") not in factors:
            raise FlowError(f"{path}: no early and late derate on {kind[1:]}")
        margins += [factors[kind, "-late"] - 1, 1 - factors[kind, "-early"]]
    return 100 * min(margins)


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    missing = [name for name in names if name not in metrics]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {name: metrics[name] for name in names}


ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec")


def read_elapsed(log_dir):
    """Wall seconds of every step, summed from the flow's logs."""
    total = 0.0
    logs = sorted(Path(log_dir).glob("*.log"))
    if not logs:
        raise FlowError(f"no logs in {log_dir}")
    found = False
    for log in logs:
        for match in ELAPSED.finditer(log.read_text(errors="replace")):
            hours, minutes, seconds = match.groups()
            total += 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
            found = True
    if not found:
        raise FlowError(f"no elapsed time in the logs of {log_dir}")
    return total


def run_flow(run_dir):
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    (work / "hooks").mkdir(parents=True)
    (work / "hooks" / "post_cts.tcl").write_text(POST_CTS_TCL)
    (work / "hooks" / "corner_report.tcl").write_text(CORNER_REPORT_TCL)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    # nproc honours OMP_NUM_THREADS, which the sign-off sets to 1 for every bench, so the flow
    # would route on one thread; the cores this process may run on are what the flow gets
    environment = {key: value for key, value in os.environ.items() if key not in ("OMP_NUM_THREADS", "OMP_THREAD_LIMIT")}
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True, env=environment).stdout.strip()
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}"]
    with open(run_dir / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow failed with status {status}, see {run_dir / 'flow.log'}")
    return work


def plot(gds, png):
    python = os.environ.get("PYTHON_EXE", "python3")
    status = subprocess.run([python, "-c", PLOT_PY, str(gds), str(png)], env={**os.environ, "QT_QPA_PLATFORM": "offscreen"})
    if status.returncode or not png.is_file():
        raise FlowError(f"no plot of {gds}")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        work = run_flow(run_dir)
        tail = Path("asap7") / "agarin_logic" / "base"
        reports, results, logs = (work / kind / tail for kind in ("reports", "results", "logs"))
        figures = read_corner_slack(reports / "6_corner_slack.rpt")
        figures["route_violations"] = read_route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        figures["derate_pct"] = read_derate_pct(results / "6_final.sdc")
        extra = read_metrics(logs / "6_report.json", ["finish__design__instance__count__stdcell",
                                                      "finish__design__core__area"])
        wall = read_elapsed(logs)
        plot(results / "6_final.gds", run_dir / "routed_logic.png")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        cpu.report()
        return 1
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"cells = {extra['finish__design__instance__count__stdcell']}")
    print(f"core_area_um2 = {extra['finish__design__core__area']:.1f}")
    print(f"flow_wall_seconds = {wall:.0f}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
