import json

import numpy as np
import pytest

from agarin import bench_pi, measure, pi_bench

PERIOD = 125e-12
CODE = PERIOD / 64


def line(offset):
    return np.mod(offset + CODE * np.arange(64), PERIOD)


def curve(rise=20e-12, high=PERIOD / 2, complement=0.0, headroom=0.08, spread=0.1e-12):
    rises = line(rise)
    falls = np.mod(rises + high, PERIOD)
    spreads = {edge: np.full(64, spread) for edge in ("ckp rise", "ckp fall", "ckn rise", "ckn fall")}
    return bench_pi.PiCurve(list(range(64)), {"ckp": rises, "ckn": np.mod(falls + complement, PERIOD)},
                            {"ckp": falls, "ckn": rises.copy()}, np.full(64, 1.2e-3),
                            tail_headroom=np.full(64, headroom), spreads=spreads)


def bumped(arrivals, code, degrees):
    arrivals = arrivals.copy()
    arrivals[code] += degrees / 360 * PERIOD
    return arrivals


def test_ideal_curves_give_zero_errors():
    results = pi_bench.figures({"data": curve(), "edge": curve(40e-12)})
    assert results["data_inl_deg"] == pytest.approx(0, abs=1e-9)
    assert results["edge_reversals"] == 0
    assert results["ckd_duty_error_ps"] == pytest.approx(0, abs=1e-9)
    assert results["data_supply_ma"] == pytest.approx(1.2)


@pytest.mark.parametrize("data_bump, edge_bump", [(4.0, 9.0), (9.0, 4.0)])
def test_inl_is_the_worst_edge_of_each_interpolator(data_bump, edge_bump):
    data, edge = curve(), curve(40e-12)
    data.falls["ckn"] = bumped(data.falls["ckn"], 10, data_bump)
    data.arrivals["ckp"] = bumped(data.arrivals["ckp"], 50, 2.0)
    edge.arrivals["ckp"] = bumped(edge.arrivals["ckp"], 30, edge_bump)
    results = pi_bench.figures({"data": data, "edge": edge})
    assert results["data_inl_deg"] == pytest.approx(data_bump * 63 / 64)
    assert results["edge_inl_deg"] == pytest.approx(edge_bump * 63 / 64)
    assert results["data_ckp_rise_inl_deg"] == pytest.approx(2.0 * 63 / 64)


def test_reversals_are_counted_on_any_edge():
    data, edge = curve(), curve(40e-12)
    data.arrivals["ckn"] = bumped(data.arrivals["ckn"], 12, -1.5 * 5.625)
    results = pi_bench.figures({"data": data, "edge": edge})
    assert results["data_reversals"] == 1
    assert results["data_ckn_rise_reversals"] == 1
    assert results["edge_reversals"] == 0


@pytest.mark.parametrize("first, second", [(-3e-12, 2e-12), (3e-12, -2e-12), (2e-12, -3e-12)])
def test_duty_error_keeps_the_sign_of_the_worst_code(first, second):
    data = curve(high=PERIOD / 2 + 1e-12)
    data.falls["ckp"][5] = np.mod(data.arrivals["ckp"][5] + PERIOD / 2 + first, PERIOD)
    data.falls["ckp"][40] = np.mod(data.arrivals["ckp"][40] + PERIOD / 2 + second, PERIOD)
    results = pi_bench.figures({"data": data, "edge": curve(high=PERIOD / 2 - 0.5e-12)})
    assert results["ckd_duty_error_ps"] == pytest.approx(1e12 * (first if abs(first) > abs(second) else second))
    assert results["cke_duty_error_ps"] == pytest.approx(-0.5)
    assert results["ckd_duty_error_mean_ps"] == pytest.approx((62 + 1e12 * (first + second)) / 64)


def test_complement_skew_is_ckn_rise_after_ckp_fall():
    results = pi_bench.figures({"data": curve(complement=1.5e-12), "edge": curve(complement=-0.5e-12)})
    assert results["ckd_complement_skew_ps"] == pytest.approx(1.5)
    assert results["cke_complement_skew_ps"] == pytest.approx(-0.5)


def test_saved_curves_are_in_ps(tmp_path):
    corner = measure.Corner("tt", 0.7, tmp_path, tmp_path, tmp_path)
    pi_bench.save({"data": curve(), "edge": curve(40e-12)}, corner, tmp_path / "pi_curves.json")
    table = json.loads((tmp_path / "pi_curves.json").read_text())
    assert table["corner"] == "tt"
    assert list(table["edge"]) == ["ckp_rise_ps", "ckp_fall_ps", "ckn_rise_ps", "ckn_fall_ps"]
    assert table["edge"]["ckp_rise_ps"][0] == pytest.approx(40.0)


def test_bench_needs_the_signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER"):
        pi_bench.corner_from_environment()

    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no header file"):
        pi_bench.corner_from_environment()


def test_a_failed_curve_fails_the_bench(monkeypatch, tmp_path, capsys):
    header = tmp_path / "corner.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_CORNER", "nokit_corner"), ("SIGNOFF_VDD", 0.7), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", header), ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))

    def failing(*arguments, **options):
        raise bench_pi.SpiceError("edge interpolator, code 63: 1 crossings before 25000.0 ps, 2 needed")

    monkeypatch.setattr(bench_pi, "pi_curves_in_parts", failing)
    assert pi_bench.main() == 1
    captured = capsys.readouterr()
    assert "code 63" in captured.err
    assert "data_inl_deg" not in captured.out


def test_a_reversing_curve_is_printed_and_not_an_error(monkeypatch, tmp_path, capsys):
    header = tmp_path / "corner.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_CORNER", "nokit_corner"), ("SIGNOFF_VDD", 0.7), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", header), ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))

    # data rises step back at codes 17 and 49, and one edge-curve code sits on the one before it
    data, edge = curve(), curve(40e-12)
    for output in ("ckp", "ckn"):
        for code in (16, 48):
            data.arrivals[output] = bumped(data.arrivals[output], code, 1.5 * 5.625)
    edge.falls["ckp"][21] = edge.falls["ckp"][20]

    def measured(header, netlists, folder, store=None, earlier=(), tolerance=bench_pi.SETTLED):
        assert folder.name == "pi_curves" and tolerance is None
        return {"data": data, "edge": edge}

    monkeypatch.setattr(bench_pi, "pi_curves_in_parts", measured)
    for part, seconds in (("part1", 5.0), ("part2", 7.5)):
        monkeypatch.setitem(pi_bench.spice.RUN_CPU_SECONDS,
                            (str((tmp_path / "run" / "pi_curves" / part).resolve()), "pi_curves"), seconds)
    assert pi_bench.main() == 0
    printed = capsys.readouterr().out
    assert "curves_cpu_seconds = 12.5\n" in printed and "interpolators: transient" not in printed
    assert "data_reversals = 2\n" in printed and "edge_reversals = 1\n" in printed
    assert "data_ckp_fall_reversals = 0\n" in printed and "edge_ckp_fall_reversals = 1\n" in printed
    assert "data_ckn_rise_step_min_ps = -0.977\n" in printed
    assert "edge_ckp_fall_step_min_ps = 0.000\n" in printed
    assert (tmp_path / "run" / "pi_curves.json").is_file()


@pytest.mark.parametrize("data_low, edge_low", [(0.041, 0.073), (0.073, 0.041)])
def test_tail_headroom_is_the_lowest_code_of_each_curve(data_low, edge_low):
    data, edge = curve(), curve(40e-12)
    data.tail_headroom[9] = data_low
    edge.tail_headroom[50] = edge_low
    data.tail_headroom[20] = data_low + 0.02
    results = pi_bench.figures({"data": data, "edge": edge})
    assert results["data_tail_headroom_mv"] == pytest.approx(data_low * 1e3)
    assert results["edge_tail_headroom_mv"] == pytest.approx(edge_low * 1e3)
    assert (results["data_tail_headroom_code"], results["edge_tail_headroom_code"]) == (9, 50)


def test_a_stored_transient_costs_this_bench_nothing(monkeypatch, tmp_path):
    corner = measure.Corner("nokit_corner", 0.7, tmp_path / "corner.spice", tmp_path / "cells.spice", tmp_path / "run")
    data, edge = curve(), curve(40e-12)
    data.stored = edge.stored = [tmp_path / "curves" / "shared.data"]
    monkeypatch.setattr(bench_pi, "pi_curves_in_parts", lambda *arguments, **options: {"data": data, "edge": edge})
    curves, seconds = pi_bench.measure(corner)
    assert curves == {"data": data, "edge": edge}
    assert seconds == 0.0


@pytest.mark.parametrize("data_worst, edge_worst", [(0.42e-12, 0.25e-12), (0.25e-12, 0.42e-12)])
def test_worst_settle_is_the_largest_spread_of_each_curve(data_worst, edge_worst):
    data, edge = curve(), curve(40e-12)
    data.spreads["ckn rise"][33] = data_worst
    data.spreads["ckp fall"][1] = data_worst / 2
    edge.spreads["ckp rise"][1] = edge_worst
    results = pi_bench.figures({"data": data, "edge": edge})
    assert results["data_settle_worst_ps"] == pytest.approx(data_worst * 1e12)
    assert results["edge_settle_worst_ps"] == pytest.approx(edge_worst * 1e12)
    assert (results["data_settle_worst_code"], results["edge_settle_worst_code"]) == (33, 1)
    assert data.worst_settle()[1] == "ckn rise" and edge.worst_settle()[1] == "ckp rise"


@pytest.mark.parametrize("spreads", [None, {"ckp rise": np.zeros(63)}])
def test_missing_settling_spread_fails(spreads):
    data = curve()
    data.spreads = spreads
    with pytest.raises(bench_pi.SpiceError):
        pi_bench.figures({"data": data, "edge": curve(40e-12)})


@pytest.mark.parametrize("headroom", [None, np.full(63, 0.08), np.array([np.nan] + [0.08] * 63)])
def test_missing_tail_headroom_fails(headroom):
    data = curve()
    data.tail_headroom = headroom
    with pytest.raises(bench_pi.SpiceError):
        pi_bench.figures({"data": data, "edge": curve(40e-12)})
