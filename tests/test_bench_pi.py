import os
import re
from pathlib import Path

import numpy as np
import pytest

from agarin import bench_pi, spice

CARD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"

PERIOD = 125e-12
CODE = PERIOD / 64
ROOT = Path(__file__).resolve().parent.parent
# the decks work out their TSPC start from the cells
NETLISTS = [ROOT / "build" / "netlist" / f"agarin_{cell}.spice" for cell in ("pi", "slicer", "div", "bias", "ckbuf")]


def ideal(offset=17e-12):
    return np.mod(offset + CODE * np.arange(64), PERIOD)


# curve metrics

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


def test_a_late_code_then_a_step_back_in_two_quadrants():
    arrivals = ideal()
    for code in (16, 48):
        arrivals[code] += 1.5 * CODE
    inl, reversals, steps = bench_pi.curve_metrics(arrivals)
    assert reversals == 2
    assert steps[15] == pytest.approx(2.5 * CODE) and steps[16] == pytest.approx(-0.5 * CODE)
    assert inl == pytest.approx(1.5 * 5.625 * 62 / 64)


def test_a_step_of_a_few_femtoseconds_counts_by_its_sign():
    for nudge, expected in ((-1e-15, 1), (1e-15, 0)):
        arrivals = ideal()
        arrivals[40] = arrivals[39] + nudge
        assert bench_pi.curve_metrics(arrivals)[1] == expected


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


# arrivals from a stepped clock

def stepped_clock(rises, high_times, ends, latency=30e-12, edge=10e-12, step=0.1e-12, vdd=0.7):
    """Trapezoid clock whose rise and high time follow the code in force, a latency after each change."""
    time = np.arange(0, ends[-1] + 2e-12, step)
    index = np.searchsorted(np.asarray(ends) + latency, time, side="left").clip(max=len(rises) - 1)
    rise, high = np.asarray(rises)[index], np.asarray(high_times)[index]
    phase = np.mod(time - rise + edge / 2, PERIOD)
    fall_start = high
    value = np.where(phase < edge, phase / edge,
                     np.where(phase < fall_start, 1.0,
                              np.where(phase < fall_start + edge, 1 - (phase - fall_start) / edge, 0.0)))
    return time, vdd * value


def measure(time, value, ends, rising=True):
    return bench_pi.code_arrivals(bench_pi.crossings(time, value, 0.35, rising), ends)


@pytest.mark.parametrize("nudge", [-0.05e-12, 0.0, 0.05e-12])
def test_a_crossing_on_the_code_change_is_kept(nudge):
    # codes change at T/2 from the origin, so a rise at 62.5 ps lands on every change
    _, ends = bench_pi.schedule(4, settle_cycles=2)
    rises = [60e-12, PERIOD / 2 + nudge, PERIOD / 2 + nudge + CODE, 70e-12]
    time, value = stepped_clock(rises, [PERIOD / 2] * 4, ends)
    assert measure(time, value, ends) == pytest.approx(rises, abs=1e-15)


@pytest.mark.parametrize("nudge", [-0.05e-12, 0.0, 0.05e-12])
def test_a_step_back_and_a_flat_code_at_the_change_are_measured(nudge):
    _, ends = bench_pi.schedule(5, settle_cycles=2)
    rises = [60e-12, PERIOD / 2 + nudge, PERIOD / 2 + nudge - 3e-12, PERIOD / 2 + nudge - 3e-12, 70e-12]
    time, value = stepped_clock(rises, [PERIOD / 2] * 5, ends)
    assert measure(time, value, ends) == pytest.approx(rises, abs=1e-15)


def test_a_step_back_across_the_wrap_is_measured():
    _, ends = bench_pi.schedule(3, settle_cycles=2)
    rises = [PERIOD - 1e-12, 0.5e-12, PERIOD - 2.5e-12]
    time, value = stepped_clock(rises, [PERIOD / 2] * 3, ends)
    measured = measure(time, value, ends)
    assert measured == pytest.approx(rises, abs=1e-15)
    assert bench_pi.wrapped(np.diff(measured)) == pytest.approx([1.5e-12, -3e-12], abs=1e-15)


def test_curve_that_sweeps_the_whole_period():
    _, ends = bench_pi.schedule(64, settle_cycles=2)
    rises = ideal(60e-12)
    time, value = stepped_clock(rises, [PERIOD / 2] * 64, ends)
    assert measure(time, value, ends) == pytest.approx(rises, abs=1e-15)


def test_rise_and_fall_are_not_swapped():
    _, ends = bench_pi.schedule(2, settle_cycles=2)
    time, value = stepped_clock([20e-12, 22e-12], [50e-12, 70e-12], ends)
    rises, falls = measure(time, value, ends), measure(time, value, ends, rising=False)
    assert rises == pytest.approx([20e-12, 22e-12], abs=1e-15)
    assert falls == pytest.approx([70e-12, 92e-12], abs=1e-15)
    assert bench_pi.duty_error(rises, falls) == pytest.approx([-12.5e-12, 7.5e-12], abs=1e-15)


def test_duty_error_across_the_wrap():
    assert bench_pi.duty_error([100e-12], [40e-12]) == pytest.approx([2.5e-12])
    assert bench_pi.duty_error([40e-12], [100e-12]) == pytest.approx([-2.5e-12])


def test_an_edge_still_moving_is_not_settled():
    _, ends = bench_pi.schedule(3, settle_cycles=2)
    time, value = stepped_clock([20e-12, 22e-12, 24e-12], [PERIOD / 2] * 3, ends)
    moved = np.interp(time - time / PERIOD * 1.5e-12, time, value)
    with pytest.raises(spice.SpiceError, match="not settled"):
        measure(time, moved, ends)


@pytest.mark.parametrize("cycle, message", [(1, "one period apart"), (0, "no crossing in the period")])
def test_a_missing_cycle_raises(cycle, message):
    _, ends = bench_pi.schedule(3, settle_cycles=2)
    time, value = stepped_clock([20e-12, 22e-12, 24e-12], [PERIOD / 2] * 3, ends)
    last = ends[1] - np.mod(ends[1] - 22e-12, PERIOD)
    blank = time - (last - cycle * PERIOD)
    value[(blank > -6e-12) & (blank < PERIOD / 2 + 6e-12)] = 0.0
    with pytest.raises(spice.SpiceError, match=f"code 1: .*{message}"):
        measure(time, value, ends)


def test_a_stopped_clock_raises():
    _, ends = bench_pi.schedule(3, settle_cycles=2)
    time, value = stepped_clock([20e-12, 22e-12, 24e-12], [PERIOD / 2] * 3, ends)
    value[time > ends[1]] = 0.0
    with pytest.raises(spice.SpiceError, match="code 2: 0 crossings"):
        measure(time, value, ends)


def test_model_curves_are_the_clock_pin_rises_in_ps():
    falls = np.mod(ideal() + PERIOD / 2 + 1e-12, PERIOD)
    late = np.mod(falls + 1.5e-12, PERIOD)
    data = bench_pi.PiCurve(list(range(64)), {"ckp": ideal(), "ckn": late}, {"ckp": falls, "ckn": ideal()},
                            np.ones(64))
    edge = bench_pi.PiCurve(list(range(64)), {"ckp": ideal(40e-12), "ckn": np.mod(ideal(40e-12) + PERIOD / 2, PERIOD)},
                            {"ckp": np.mod(ideal(40e-12) - 1e-18, PERIOD), "ckn": ideal()}, np.ones(64))
    edge.arrivals["ckp"][0] = -1e-18
    curves = bench_pi.model_curves(data, edge)
    assert list(curves) == ["data_rise_ps", "data_fall_ps", "edge_rise_ps", "edge_fall_ps"]
    assert curves["data_rise_ps"] == pytest.approx(ideal() * 1e12)
    assert curves["data_fall_ps"] == pytest.approx(late * 1e12)
    assert curves["edge_fall_ps"][0] == pytest.approx(40 + 62.5)
    assert all(np.all((values >= 0) & (values < 125)) for values in curves.values())
    assert curves["edge_rise_ps"][1] == pytest.approx(40 + 125 / 64)

    partial = bench_pi.PiCurve([0, 16], {"ckp": ideal()[:2]}, {"ckp": ideal()[:2]}, np.ones(2))
    with pytest.raises(ValueError):
        bench_pi.model_curves(partial, edge)


# waveform file and deck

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

    ragged = tmp_path / "ragged.data"
    ragged.write_text("time v(ckp) v(vdd) i(vdd)\n0 0.1 0.7 -1e-3\n1e-12 0.2 0.7 -1e-3\n2e-12 0.3 0.7\n")
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.read_waveforms(ragged, 1e-12)

    backwards = tmp_path / "backwards.data"
    write_data(backwards, [(0, 0.1, 0.7, -1e-3), (2e-12, 0.2, 0.7, -1e-3), (1e-12, 0.3, 0.7, -1e-3)])
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.read_waveforms(backwards, 1e-12)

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
    _, edge_load = bench_pi.pi_loads(None)
    changes, ends = bench_pi.schedule(2)
    deck = bench_pi.code_deck("corner.spice", NETLISTS, edge_load, [0, 1], changes,
                              ends[-1] + 5e-12, "pi_curve.data")
    assert deck.splitlines()[0].startswith("agarin_pi curve")
    assert f"echo {spice.DONE}" in deck
    assert "wrdata pi_curve.data v(ckp) v(ckn) v(vdd) i(vdd) v(xpi.ti) v(xpi.tq) tail_vdsat" in deck
    assert "let tail_vdsat = @n.xpi.nbias[vdssat]" in deck
    assert "Xpi bufip bufin bufqp bufqn w[15] " in deck and " w[0] si sq ibias ckp ckn vdd 0 agarin_pi" in deck
    assert "Xbuffer ckip ckin ckqp ckqn bufip bufin bufqp bufqn ibias_buffer vddbuffer 0 agarin_ckbuf" in deck
    assert "Xbias ibias_ctle ibias ibias_other ibias_buffer vddbias 0 agarin_bias" in deck
    assert f".tran 1p {(ends[-1] + 5e-12) * 1e12:.3f}p 0 1p" in deck
    assert ".nodeset v(ckp)=0 v(ckn)={vdd}" in deck
    assert "Xe270 slp_e270 sln_e270 ckp q_e270" in deck and "Xe90 slp_e90 sln_e90 ckn q_e90" in deck


def test_the_other_interpolator_sits_on_the_buffer_at_code_8():
    _, edge_load = bench_pi.pi_loads(None)
    changes, ends = bench_pi.schedule(2)
    deck = bench_pi.code_deck("corner.spice", NETLISTS, edge_load, [0, 1], changes,
                              ends[-1] + 5e-12, "pi_curve.data")
    other = [line for line in deck.splitlines() if line.startswith("Xother ")]
    assert len(other) == 1
    words = other[0].split()
    assert words[1:5] == ["bufip", "bufin", "bufqp", "bufqn"]
    assert words[5:21] == ["other_zero"] * 8 + ["other_one"] * 8
    assert words[21:] == ["other_one", "other_one", "ibias_other", "other_ckp", "other_ckn", "vddload", "0",
                          "agarin_pi"]


def test_data_load_holds_both_slicers_and_the_divider():
    data_load, _ = bench_pi.pi_loads(None)
    assert "Xd0 slp_d0 sln_d0 ckp " in data_load and "Xd180 slp_d180 sln_d180 ckn " in data_load
    assert "Xdiv ckp ckn " in data_load and data_load.count("vddload") == 4


def test_code_sources_step_one_unit_and_the_sign_at_a_quadrant():
    lines = "\n".join(bench_pi.code_sources([15, 16], [1e-9])).replace("\n+", "")
    assert "Vcode_w0 code_w0 0 PWL(0 {vdd} 1000.000p {vdd} 1001.000p 0)" in lines
    assert "Vcode_si code_si 0 PWL(0 {vdd} 1000.000p {vdd} 1001.000p 0)" in lines
    assert "Vcode_sq code_sq 0 PWL(0 {vdd})" in lines
    assert "Vcode_w1 code_w1 0 PWL(0 0)" in lines
    assert "Rcode_w15 code_w15 w[15] 1000" in lines
    assert "Ccode_w15 w[15] 0 10f" in lines
    with pytest.raises(ValueError):
        bench_pi.code_sources([15, 16, 17], [1e-9])


@pytest.mark.slow
def test_interpolator_moves_a_quarter_period_between_quadrants(tmp_path):
    """Short transistor run at the typical corner on the built netlists: codes 0 and 16 with the data loads.

    A jump of 16 codes needs a longer dwell than the one-code steps of a curve.
    """
    netlists = [ROOT / "build" / "netlist" / f"agarin_{cell}.spice" for cell in ("pi", "slicer", "div", "bias", "ckbuf")]
    assert all(netlist.exists() for netlist in netlists), "make netlist first"
    header = tmp_path / "tt.spice"
    header.write_text(f".include {CARD}\n.temp 25\n"
                      ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    data_load, _ = bench_pi.pi_loads(None)
    curve = bench_pi.pi_curve(header, netlists, tmp_path, data_load, codes=[0, 16], settle_cycles=6,
                              dwell_cycles=7)
    ckp, ckn = curve.arrivals["ckp"], curve.arrivals["ckn"]
    assert np.mod(ckp[1] - ckp[0], PERIOD) == pytest.approx(PERIOD / 4, abs=2e-12)
    assert np.mod(ckn - ckp, PERIOD) == pytest.approx([PERIOD / 2] * 2, abs=3e-12)
    assert np.abs(curve.duty_error("ckp")) == pytest.approx([0, 0], abs=3e-12)
    assert 1.0e-3 < curve.mean_supply_current < 1.6e-3


def test_dwell_from_the_environment():
    assert bench_pi.dwell_from_environment({}) == bench_pi.DWELL_CYCLES == 3
    assert bench_pi.dwell_from_environment({bench_pi.DWELL_VARIABLE: "5"}) == 5


@pytest.mark.parametrize("text", ["", "five", "2.5", "2", "9"])
def test_garbled_or_out_of_range_dwell_fails(text):
    with pytest.raises(ValueError, match=bench_pi.DWELL_VARIABLE):
        bench_pi.dwell_from_environment({bench_pi.DWELL_VARIABLE: text})


def test_an_edge_just_after_the_change_belongs_to_the_old_code():
    # the ss_cold data curve once had its last old-code fall 0.08 ps after the change and the one
    # before it 125.01 ps before, which left the old code with no crossing in its last period
    ends = np.array([3.5, 6.5, 9.5]) * PERIOD
    events = [10e-12 + k * PERIOD for k in range(4)]
    events += [ends[1] - 250.0e-12, ends[1] - 125.01e-12, ends[1] + 0.08e-12]
    events += [900e-12, 1025e-12, 1150e-12]
    arrivals = bench_pi.code_arrivals(events, ends)
    assert arrivals == pytest.approx([10e-12, 62.535e-12, 25e-12], abs=1e-15)
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.code_arrivals(events, ends, guard=0.0)


@pytest.mark.parametrize("after", [4.9e-12, 5.1e-12])
def test_an_edge_about_the_guard_is_taken_either_way(after):
    # the old code's last edge lands just inside or just outside the guard after the change
    ends = np.array([3.5, 6.5, 9.5]) * PERIOD
    events = [10e-12 + k * PERIOD for k in range(4)]
    events += [ends[1] + after - 250e-12, ends[1] + after - 125e-12, ends[1] + after]
    events += [900e-12, 1025e-12, 1150e-12]
    arrivals = bench_pi.code_arrivals(events, ends)
    assert arrivals[1] == pytest.approx(np.mod(ends[1] + after, PERIOD), abs=1e-15)


# input tail headroom

def tail_case(lows):
    """Two tail nodes over two codes of two cycles each, with a dip of each given depth (V)."""
    changes, ends = bench_pi.schedule(2, settle_cycles=2)
    time = np.linspace(0, ends[-1] + 5e-12, 20001)
    first, second = np.full_like(time, 0.30), np.full_like(time, 0.32)
    vdsat = np.full_like(time, 0.10)
    for end, (node, low) in zip(ends, lows):
        dip = np.argmin(np.abs(time - (end - PERIOD)))
        (first if node == 0 else second)[dip] = low
    return time, [first, second], vdsat, ends


@pytest.mark.parametrize("lows", [((0, 0.16), (1, 0.19)), ((1, 0.16), (0, 0.19))])
def test_tail_headroom_takes_the_lower_tail_of_each_code(lows):
    time, tails, vdsat, ends = tail_case(lows)
    headroom = bench_pi.tail_headroom(time, tails, vdsat, ends)
    assert headroom == pytest.approx([0.06, 0.09])


def test_tail_headroom_takes_the_highest_vdsat():
    time, tails, vdsat, ends = tail_case(((0, 0.30), (1, 0.32)))
    vdsat[np.argmin(np.abs(time - (ends[0] - PERIOD)))] = 0.15
    headroom = bench_pi.tail_headroom(time, tails, vdsat, ends)
    assert headroom == pytest.approx([0.15, 0.20])


def test_tail_headroom_ignores_dips_outside_the_timed_cycles():
    time, tails, vdsat, ends = tail_case(((0, 0.30), (1, 0.32)))
    tails[0][np.argmin(np.abs(time - (ends[0] - 2.5 * PERIOD)))] = 0.0
    assert bench_pi.tail_headroom(time, tails, vdsat, ends) == pytest.approx([0.20, 0.20])


@pytest.mark.parametrize("garble", ["short", "nan", "empty"])
def test_garbled_tail_waveforms_fail(garble):
    time, tails, vdsat, ends = tail_case(((0, 0.2), (1, 0.2)))
    if garble == "short":
        tails[1] = tails[1][:-1]
    elif garble == "nan":
        vdsat[5] = np.nan
    else:
        tails = []
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.tail_headroom(time, tails, vdsat, ends)


def test_a_code_with_no_samples_fails():
    time, tails, vdsat, ends = tail_case(((0, 0.2), (1, 0.2)))
    with pytest.raises(bench_pi.SpiceError):
        bench_pi.tail_headroom(time[:100], [tail[:100] for tail in tails], vdsat[:100], ends)


def fake_curve_run(with_tails):
    def run(deck, folder, name):
        changes, ends = bench_pi.schedule(2)
        time = np.arange(0, ends[-1] + 6e-12, 0.25e-12)
        columns = {"time": time, "v(ckp)": 0.35 + 0.3 * np.sin(2 * np.pi * time / PERIOD),
                   "v(ckn)": 0.35 - 0.3 * np.sin(2 * np.pi * time / PERIOD), "v(vdd)": np.full_like(time, 0.7),
                   "i(vdd)": np.full_like(time, -1.2e-3)}
        if with_tails:
            columns.update({"v(xpi.ti)": np.full_like(time, 0.25), "v(xpi.tq)": np.full_like(time, 0.27),
                            "tail_vdsat": np.full_like(time, 0.10)})
        rows = np.column_stack(list(columns.values()))
        text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows)
        (folder / "pi_curve.data").write_text(text + "\n")
        return ""
    return run


def test_curve_carries_the_tail_headroom_of_each_code(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_pi.spice, "run", fake_curve_run(True))
    curve = bench_pi.pi_curve(tmp_path / "corner.spice", [], tmp_path, "", codes=[0, 1])
    assert curve.tail_headroom == pytest.approx([0.15, 0.15])
    assert curve.supply_current == pytest.approx([1.2e-3, 1.2e-3])


def test_curve_without_tail_vectors_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_pi.spice, "run", fake_curve_run(False))
    with pytest.raises(bench_pi.SpiceError, match="tail_vdsat"):
        bench_pi.pi_curve(tmp_path / "corner.spice", [], tmp_path, "", codes=[0, 1])


# both interpolators in one deck

def curves_deck():
    changes, ends = bench_pi.schedule(2)
    return bench_pi.curves_deck("corner.spice", NETLISTS, [0, 1], changes, ends[-1] + 5e-12,
                                "pi_curves.data")


def test_one_deck_steps_both_interpolators_at_their_own_loads():
    lines = curves_deck().splitlines()
    assert lines[0].startswith("agarin_pi curves")
    instances = {line.split()[0]: line.split() for line in lines if line.split()[-1:] == ["agarin_pi"]}
    assert sorted(instances) == ["Xpid", "Xpie"]
    for name, suffix, positive, negative in (("Xpid", "d", "ckd", "ckdb"), ("Xpie", "e", "cke", "ckeb")):
        words = instances[name]
        assert words[1:5] == ["bufip", "bufin", "bufqp", "bufqn"]
        assert words[5:23] == [f"w{suffix}[{k}]" for k in range(15, -1, -1)] + [f"si{suffix}", f"sq{suffix}"]
        assert words[23:28] == [f"ibias_pi{suffix}", positive, negative, f"vddpi{suffix}", "0"]
        assert f"Vddpi{suffix} vddpi{suffix} 0 {{vdd}}" in lines
        for net in words[5:23]:
            source = net.replace("[", "").replace("]", "")
            assert f"Rcode_{source} code_{source} {net} 1000" in lines
            assert sum(line.startswith(f"Vcode_{source} code_{source} 0 PWL(") for line in lines) == 1
    stepped = [line for line in lines if line.startswith(("Vcode_wd15 ", "Vcode_we15 "))]
    assert stepped[0].split()[3:] == stepped[1].split()[3:]
    assert "Xbias ibias_ctle ibias_pid ibias_pie ibias_buffer vddbias 0 agarin_bias" in lines
    assert not any(line.startswith("Xother") for line in lines)


def test_each_interpolator_drives_only_its_own_load():
    deck = curves_deck()
    clocks = {line.split()[0]: line.split()[3] for line in deck.splitlines() if line.endswith("agarin_slicer")}
    assert clocks == {"Xd0": "ckd", "Xd180": "ckdb", "Xe270": "cke", "Xe90": "ckeb"}
    assert "Xdiv ckd ckdb ck4i ck4ib ck4q ck4qb ck2 ck2b vddload vddload 0 agarin_div" in deck
    assert ("wrdata pi_curves.data v(ckd) v(ckdb) v(vddpid) i(vddpid) v(xpid.ti) v(xpid.tq) pid_tail_vdsat "
            "v(cke) v(ckeb) v(vddpie) i(vddpie) v(xpie.ti) v(xpie.tq) pie_tail_vdsat") in deck
    assert "let pie_tail_vdsat = @n.xpie.nbias[vdssat]" in deck
    assert ".nodeset v(ckd)=0 v(ckdb)={vdd} v(cke)=0 v(ckeb)={vdd}" in deck


def fake_curves_run(drop=None, garble=None):
    """Sine clocks with the data rise 10 ps after the origin and the edge rise 40 ps later, and unequal supplies."""
    def run(deck, folder, name):
        changes, ends = bench_pi.schedule(2)
        time = np.arange(0, ends[-1] + 6e-12, 0.25e-12)
        columns = {"time": time}
        for instance, positive, negative, delay, current, tail in (("pid", "ckd", "ckdb", 10e-12, 1.3e-3, 0.25),
                                                                   ("pie", "cke", "ckeb", 50e-12, 0.9e-3, 0.22)):
            wave = 0.3 * np.sin(2 * np.pi * (time - delay) / PERIOD)
            columns.update({f"v({positive})": 0.35 + wave, f"v({negative})": 0.35 - wave,
                            f"v(vdd{instance})": np.full_like(time, 0.7),
                            f"i(vdd{instance})": np.full_like(time, -current),
                            f"v(x{instance}.ti)": np.full_like(time, tail),
                            f"v(x{instance}.tq)": np.full_like(time, tail + 0.02),
                            f"{instance}_tail_vdsat": np.full_like(time, 0.10)})
        columns.pop(drop, None)
        rows = [" ".join(f"{value:.9g}" for value in row) for row in np.column_stack(list(columns.values()))]
        if garble is not None:
            index = list(columns).index(garble)
            words = rows[100].split()
            words[index] = "nonsense"
            rows[100] = " ".join(words)
        (folder / "pi_curves.data").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
        return ""
    return run


def test_both_curves_are_read_from_the_one_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_pi.spice, "run", fake_curves_run())
    curves = bench_pi.pi_curves(tmp_path / "corner.spice", NETLISTS, tmp_path, codes=[0, 1])
    assert list(curves) == ["data", "edge"]
    data, edge = curves["data"], curves["edge"]
    assert data.arrivals["ckp"] == pytest.approx([10e-12, 10e-12], abs=0.05e-12)
    assert edge.arrivals["ckp"] == pytest.approx([50e-12, 50e-12], abs=0.05e-12)
    assert edge.falls["ckn"] == pytest.approx([50e-12, 50e-12], abs=0.05e-12)
    assert edge.arrivals["ckn"] == pytest.approx([50e-12 + PERIOD / 2] * 2, abs=0.05e-12)
    assert data.supply_current == pytest.approx([1.3e-3, 1.3e-3])
    assert edge.supply_current == pytest.approx([0.9e-3, 0.9e-3])
    assert data.tail_headroom == pytest.approx([0.15, 0.15]) and edge.tail_headroom == pytest.approx([0.12, 0.12])
    assert data.worst_settle()[0] < 0.01e-12 and data.stored is None


@pytest.mark.parametrize("vector", ["v(ckd)", "v(ckeb)", "i(vddpid)", "v(vddpie)", "v(xpid.tq)", "pie_tail_vdsat"])
def test_a_missing_vector_of_either_curve_fails(tmp_path, monkeypatch, vector):
    monkeypatch.setattr(bench_pi.spice, "run", fake_curves_run(drop=vector))
    curve = "data" if "pid" in vector or vector.startswith("v(ckd") else "edge"
    with pytest.raises(bench_pi.SpiceError, match=rf"{curve} interpolator, no vector {re.escape(vector)}"):
        bench_pi.pi_curves(tmp_path / "corner.spice", NETLISTS, tmp_path, codes=[0, 1])


@pytest.mark.parametrize("vector", ["v(ckdb)", "v(cke)"])
def test_a_garbled_vector_of_either_curve_fails(tmp_path, monkeypatch, vector):
    monkeypatch.setattr(bench_pi.spice, "run", fake_curves_run(garble=vector))
    with pytest.raises(bench_pi.SpiceError, match="garbled"):
        bench_pi.pi_curves(tmp_path / "corner.spice", NETLISTS, tmp_path, codes=[0, 1])


def test_a_stopped_clock_of_either_curve_names_it(tmp_path, monkeypatch):
    run = fake_curves_run()

    def stopped(deck, folder, name):
        run(deck, folder, name)
        path = folder / "pi_curves.data"
        lines = path.read_text().splitlines()
        index = lines[0].split().index("v(cke)")
        held = [line.split() for line in lines[1:]]
        _, ends = bench_pi.schedule(2)
        for words in held:
            if float(words[0]) > ends[0] + 20e-12:
                words[index] = "0.05"
        path.write_text("\n".join([lines[0]] + [" ".join(words) for words in held]) + "\n")
        return ""

    monkeypatch.setattr(bench_pi.spice, "run", stopped)
    with pytest.raises(bench_pi.SpiceError, match="edge interpolator, ckp rise, code 1"):
        bench_pi.pi_curves(tmp_path / "corner.spice", NETLISTS, tmp_path, codes=[0, 1])


def test_spread_is_the_farthest_timed_crossing_from_the_mean():
    ends = np.array([3.5, 6.5]) * PERIOD
    events = [10e-12 + k * PERIOD for k in range(6)] + [10.3e-12 + 6 * PERIOD]
    arrivals, spreads = bench_pi.code_phases(events, ends)
    assert arrivals == pytest.approx([10e-12, 10.15e-12], abs=1e-16)
    assert spreads == pytest.approx([0.0, 0.15e-12], abs=1e-16)


# codes in parts

def piece(codes, offset, stored=None):
    codes = list(codes)
    arrivals = np.array([offset + code * 1e-12 for code in codes])
    return bench_pi.PiCurve(codes, {"ckp": arrivals, "ckn": arrivals + 62.5e-12},
                            {"ckp": arrivals + 62.5e-12, "ckn": arrivals}, np.full(len(codes), 1e-3 + offset),
                            stored=stored, tail_headroom=np.full(len(codes), 0.08 + offset * 1e9),
                            spreads={"ckp rise": np.full(len(codes), offset)})


def test_merged_curve_keeps_the_pieces_in_order():
    merged = bench_pi.merge_curves([piece(range(0, 3), 0.0), piece(range(3, 5), 5e-12)])
    assert merged.codes == [0, 1, 2, 3, 4]
    assert merged.arrivals["ckp"] == pytest.approx([0, 1e-12, 2e-12, 8e-12, 9e-12], abs=1e-18)
    assert merged.falls["ckn"] == pytest.approx(merged.arrivals["ckp"], abs=1e-18)
    assert merged.supply_current[3] == pytest.approx(1e-3 + 5e-12)
    assert merged.tail_headroom[0] == pytest.approx(0.08) and merged.tail_headroom[4] == pytest.approx(0.085)
    assert merged.spreads["ckp rise"][4] == pytest.approx(5e-12)
    assert merged.stored is None


def test_merged_curve_names_each_stored_piece(tmp_path):
    merged = bench_pi.merge_curves([piece(range(2), 0.0), piece(range(2, 4), 0.0, stored=tmp_path / "b.data")])
    assert merged.stored == [tmp_path / "b.data"]


def test_merge_fails_on_overlapping_or_unlike_pieces():
    with pytest.raises(ValueError):
        bench_pi.merge_curves([piece(range(3), 0.0), piece(range(2, 4), 0.0)])
    odd = piece(range(3, 5), 0.0)
    del odd.arrivals["ckn"]
    with pytest.raises(ValueError):
        bench_pi.merge_curves([piece(range(3), 0.0), odd])
    with pytest.raises(ValueError):
        bench_pi.merge_curves([])


def test_codes_split_into_consecutive_parts(monkeypatch, tmp_path):
    seen = []

    def fake(header, netlists, folder, codes=None, **options):
        seen.append((folder.name, list(codes)))
        return {name: piece(codes, 0.0) for name in bench_pi.LANE}

    monkeypatch.setattr(bench_pi, "pi_curves", fake)
    curves = bench_pi.pi_curves_in_parts(tmp_path / "corner.spice", [], tmp_path / "pi_curves")
    assert sorted(seen) == [("part1", list(range(32))), ("part2", list(range(32, 64)))]
    assert curves["data"].codes == list(range(64)) and curves["edge"].codes == list(range(64))
    with pytest.raises(ValueError):
        bench_pi.pi_curves_in_parts(tmp_path / "corner.spice", [], tmp_path / "pi_curves", parts=3, codes=[0, 1])


def test_a_failed_part_fails_the_curves(monkeypatch, tmp_path):
    def fake(header, netlists, folder, codes=None, **options):
        if folder.name == "part2":
            raise bench_pi.SpiceError("edge interpolator, code 40: not settled")
        return {name: piece(codes, 0.0) for name in bench_pi.LANE}

    monkeypatch.setattr(bench_pi, "pi_curves", fake)
    with pytest.raises(bench_pi.SpiceError, match="code 40"):
        bench_pi.pi_curves_in_parts(tmp_path / "corner.spice", [], tmp_path / "pi_curves")


def test_an_edge_still_moving_is_returned_when_the_bench_judges_it():
    _, ends = bench_pi.schedule(3, settle_cycles=2)
    time, value = stepped_clock([20e-12, 22e-12, 24e-12], [PERIOD / 2] * 3, ends)
    moved = np.interp(time - time / PERIOD * 1.5e-12, time, value)
    _, spreads = bench_pi.code_phases(bench_pi.crossings(time, moved, 0.35, True), ends, tolerance=None)
    assert np.max(spreads) > bench_pi.SETTLED
    _, still = bench_pi.code_phases(bench_pi.crossings(time, value, 0.35, True), ends, tolerance=None)
    assert np.max(still) < 0.05e-12
