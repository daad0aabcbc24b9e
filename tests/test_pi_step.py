import numpy as np
import pytest

from agarin import pi_step
from agarin.bench_pi import PERIOD
from agarin.spice import SpiceError

PS = 1e-12
CODES = pi_step.STEP_CODES


def settling(k, sign, first=0.8):
    """Crossing error (ps) k cycles after a step: it starts behind by `first` and halves every cycle."""
    return -sign * first * 0.5 ** (k - 1)


def events(slope_ps=pi_step.CODE_PS, first=0.8, late_ps=0.0):
    """Rising crossings of ckp over the step schedule, each code's phase slope_ps a code."""
    changes, ends, _ = pi_step.step_schedule()
    base = ends[0] - (pi_step.SETTLE_CYCLES + pi_step.DWELL_CYCLES) * PERIOD
    times = []
    for cycle in range(pi_step.SETTLE_CYCLES + pi_step.DWELL_CYCLES * len(CODES)):
        index = max(0, (cycle - pi_step.SETTLE_CYCLES) // pi_step.DWELL_CYCLES)
        phase = 40.0 + slope_ps * CODES[index] + late_ps
        if index > 0:
            sign = np.sign(CODES[index] - CODES[index - 1])
            phase += settling((cycle - pi_step.SETTLE_CYCLES) % pi_step.DWELL_CYCLES + 1, sign, first)
        times.append(base + (cycle - 0.3) * PERIOD + phase * PS)
    return np.array(times), changes, ends


def expected(first=0.8):
    rows = []
    for before, after in zip(CODES, CODES[1:]):
        sign = np.sign(after - before)
        errors = np.array([settling(k, sign, first) for k in range(1, pi_step.DWELL_CYCLES + 1)])
        rows.append(errors - errors[-2:].mean())
    return np.array(rows)


def waveform(rises, vdd=0.7, step=0.5 * PS):
    """A clock with 4 ps ramps that crosses half the supply exactly at each rise."""
    knots, levels = [0.0], [0.0]
    for rise in rises:
        knots += [rise - 2 * PS, rise + 2 * PS, rise + PERIOD / 2 - 2 * PS, rise + PERIOD / 2 + 2 * PS]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, rises[-1] + PERIOD, step)
    return time, np.interp(time, knots, levels)


def test_errors_after_each_step_up_and_down():
    times, changes, ends = events()
    errors = pi_step.step_errors(times, changes, ends)
    assert errors.shape == (len(CODES) - 1, pi_step.DWELL_CYCLES)
    assert np.allclose(errors, expected(), atol=1e-9)

    # steps up lag (negative error) and steps down lead
    assert errors[0, 0] < -0.7 and errors[-1, 0] > 0.7


def test_errors_from_waveforms_of_both_outputs():
    times, changes, ends = events()
    time, ckp = waveform(times)
    _, ckn = waveform(times + PERIOD / 2)
    waves = {"time": time, "v(ckp)": ckp, "v(ckn)": ckn, "v(vdd)": np.full_like(time, 0.7)}
    errors = pi_step.read_step(waves, changes, ends)
    assert errors.shape == (len(CODES) - 1, 2, pi_step.DWELL_CYCLES)
    assert np.allclose(errors[:, 0], expected(), atol=2e-3)
    assert np.allclose(errors[:, 1], expected(), atol=2e-3)

    result = pi_step.StepSettling(CODES, ("ckp", "ckn"), errors)
    assert result.worst_ps()[0] == pytest.approx(np.max(np.abs(expected()[:, 0])), abs=2e-3)
    assert len(result.values_ps()) == errors.size


def test_a_step_the_wrong_way_fails():
    times, changes, ends = events(slope_ps=-pi_step.CODE_PS)
    with pytest.raises(SpiceError, match="not one code"):
        pi_step.step_errors(times, changes, ends)


def test_a_step_of_two_codes_fails():
    times, changes, ends = events(slope_ps=2.5 * pi_step.CODE_PS)
    with pytest.raises(SpiceError, match="not one code"):
        pi_step.step_errors(times, changes, ends)


def test_a_missing_crossing_fails():
    times, changes, ends = events()
    with pytest.raises(SpiceError, match="crossings"):
        pi_step.step_errors(np.delete(times, 30), changes, ends)


def test_missing_vector_fails():
    times, changes, ends = events()
    time, ckp = waveform(times)
    with pytest.raises(SpiceError, match="v\\(ckn\\)"):
        pi_step.read_step({"time": time, "v(ckp)": ckp, "v(vdd)": np.full_like(time, 0.7)}, changes, ends)


def test_codes_must_step_by_one():
    times, changes, ends = events()
    with pytest.raises(ValueError):
        pi_step.step_errors(times, changes, ends, codes=(14, 16, 17, 16, 15, 14, 13))


def test_deck_steps_the_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(pi_step.bench_pi, "start_lines", lambda *args: [])
    deck = pi_step.step_deck(tmp_path / "header.spice", tmp_path / "cells.spice", "pi_step.data")
    assert deck.splitlines()[0] == "agarin_pi step, one code a word"
    assert "* codes 14 to 14, 7 steps" in deck
    assert "wrdata pi_step.data" in deck
