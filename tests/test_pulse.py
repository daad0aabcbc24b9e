from pathlib import Path

import numpy as np
import pytest

from agarin import eye, prbs, pulse
from agarin.measure import Corner

UI = pulse.UI
TAU = UI / 2
LEVEL = 0.2
EDGE = 2.5e-9


def rc_step(sign=1, edge=EDGE, level=LEVEL, tau=TAU):
    time = np.linspace(0, edge + 60 * UI, 40001)
    rise = 1 - np.exp(-np.clip(time - edge, 0, None) / tau)
    return time, sign * (-level + 2 * level * rise)


def test_rc_step_gives_its_known_peak():
    time, step = rc_step()
    shape = pulse.pulse_from_step(time, step, EDGE)

    # 2A (1 - e^-UI/tau) at one UI after the edge, zero before it
    assert shape.max() == pytest.approx(2 * LEVEL * (1 - np.exp(-UI / TAU)), rel=1e-3)
    assert np.argmax(shape) == pulse.STEPS
    assert shape[0] == pytest.approx(0, abs=1e-9)
    assert len(shape) == pulse.PULSE_UIS * pulse.STEPS


def test_falling_step_gives_a_negative_pulse():
    time, step = rc_step(sign=-1)
    shape = pulse.pulse_from_step(time, step, EDGE)
    assert shape.min() == pytest.approx(-2 * LEVEL * (1 - np.exp(-UI / TAU)), rel=1e-3)
    assert shape.max() == pytest.approx(0, abs=1e-9)


def test_superposed_long_run_reaches_the_step_levels():
    time, step = rc_step()
    shape = pulse.pulse_from_step(time, step, EDGE)
    bits = np.array([1] * 20 + [0] * 20)
    wave = eye.superposed(shape, bits)
    assert wave.max() == pytest.approx(LEVEL, rel=1e-3)
    assert wave.min() == pytest.approx(-LEVEL, rel=1e-3)


def test_step_must_cover_the_window():
    time, step = rc_step()
    with pytest.raises(pulse.PulseError):
        pulse.pulse_from_step(time, step, UI / 2)
    with pytest.raises(pulse.PulseError):
        pulse.pulse_from_step(time, step, time[-1] - 10 * UI)


def test_garbled_step_fails():
    time, step = rc_step()
    step[100] = np.nan
    with pytest.raises(pulse.PulseError):
        pulse.pulse_from_step(time, step, EDGE)
    with pytest.raises(pulse.PulseError):
        pulse.pulse_from_step(time[::-1], step, EDGE)
    with pytest.raises(pulse.PulseError):
        pulse.pulse_from_step(time, step[:-1], EDGE)


def test_step_bits_settle_low_then_hold_high():
    bits = pulse.step_bits(40, 48)
    assert list(bits[:40]) == [0] * 40
    assert list(bits[40:]) == [1] * 49


def test_deck_needs_its_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = Corner("tt", 0.7, tmp_path / "missing.spice", netlist, tmp_path)
    with pytest.raises(FileNotFoundError):
        pulse.pulse_deck(corner)


def test_deck_has_no_rshunt(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck, stop = pulse.pulse_deck(Corner("tt", 0.7, header, netlist, tmp_path))
    text = "\n".join(deck)
    assert not any("rshunt" in line for line in deck if line.startswith(".option"))
    assert "Xctle padp padn slp sln" in text
    assert stop == pytest.approx(pulse.T0 + (pulse.SETTLE_UIS + pulse.PULSE_UIS + 1) * UI)
    assert Path(pulse.CHANNEL).is_file()


def test_logged_value_needs_exactly_one_number():
    assert pulse.logged_value("x\ntail_vdsat_mv = 59.1\n", "tail_vdsat_mv") == pytest.approx(59.1)
    with pytest.raises(pulse.PulseError):
        pulse.logged_value("x\n", "tail_vdsat_mv")
    with pytest.raises(pulse.PulseError):
        pulse.logged_value("tail_vdsat_mv = 59.1\ntail_vdsat_mv = 60\n", "tail_vdsat_mv")
    with pytest.raises(pulse.PulseError):
        pulse.logged_value("tail_vdsat_mv = nan-ish\n", "tail_vdsat_mv")


def test_settled_swing_of_an_rc_step():
    time, step = rc_step()
    swing, drift = pulse.settled_swing(time, step, EDGE)
    assert swing == pytest.approx(2 * LEVEL, rel=1e-6)
    assert drift == pytest.approx(0, abs=1e-12)


def test_unsettled_or_falling_step_fails():
    time, step = rc_step()
    with pytest.raises(pulse.PulseError):
        pulse.settled_swing(time, step, EDGE + 2 * UI)
    with pytest.raises(pulse.PulseError):
        pulse.settled_swing(time, -step, EDGE)
    with pytest.raises(pulse.PulseError):
        pulse.settled_swing(time, step, time[-1] + UI)


# front-end agreement bench

def nrz_wave(bits, delay, level=LEVEL, rise=0.2 * UI, per_ui=64):
    signs = 2.0 * np.asarray(bits) - 1
    times, values = [0.0], [-level]
    for k, sign in enumerate(signs):
        start = delay + k * UI
        times += [start - rise / 2, start + rise / 2]
        values += [values[-1], level * sign]
    time = np.arange(0, delay + (len(bits) + 1) * UI, UI / per_ui)
    return time, np.interp(time, times, values)


def model_eye(origin):
    return eye.Eye(0.0, 0.0, 0.0, 0.0, origin, UI)


@pytest.fixture(scope="module")
def agreement():
    from benches.frontend import agreement
    return agreement


def test_transistor_eye_of_a_clean_wave(agreement):
    sent = np.tile(prbs.prbs7(), 2)
    time, wave = nrz_wave(sent, 0.5e-9)
    measured, folded = agreement.transistor_eye(time, wave, sent, model_eye(0.5e-9 + 0.3 * UI))
    assert measured.height_mv == pytest.approx(2e3 * LEVEL, rel=1e-3)
    assert measured.width_ui == pytest.approx(1.0, abs=0.02)
    assert folded == len(sent) - agreement.SKIP_UIS


def test_transistor_eye_closes_on_inverted_data(agreement):
    sent = np.tile(prbs.prbs7(), 2)
    time, wave = nrz_wave(sent, 0.5e-9)
    measured, _ = agreement.transistor_eye(time, -wave, sent, model_eye(0.5e-9))
    assert measured.height_mv < 0


def test_tail_minimum_either_side(agreement):
    time = np.linspace(0, 1e-9, 11)
    tails = np.column_stack([np.full(11, 0.20), np.full(11, 0.25)])
    tails[1, 0] = 0.05
    tails[7, 1] = 0.12
    assert agreement.tail_minimum(time, tails, 0.2e-9) == pytest.approx(0.12)
    assert agreement.tail_minimum(time, tails[:, ::-1], 0.2e-9) == pytest.approx(0.12)
    assert agreement.tail_minimum(time, tails, 0.0) == pytest.approx(0.05)
    with pytest.raises(eye.EyeError):
        agreement.tail_minimum(time, tails, 2e-9)
