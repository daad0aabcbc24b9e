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
if {$::env(AGARIN_CTS_REPAIR_SETUP)} {
    repair_timing_helper -setup
}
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

# The rows take each corner timed in a session of its own. With both corners loaded, wck's
# capture path through the gating register took fast-corner delays against slow-corner data
# (commit 95d5527), so the mixed session's slacks are printed only beside them. The parasitics
# are the flow's extraction (6_final.spef).
CORNER_ALONE_TCL = """source $::env(PLATFORM_TCL)
set corner $::env(AGARIN_CORNER)
define_corners $corner
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set lines [list "time_unit [sta::unit_scale time]" "corner $corner"]
lappend lines "setup [worst_slack -corner $corner -max]" "hold [worst_slack -corner $corner -min]"
foreach end [find_timing_paths -path_delay min -group_path_count 5 -endpoint_path_count 1] {
    lappend lines "hold_endpoint [sta::time_sta_ui [$end slack]] [get_full_name [$end pin]]"
}

# written in one piece, so a session that stops early leaves no report
set channel [open $::env(AGARIN_REPORT) w]
puts $channel [join $lines \\n]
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
            figures[f"{check}_slack_{corner}_mixed_ns"] = slack[corner, check] * unit / 1e-9
    return figures


def read_alone_slack(path, corner):
    """Worst setup and hold slack in ns and the five worst hold endpoints, from one corner's own session."""
    unit = None
    named = None
    slack = {}
    endpoints = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "time_unit" and len(words) == 2 and unit is None:
                unit = float(words[1])
                continue
            if words[0] == "corner" and len(words) == 2 and named is None:
                named = words[1]
                continue
            if len(words) == 2 and words[0] in CHECKS and words[0] not in slack and math.isfinite(float(words[1])):
                slack[words[0]] = float(words[1])
                continue
            if len(words) == 3 and words[0] == "hold_endpoint" and math.isfinite(float(words[1])):
                endpoints[words[2]] = min(float(words[1]), endpoints.get(words[2], math.inf))
                continue
        except ValueError:
            pass
        raise FlowError(f"{path}:{number}: unparsed line {line!r}")
    if unit is None or not unit > 0:
        raise FlowError(f"{path}: no time unit")
    if named != corner:
        raise FlowError(f"{path}: the {named} corner where the {corner} corner was expected")
    for check in CHECKS:
        if check not in slack:
            raise FlowError(f"{path}: no {check} slack")
    if not endpoints:
        raise FlowError(f"{path}: no hold endpoints")
    worst = sorted((value, pin) for pin, value in endpoints.items())[:5]
    # the list must hold the endpoint behind the worst hold slack
    if abs(worst[0][0] - slack["hold"]) > 1e-6 * max(1.0, abs(slack["hold"])):
        raise FlowError(f"{path}: worst hold endpoint {worst[0][0]} against worst hold slack {slack['hold']}")
    scale = unit / 1e-9
    figures = {f"{check}_slack_{corner}_ns": slack[check] * scale for check in CHECKS}
    return figures, [(value * scale, pin) for value, pin in worst]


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


def run_flow(run_dir, config=ROOT / "flow" / "config.mk", cores=None):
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
    cores = cores or subprocess.run(["nproc"], capture_output=True, text=True, check=True, env=environment).stdout.strip()
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}"]
    with open(run_dir / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow failed with status {status}, see {run_dir / 'flow.log'}")
    return work


def run_corner_alone(work, corner, report, config=ROOT / "flow" / "config.mk"):
    """One corner's slacks and worst hold endpoints on the routed design, from a session of its own."""
    script = work / "hooks" / "corner_alone.tcl"
    script.write_text(CORNER_ALONE_TCL)
    report.unlink(missing_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", "NUM_CORES=1", "run", f"RUN_SCRIPT={script}",
               f"RUN_LOG_NAME_STEM=6_{corner}_alone"]
    log_path = work.parent / f"{corner}_alone.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "AGARIN_CORNER": corner, "AGARIN_REPORT": str(report)}).returncode
    if status:
        raise FlowError(f"the {corner} corner's own session failed with status {status}, see {log_path}")
    return read_alone_slack(report, corner)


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
        hold_endpoints = {}
        for corner in CORNERS:
            alone, hold_endpoints[corner] = run_corner_alone(work, corner, reports / f"6_{corner}_alone.rpt")
            figures.update(alone)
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
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")
            print(f"{check}_slack_{corner}_mixed_ns = {figures[f'{check}_slack_{corner}_mixed_ns']:.4f}")
    for corner in CORNERS:
        print(f"worst hold endpoints with the {corner} corner alone, ns")
        for value, pin in hold_endpoints[corner]:
            print(f"  {value:8.4f}  {pin}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"cells = {extra['finish__design__instance__count__stdcell']}")
    print(f"core_area_um2 = {extra['finish__design__core__area']:.1f}")
    print(f"flow_wall_seconds = {wall:.0f}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
