import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# corner slack
def test_corner_slack_in_ns_with_sign():
    figures = flow.read_corner_slack(CASES / "corner_slack.rpt")
    assert figures["setup_slack_slow_mixed_ns"] == pytest.approx(0.0125)
    assert figures["hold_slack_slow_mixed_ns"] == pytest.approx(0.03125)
    assert figures["setup_slack_fast_mixed_ns"] == pytest.approx(0.140)
    assert figures["hold_slack_fast_mixed_ns"] == pytest.approx(-0.0075)


def test_corner_slack_follows_the_corner_not_the_order():
    figures = flow.read_corner_slack(CASES / "corner_slack_swapped.rpt")
    assert figures["setup_slack_fast_mixed_ns"] == pytest.approx(0.0125)
    assert figures["hold_slack_fast_mixed_ns"] == pytest.approx(0.03125)
    assert figures["setup_slack_slow_mixed_ns"] == pytest.approx(0.140)
    assert figures["hold_slack_slow_mixed_ns"] == pytest.approx(-0.0075)


def test_corner_slack_in_ns_units(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text().replace("time_unit 1e-12", "time_unit 1e-09")
    path = tmp_path / "corner_slack_ns.rpt"
    path.write_text(text)
    assert flow.read_corner_slack(path)["setup_slack_fast_mixed_ns"] == pytest.approx(140)


def test_corner_slack_unconstrained_fails(tmp_path):
    path = tmp_path / "corner_slack_inf.rpt"
    path.write_text((CASES / "corner_slack.rpt").read_text().replace("fast hold -7.5", "fast hold INF"))
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(path)


@pytest.mark.parametrize("name", ["corner_slack_missing.rpt", "corner_slack_garbled.rpt", "absent.rpt"])
def test_corner_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(CASES / name)


# each corner alone
SLOW_ALONE_WORST = [
    (-0.00725, "deser.word_rst_n_reg/RESETN"),
    (0.00075, "loop.code_reg_1_/D"),
    (0.0025, "rdata[3]"),
    (0.012, "dec.w_reg_0_/D"),
    (0.018, "regs.ctrl_reg_0_/D"),
]


@pytest.mark.parametrize("name", ["slow_alone.rpt", "slow_alone_reversed.rpt"])
def test_alone_slack_in_ns_and_worst_endpoints(name):
    figures, worst = flow.read_alone_slack(CASES / name, "slow")
    assert figures == pytest.approx({"setup_slack_slow_ns": -0.0125, "hold_slack_slow_ns": -0.00725})
    assert [pin for _, pin in worst] == [pin for _, pin in SLOW_ALONE_WORST]
    assert [value for value, _ in worst] == pytest.approx([value for value, _ in SLOW_ALONE_WORST])


def test_alone_slack_fast_corner():
    figures, worst = flow.read_alone_slack(CASES / "fast_alone.rpt", "fast")
    assert figures == pytest.approx({"setup_slack_fast_ns": 0.140, "hold_slack_fast_ns": 0.03125})
    assert worst == [(pytest.approx(0.03125), "loop.code_reg_1_/D"), (pytest.approx(0.033), "rdata[3]")]


def test_alone_slack_in_ns_units(tmp_path):
    path = tmp_path / "slow_alone_ns.rpt"
    path.write_text((CASES / "slow_alone.rpt").read_text().replace("time_unit 1e-12", "time_unit 1e-09"))
    figures, worst = flow.read_alone_slack(path, "slow")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-12.5)
    assert worst[0][0] == pytest.approx(-7.25)


@pytest.mark.parametrize("name, corner", [("slow_alone.rpt", "fast"), ("fast_alone.rpt", "slow")])
def test_alone_slack_other_corner_fails(name, corner):
    with pytest.raises(flow.FlowError):
        flow.read_alone_slack(CASES / name, corner)


@pytest.mark.parametrize("name", ["slow_alone_garbled.rpt", "slow_alone_inf.rpt", "slow_alone_no_hold.rpt",
                                  "slow_alone_no_endpoints.rpt", "slow_alone_endpoint_mismatch.rpt", "absent.rpt"])
def test_alone_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_alone_slack(CASES / name, "slow")


def test_alone_slack_twice_fails(tmp_path):
    path = tmp_path / "slow_alone_twice.rpt"
    path.write_text((CASES / "slow_alone.rpt").read_text() + "setup 3.0\n")
    with pytest.raises(flow.FlowError):
        flow.read_alone_slack(path, "slow")


# route violations
def test_route_violations_counted():
    assert flow.read_route_violations(CASES / "route_drc.rpt", CASES / "route_3.json") == 3


def test_route_violations_clean_report():
    assert flow.read_route_violations(CASES / "route_drc_clean.rpt", CASES / "route_0.json") == 0


@pytest.mark.parametrize("report, metrics", [
    ("route_drc_garbled.rpt", "route_3.json"),
    ("route_drc.rpt", "route_0.json"),
    ("route_drc_clean.rpt", "route_3.json"),
    ("absent.rpt", "route_0.json"),
    ("route_drc.rpt", "absent.json"),
])
def test_route_violations_fail(report, metrics):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(CASES / report, CASES / metrics)


# derate
def test_derate_from_written_sdc():
    assert flow.read_derate_pct(CASES / "final.sdc") == pytest.approx(5.0)


def test_derate_takes_the_smallest():
    assert flow.read_derate_pct(CASES / "final_net_early_3pct.sdc") == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["final_no_net_derate.sdc", "final_garbled.sdc", "absent.sdc"])
def test_derate_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_derate_pct(CASES / name)


# metrics and elapsed time
def test_metrics_read():
    metrics = flow.read_metrics(CASES / "6_report.json", ["finish__design__core__area"])
    assert metrics["finish__design__core__area"] == pytest.approx(2500.5)


@pytest.mark.parametrize("name", ["6_report_garbled.json", "absent.json"])
def test_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / name, ["finish__design__core__area"])


def test_metrics_missing_name_fails():
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / "6_report.json", ["finish__design__instance__count__stdcell", "no_such_metric"])


def test_elapsed_summed(tmp_path):
    (tmp_path / "1_synth.log").write_text("Elapsed time: 1:02.50[h:]min:sec. CPU time: user 60.1 sys 1.2 (99%).\n")
    (tmp_path / "5_2_route.log").write_text("Elapsed time: 1:00:10.00[h:]min:sec. CPU time: user 9000 sys 10 (250%).\n")
    assert flow.read_elapsed(tmp_path) == pytest.approx(62.5 + 3610)


def test_elapsed_fails_without_times(tmp_path):
    (tmp_path / "1_synth.log").write_text("no times here\n")
    with pytest.raises(flow.FlowError):
        flow.read_elapsed(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.read_elapsed(tmp_path / "absent")
