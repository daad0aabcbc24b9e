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


# slicers clocking on the pulse deck

def deck_corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Corner("tt", 0.7, header, netlist, tmp_path)


def pulse_rise(line):
    """Middle of a PULSE's first ramp (s) and its period, from a source line."""
    words = line.split("PULSE(")[1].rstrip(")").split()
    assert words[:2] == ["0", "{vdd}"]
    start, ramp, period = (float(words[k].rstrip("p")) * 1e-12 for k in (2, 3, 6))
    return start + ramp / 2, period


def test_deck_text_holds_four_clocked_slicers(tmp_path):
    deck, _ = pulse.pulse_deck(deck_corner(tmp_path), data_rise=30e-12)
    text = "\n".join(deck)
    assert "Rclk" not in text and " clk " not in text
    nets = {"d0": "ckd", "d180": "ckdb", "e270": "cke", "e90": "ckeb"}
    rises = {}
    for slicer, net in nets.items():
        assert f"Xslicer_{slicer} slp sln {net} q_{slicer} qb_{slicer} vdd 0 agarin_slicer" in deck
        source = [line for line in deck if line.startswith(f"V{net} ")]
        assert len(source) == 1 and "PWL" not in source[0]
        rises[slicer], period = pulse_rise(source[0])
        assert period == pytest.approx(125e-12)
        assert f"R{net} {net}_source {net} 100" in deck
        assert any(line.startswith(f"C{net} {net} 0 ") for line in deck)
        assert f"Cwire_{net} {net} 0 {{0.15f*cscale}}" in deck

    # D180 a UI after D0, the edge slicers half a UI either side
    def after_d0(slicer):
        return (rises[slicer] - rises["d0"]) % 125e-12
    assert after_d0("d180") == pytest.approx(UI, abs=1e-16)
    assert after_d0("e90") == pytest.approx(UI / 2, abs=1e-16)
    assert after_d0("e270") == pytest.approx(125e-12 - UI / 2, abs=1e-16)
    assert rises["d0"] + pulse.clock_delay() == pytest.approx(30e-12, abs=1e-16)

    devices = [line for line in deck if line.startswith("N")]
    assert devices and all("adej=" in line and "psej=" in line for line in devices)
    assert any(line.startswith("wrdata step.txt") and "v(ckd)" in line for line in deck)


def test_held_deck_keeps_the_slicers_in_precharge(tmp_path):
    deck, _ = pulse.pulse_deck(deck_corner(tmp_path))
    assert "Rclk clk 0 100" in deck
    assert sum(line.startswith("Xslicer") and " clk " in line for line in deck) == 4
    assert not any("PULSE" in line for line in deck)


def test_clock_delay_of_the_rc_behind_a_ramp():
    # the source ramps 0 to 1 over 2 ps centred at 20 ps into an RC, integrated finely
    tau = pulse.CLOCK_RISE / np.log(9.0)
    step = 1e-15
    time = np.arange(0, 60e-12, step)
    source = np.clip((time - 20e-12) / pulse.CLOCK_RAMP + 0.5, 0, 1)
    pin = np.zeros_like(time)
    decay = np.exp(-step / tau)
    for k in range(1, len(time)):
        pin[k] = source[k] + (pin[k - 1] - source[k]) * decay
    crossing = time[np.argmax(pin >= 0.5)]
    assert crossing - 20e-12 == pytest.approx(pulse.clock_delay(), abs=0.01e-12)
    assert pulse.clock_delay(ramp=1e-18) == pytest.approx(tau * np.log(2), rel=1e-6)


def test_clock_capacitor_sets_the_edge():
    tau = pulse.CLOCK_RISE / np.log(9.0)
    assert (pulse.clock_capacitance() + pulse.CLOCK_LOAD) * pulse.CLOCK_OHMS == pytest.approx(tau)
    with pytest.raises(pulse.PulseError):
        pulse.clock_capacitance(rise=0.2e-12)
    with pytest.raises(pulse.PulseError):
        pulse.clocked_slicer_lines(float("nan"))


def kicked(time, step, edge=EDGE, every=UI / 2, size=0.012):
    """The step with a kick toward zero after each clock, every `every`, of the settled level's sign."""
    phase = np.mod(time - edge - 7e-12, every)
    kick = size * np.exp(-phase / 3e-12)
    return step - np.sign(step) * kick


def test_kickback_that_repeats_every_ui_is_settled():
    time, step = rc_step()
    wave = kicked(time, step)
    swing, drift = pulse.settled_swing(time, wave, EDGE, clocked=True)
    assert swing == pytest.approx(2 * LEVEL, rel=1e-4)
    assert drift == pytest.approx(0, abs=1e-6)
    assert np.ptp(wave[(time > EDGE - 4 * UI) & (time <= EDGE)]) > 0.01

    # s(t) - s(t - UI) drops it once the step has settled
    shape = pulse.pulse_from_step(time, wave, EDGE)
    assert np.abs(shape[-pulse.STEPS:]).max() < 1e-6
    assert np.abs(pulse.pulse_from_step(time, kicked(time, step, every=2 * UI), EDGE)[-pulse.STEPS:]).max() > 1e-3


def test_kickback_that_differs_between_d0_and_d180_is_not_settled():
    time, step = rc_step()
    odd = kicked(time, step, every=2 * UI, size=0.02)
    with pytest.raises(pulse.PulseError, match="moves"):
        pulse.settled_swing(time, odd, EDGE, clocked=True)
    assert pulse.strobed_drift(time, odd, EDGE) == pytest.approx(0.02, rel=0.05)


def test_held_step_takes_any_movement_before_the_edge():
    time, step = rc_step()
    with pytest.raises(pulse.PulseError, match="moves"):
        pulse.settled_swing(time, kicked(time, step), EDGE)
    swing, drift = pulse.settled_swing(time, step, EDGE)
    assert drift == pytest.approx(np.ptp(step[(time > EDGE - 4 * UI) & (time <= EDGE)]))


def test_drift_is_seen_at_every_phase():
    time = np.linspace(0, 5e-9, 50001)
    ramp = 1e6 * time
    assert pulse.strobed_drift(time, ramp, 3e-9) == pytest.approx(1e6 * 4 * UI, rel=1e-6)
    with pytest.raises(pulse.PulseError):
        pulse.strobed_drift(time, ramp, 3 * UI)
    with pytest.raises(pulse.PulseError):
        pulse.strobed_drift(time, ramp, 6e-9)


@pytest.mark.parametrize("offset", [0.3e-12, -0.3e-12])
def test_placement_error_known_answer(offset):
    target = 124.8e-12
    rises = target + offset + 125e-12 * np.arange(1, 9)
    assert pulse.placement_error(rises, target) == pytest.approx(offset, abs=1e-18)
    assert pulse.placement_error(rises, target - 125e-12) == pytest.approx(offset, abs=1e-18)
    with pytest.raises(pulse.PulseError):
        pulse.placement_error([], target)
    with pytest.raises(pulse.PulseError):
        pulse.placement_error(np.append(rises, rises[-1] + 60e-12), target)


def test_rise_10_90_known_answer():
    time = np.arange(0, 1e-9, 0.1e-12)
    phase = np.mod(time, 125e-12)
    clock = 0.7 * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - 62.5e-12) / 10e-12, 0, 1))
    assert pulse.rise_10_90(time, clock, 0.7, 0.1e-9) == pytest.approx(8e-12, abs=0.02e-12)
    with pytest.raises(pulse.PulseError):
        pulse.rise_10_90(time, np.zeros_like(time), 0.7, 0.1e-9)


def test_d0_place_is_the_held_eye_centre():
    time, step = rc_step()
    shape = pulse.pulse_from_step(time, step, EDGE)
    centre, is_open = pulse.eye_centre(shape)
    assert is_open
    assert centre == pytest.approx(eye.superposition_eye(shape, prbs.prbs7(), UI, pulse.T0).centre_time)
    assert UI / 2 < centre < 2 * UI


def test_d0_place_of_a_shut_eye_is_its_best_point():
    time, step = rc_step()
    shape = pulse.pulse_from_step(time, step, EDGE)
    shut = eye.superposition_eye(-shape, prbs.prbs7(), UI, pulse.T0)
    centre, is_open = pulse.eye_centre(-shape)
    assert not is_open
    assert centre == pytest.approx(shut.origin + shut.best_ui * UI)
    with pytest.raises(Exception):
        pulse.eye_centre(np.full_like(shape, np.nan))
