from pathlib import Path

import numpy as np
import pytest

from agarin import bench_pi, spice

PERIOD = 125e-12
CODE = PERIOD / 64
ROOT = Path(__file__).resolve().parent.parent


def ideal(offset=17e-12):
    return np.mod(offset + CODE * np.arange(64), PERIOD)


def test_ideal_curve_has_no_inl_and_no_reversal():
    inl, reversals, steps = bench_pi.curve_metrics(ideal())
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert reversals == 0
    assert np.allclose(steps, CODE)


def test_twice_the_slope_is_caught():
    inl, reversals, _ = bench_pi.curve_metrics(np.mod(2 * CODE * np.arange(64), PERIOD))
    assert inl == pytest.approx(5.625 * 31.5)
    assert reversals == 0


def test_swapped_direction_reverses_every_step():
    inl, reversals, _ = bench_pi.curve_metrics(np.mod(-CODE * np.arange(64), PERIOD))
    assert reversals == 64
    assert inl == pytest.approx(11.25 * 31.5)


def test_reversal_at_the_wrap_is_counted():
    arrivals = ideal()
    arrivals[0] -= 1.5 * CODE
    inl, reversals, steps = bench_pi.curve_metrics(arrivals)
    assert reversals == 1
    assert steps[63] == pytest.approx(-0.5 * CODE)
    assert inl == pytest.approx(1.5 * 5.625 * 63 / 64)


def test_equal_arrivals_count_as_a_reversal():
    arrivals = ideal()
    arrivals[30] = arrivals[29]
    assert bench_pi.curve_metrics(arrivals)[1] == 1


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0), (5.0, -3.0), (-3.0, 5.0)])
def test_worst_error_is_picked_in_either_order(first, second):
    arrivals = ideal()
    arrivals[10] += first / 360 * PERIOD
    arrivals[40] += second / 360 * PERIOD
    inl, reversals, _ = bench_pi.curve_metrics(arrivals)
    shift = (first + second) / 64
    assert inl == pytest.approx(max(abs(first - shift), abs(second - shift)))
    assert reversals == 0


def test_curve_position_in_the_period_does_not_matter():
    arrivals = ideal(0.0)
    arrivals[20] += 0.5 * CODE
    reference = bench_pi.curve_metrics(arrivals)[0]
    for shift in (30e-12, 100e-12, 124.9e-12):
        assert bench_pi.curve_metrics(np.mod(arrivals + shift, PERIOD))[0] == pytest.approx(reference)


@pytest.mark.parametrize("arrivals", [np.zeros(63), np.full(64, np.nan)])
def test_curve_of_wrong_shape_raises(arrivals):
    with pytest.raises(ValueError):
        bench_pi.curve_metrics(arrivals)


def sine_clock(delay, cycles=6, step=0.1e-12, vdd=0.7):
    time = np.arange(0, cycles * PERIOD, step)
    value = vdd / 2 * (1 + np.sin(2 * np.pi * (time - delay) / PERIOD))
    return time, value


def test_arrival_of_a_known_clock():
    time, value = sine_clock(40e-12)
    assert bench_pi.arrival(time, value, 0.35, 3 * PERIOD, 5 * PERIOD) == pytest.approx(40e-12, abs=0.01e-12)
    time, value = sine_clock(-3e-12)
    assert bench_pi.arrival(time, value, 0.35, 3 * PERIOD, 5 * PERIOD) == pytest.approx(122e-12, abs=0.01e-12)


def test_arrival_raises_on_a_missing_crossing():
    time, value = sine_clock(40e-12)
    value[(time > 3.2 * PERIOD) & (time < 4.2 * PERIOD)] = 0.0
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.arrival(time, value, 0.35, 3 * PERIOD, 5 * PERIOD)


def test_arrival_raises_when_the_edge_still_moves():
    time, value = sine_clock(40e-12)
    moved = 0.35 * (1 + np.sin(2 * np.pi * (time - 40e-12 - time / 100) / PERIOD))
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.arrival(time, moved, 0.35, 3 * PERIOD, 5 * PERIOD)


def test_arrival_window_must_be_whole_periods():
    time, value = sine_clock(40e-12)
    with pytest.raises(ValueError):
        bench_pi.arrival(time, value, 0.35, 3 * PERIOD, 4.5 * PERIOD)


def write_data(path, rows):
    path.write_text("time v(ckp) v(vdd) i(vdd)\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows))


def test_waveforms_are_read_by_name(tmp_path):
    data = tmp_path / "run.data"
    write_data(data, [(0, 0.1, 0.7, -1e-3), (1e-12, 0.2, 0.7, -1e-3), (2e-12, 0.3, 0.7, -1e-3)])
    waves = bench_pi.read_waveforms(data, 2e-12)
    assert np.allclose(waves["v(ckp)"], [0.1, 0.2, 0.3])


def test_missing_garbled_or_short_waveforms_raise(tmp_path):
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.read_waveforms(tmp_path / "none.data", 1e-12)

    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(ckp) v(vdd) i(vdd)\n0 0.1 0.7 -1e-3\n1e-12 0.2 nonsense -1e-3\n2e-12 0.3 0.7\n")
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.read_waveforms(garbled, 1e-12)

    short = tmp_path / "short.data"
    write_data(short, [(0, 0.1, 0.7, -1e-3), (1e-12, 0.2, 0.7, -1e-3), (2e-12, 0.3, 0.7, -1e-3)])
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.read_waveforms(short, 5e-12)


@pytest.mark.parametrize("log", ["Circuit: agarin_pi curve\nDoing analysis at TEMP = 25\n",
                                 "Error: no such vector ckp\n" + spice.DONE + "\n",
                                 "doAnalyses: TRAN:  Timestep too small\n" + spice.DONE + "\n",
                                 ""])
def test_log_without_a_clean_end_raises(log):
    with pytest.raises(bench_pi.SpiceError):
        spice.check_log(log, "pi_curve.log")


def test_deck_ends_with_the_runner_marker():
    changes, ends = bench_pi.schedule(2, 8, 3)
    deck = bench_pi.code_deck("corner.spice", ["agarin_pi.spice"], bench_pi.EDGE_LOAD, [0, 1], changes,
                              ends[-1] + 5e-12, "pi_curve.data", ("ckp", "ckn"))
    assert deck.splitlines()[0].startswith("agarin_pi curve")
    assert f"echo {spice.DONE}" in deck
    assert "wrdata pi_curve.data v(ckp) v(ckn) v(vdd) i(vdd)" in deck
    assert "Xpi ckip ckin ckqp ckqn w[15] " in deck and " w[0] si sq ibias ckp ckn vdd 0 agarin_pi" in deck


def test_code_sources_step_one_unit_and_the_sign_at_a_quadrant():
    changes = [1e-9]
    lines = "\n".join(bench_pi.code_sources([15, 16], changes)).replace("\n+", "")
    assert "Vcode_w0 code_w0 0 PWL(0 {vdd} 1000.000p {vdd} 1010.000p 0)" in lines
    assert "Vcode_si code_si 0 PWL(0 {vdd} 1000.000p {vdd} 1010.000p 0)" in lines
    assert "Vcode_sq code_sq 0 PWL(0 {vdd})" in lines
    assert "Vcode_w1 code_w1 0 PWL(0 0)" in lines
    assert "Rcode_w15 code_w15 w[15] 1000" in lines


def test_interpolator_moves_a_quarter_period_between_quadrants(tmp_path):
    """Short transistor run at the typical corner on the built netlist: codes 0 and 16 with the data clock loads.

    A jump of 16 codes needs a longer dwell than the one-code steps of a curve.
    """
    netlist = ROOT / "build" / "netlist" / "agarin_pi.spice"
    assert netlist.exists(), "make netlist first"
    header = tmp_path / "tt.spice"
    header.write_text(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
                      ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    curve = bench_pi.pi_curve(header, [netlist], tmp_path, bench_pi.DATA_LOAD, outputs=("ckp", "ckn"),
                              codes=[0, 16], settle_cycles=6, dwell_cycles=7)
    ckp, ckn = curve.arrivals["ckp"], curve.arrivals["ckn"]
    assert np.mod(ckp[1] - ckp[0], PERIOD) == pytest.approx(PERIOD / 4, abs=2e-12)
    assert np.mod(ckn - ckp, PERIOD) == pytest.approx([PERIOD / 2] * 2, abs=3e-12)
    assert 1.0e-3 < curve.mean_supply_current < 1.6e-3
    assert curve.inl_deg == {}
