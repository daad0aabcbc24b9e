import numpy as np
import pytest

from agarin import eye, prbs

UI = 62.5e-12
BITS = prbs.prbs7()
TILED = np.tile(BITS, 3)


def edge(x, rise):
    return (1 - np.cos(np.pi * np.clip(x, 0, rise) / rise)) / 2


def unit_pulse(x, rise):
    """NRZ bit with raised-cosine edges lasting `rise` UI, x in UI from the bit start."""
    x = np.asarray(x, dtype=float)
    return np.where(x < 1, edge(x, rise), 1 - edge(x - 1, rise)) * (x >= 0) * (x < 1 + rise)


def nrz(bits, main, post, pre=0.0, rise=1.0, per_ui=256):
    x = np.arange(-1, 3, 1 / per_ui)
    cursors = main * unit_pulse(x, rise) + post * unit_pulse(x - 1, rise) + pre * unit_pulse(x + 1, rise)
    impulses = np.zeros(len(bits) * per_ui)
    impulses[::per_ui] = 2.0 * bits - 1
    volts = np.convolve(impulses, cursors)[per_ui:per_ui + len(impulses)]
    return np.arange(len(impulses)) / per_ui * UI, volts


@pytest.fixture(scope="module")
def isi_wave():
    # 200 mV main cursor and 100 mV post-cursor, edges a full UI long:
    # height 2 (A - a) = 200 mV, open from arccos(-a / A) / pi = 2/3 UI
    # after the bit start to 1.5 UI
    return nrz(TILED, 0.2, 0.1)


def test_known_height_width_and_centre(isi_wave):
    time, volts = isi_wave
    result = eye.measure(time, volts, UI, 0.6 * UI, skip=3, bits=TILED)
    assert result.height_mv == pytest.approx(200.0, abs=0.5)
    assert result.width_ui == pytest.approx(1.5 - 2 / 3, abs=0.003)
    assert result.centre_ui == pytest.approx((2 / 3 + 1.5) / 2 - 0.6, abs=0.003)
    assert result.centre_time == pytest.approx(0.6 * UI + result.centre_ui * UI)


def test_threshold_narrows_the_eye(isi_wave):
    time, volts = isi_wave
    result = eye.measure(time, volts, UI, 0.6 * UI, skip=3, bits=TILED, threshold=0.1)
    # open where 2 (A (2f - 1) - a) > 0.1 on the left and 2 (A - a)(1 - 2f) > 0.1 on the right
    expected = 4 / 3 - np.arccos(-0.75) / np.pi
    assert result.width_ui == pytest.approx(expected, abs=0.003)
    assert result.centre_ui == pytest.approx((4 / 3 + np.arccos(-0.75) / np.pi) / 2 - 0.6, abs=0.003)


def test_sign_decisions_match_known_bits(isi_wave):
    time, volts = isi_wave
    known = eye.measure(time, volts, UI, 0.6 * UI, skip=3, bits=TILED)
    signed = eye.measure(time, volts, UI, 0.6 * UI, skip=3)
    assert signed.height_mv == pytest.approx(known.height_mv)
    assert signed.width_ui == pytest.approx(known.width_ui)


def test_latency_selects_the_bits(isi_wave):
    time, volts = isi_wave
    shifted = eye.measure(time, volts, UI, -4.4 * UI, skip=8, bits=TILED, latency=5)
    assert shifted.height_mv == pytest.approx(200.0, abs=0.5)
    wrong = eye.measure(time, volts, UI, -4.4 * UI, skip=8, bits=TILED, latency=4)
    assert wrong.height_mv < -100
    assert wrong.width_ui == 0.0


def test_closed_eye_reports_negative_height():
    # pre- and post-cursors of 150 mV each beat the 200 mV main cursor
    time, volts = nrz(TILED, 0.2, 0.15, pre=0.15, rise=0.5)
    result = eye.measure(time, volts, UI, 0.6 * UI, skip=3, bits=TILED)
    assert result.height_mv == pytest.approx(-200.0, abs=0.5)
    assert result.width_ui == 0.0


def test_eye_at_the_window_edge_raises(isi_wave):
    time, volts = isi_wave
    with pytest.raises(eye.EyeError, match="edge"):
        eye.measure(time, volts, UI, 1.0 * UI, skip=3, bits=TILED)


def pulse_response(delay, main=0.2, post=0.1, baseline=-0.3, length=12):
    x = np.arange(length * 32) / 32
    return baseline + 2 * (main * unit_pulse(x - delay, 1.0) + post * unit_pulse(x - delay - 1, 1.0))


def test_superposition_eye_matches_nrz():
    result = eye.superposition_eye(pulse_response(3.3), BITS, UI, 0.0)
    assert result.height_mv == pytest.approx(200.0, abs=1.0)
    assert result.width_ui == pytest.approx(1.5 - 2 / 3, abs=0.005)
    assert result.centre_time / UI == pytest.approx(3.3 + (2 / 3 + 1.5) / 2, abs=0.005)


def test_superposition_uses_half_the_full_swing_pulse():
    small = eye.superposition_eye(pulse_response(2.0, main=0.1, post=0.02), BITS, UI, 0.0)
    assert small.height_mv == pytest.approx(160.0, abs=1.0)


def test_superposed_waveform_levels():
    wave = eye.superposed(pulse_response(2.0, post=0.0), BITS)
    assert wave.max() == pytest.approx(0.2, abs=1e-9)
    assert wave.min() == pytest.approx(-0.2, abs=1e-9)


def test_crossing_time_wraps():
    time, volts = nrz(TILED, 0.2, 0.05, rise=0.5)
    keep = time > 3 * UI
    # two equal clusters at 0.25 and 0.2902 UI after each bit start
    middle = (0.25 + 0.5 * np.arccos(-0.25) / np.pi) / 2
    for origin in (middle, middle + 0.5, middle - 0.01, middle + 0.01):
        found = eye.crossing_time(time[keep], volts[keep], UI, origin * UI)
        assert 0 <= found - origin * UI < UI
        phase = ((found / UI - middle) + 0.5) % 1.0 - 0.5
        assert abs(phase) < 0.002


def test_superposition_crossing():
    # clusters at 0.5 and 2/3 UI after the 3.3 UI delay
    found = eye.superposition_crossing(pulse_response(3.3), BITS, UI, 0.0)
    assert found / UI == pytest.approx((3.3 + 0.5 + 1 / 12) % 1.0, abs=0.003)


def test_agreement_is_a_magnitude_of_the_transistor_figure():
    transistor = eye.Eye(100.0, 0.50, 0.5, 0.5, 0.0, UI)
    high = eye.Eye(112.0, 0.45, 0.5, 0.5, 0.0, UI)
    low = eye.Eye(88.0, 0.55, 0.5, 0.5, 0.0, UI)
    assert eye.agreement(high, transistor) == pytest.approx((12.0, 10.0))
    assert eye.agreement(low, transistor) == pytest.approx((12.0, 10.0))
    assert eye.agreement(transistor, high) == pytest.approx((100 * 12 / 112, 100 * 0.05 / 0.45))


@pytest.mark.parametrize("transistor", [0.0, -20.0, float("nan")])
def test_agreement_against_a_closed_eye_raises(transistor):
    with pytest.raises(eye.EyeError):
        eye.error_pct(50.0, transistor)


def test_garbled_waveforms_raise(isi_wave):
    time, volts = isi_wave
    broken = volts.copy()
    broken[500] = np.nan
    backwards = time.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(eye.EyeError, match="non-finite"):
        eye.measure(time, broken, UI, 0.6 * UI, bits=TILED)
    with pytest.raises(eye.EyeError, match="increase"):
        eye.measure(backwards, volts, UI, 0.6 * UI, bits=TILED)
    with pytest.raises(eye.EyeError, match="length"):
        eye.measure(time[:-1], volts, UI, 0.6 * UI, bits=TILED)
    with pytest.raises(eye.EyeError, match="cover"):
        eye.measure(time, volts, UI, 0.6 * UI, skip=len(TILED), bits=TILED)
    with pytest.raises(eye.EyeError, match="0 and 1"):
        eye.measure(time, volts, UI, 0.6 * UI, bits=2 * TILED)
    with pytest.raises(eye.EyeError, match="ones and zeros"):
        eye.measure(time, volts, UI, 0.6 * UI, bits=np.ones_like(TILED))
    with pytest.raises(eye.EyeError):
        eye.measure(time, volts, -UI, 0.6 * UI, bits=TILED)


def test_garbled_pulse_raises():
    with pytest.raises(eye.EyeError):
        eye.superposition_eye(np.zeros(10), BITS, UI, 0.0)
    pulse = pulse_response(3.3)
    pulse[40] = np.inf
    with pytest.raises(eye.EyeError):
        eye.superposition_eye(pulse, BITS, UI, 0.0)
    with pytest.raises(eye.EyeError, match="never crosses"):
        eye.crossing_time(np.arange(5.0), np.ones(5), 1.0, 0.0)


@pytest.mark.parametrize("fraction", [0.2, 0.4, 0.6, 0.8])
def test_clean_superposition_eye_closing_within_a_sample(fraction):
    # sharp edges between samples: the eye is open for all but a sample of the UI
    x = np.arange(12 * 32) / 32
    delay = 3.0 + fraction / 32
    pulse = -0.3 + 2 * 0.2 * ((x >= delay) & (x < delay + 1))
    result = eye.superposition_eye(pulse, BITS, UI, 0.0)
    assert result.height_mv == pytest.approx(400.0, abs=0.5)
    assert result.width_ui == pytest.approx(1.0, abs=1 / 32 + 1e-9)
    assert result.centre_time / UI == pytest.approx(delay + 0.5, abs=1 / 32)


# one time origin for model and transistor eyes

LEFT_40 = np.arccos(-0.7) / np.pi
RIGHT_40 = 1 + np.arccos(0.4) / np.pi


def e(x):
    return (1 - np.cos(np.pi * x)) / 2


def delayed(time, volts, delay):
    return np.interp(time - delay, time, volts)


def test_height_at_a_given_time_folds_onto_the_eye(isi_wave):
    # left of the peak the worst '1' is A (2e - 1) - a, right of it (A - a)(1 - 2e)
    time, volts = isi_wave
    folded = eye.fold_bits(time, volts, UI, 0.6 * UI, TILED, skip=3)
    assert eye.height_at(folded, 0.8 * UI) == pytest.approx(2e3 * (0.2 * (2 * e(0.8) - 1) - 0.1), abs=1.0)
    assert eye.height_at(folded, 17.8 * UI) == pytest.approx(2e3 * (0.2 * (2 * e(0.8) - 1) - 0.1), abs=1.0)
    assert eye.height_at(folded, 41.25 * UI) == pytest.approx(2e3 * 0.1 * (1 - 2 * e(0.25)), abs=1.0)


def test_width_at_40_mv_and_its_centre(isi_wave):
    time, volts = isi_wave
    opening = eye.opening_at(eye.fold_bits(time, volts, UI, 0.6 * UI, TILED, skip=3), 0.04)
    assert opening.width_ui == pytest.approx(RIGHT_40 - LEFT_40, abs=0.003)
    assert opening.centre_time / UI == pytest.approx((LEFT_40 + RIGHT_40) / 2, abs=0.003)


def test_width_holds_each_side_to_its_own_level(isi_wave):
    # 20 mV of offset: the zeros must reach 60 mV below it, so the width is that of a 60 mV level
    time, volts = isi_wave
    opening = eye.opening_at(eye.fold_bits(time, volts + 0.02, UI, 0.6 * UI, TILED, skip=3), 0.04)
    assert opening.width_ui == pytest.approx((1 + np.arccos(0.6) / np.pi) - np.arccos(-0.8) / np.pi, abs=0.003)
    assert opening.width_ui == pytest.approx(0.5, abs=0.003)


def test_eye_closed_at_the_level_has_no_width_and_no_centre(isi_wave):
    time, volts = isi_wave
    small = eye.fold_bits(time, volts / 4, UI, 0.6 * UI, TILED, skip=3)
    opening = eye.opening_at(small, 0.04)
    assert opening.width_ui == 0.0 and np.isnan(opening.centre_time)
    wide = eye.opening_at(eye.fold_bits(time, volts, UI, 0.6 * UI, TILED, skip=3), 0.04)
    with pytest.raises(eye.EyeError, match="closed"):
        eye.centre_offset(wide, opening)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_known_offset_against_the_model_on_its_origin(shift):
    # the transistor wave is the model's bits through the same pulse, `shift` later
    model = eye.superposition_fold(pulse_response(3.3), BITS, UI, 0.0)
    time, volts = nrz(TILED, 0.2, 0.1)
    transistor = eye.fold_bits(time, delayed(time, volts, 3.3 * UI + shift), UI, model.origin, TILED, skip=3)
    model_opening, transistor_opening = eye.opening_at(model, 0.04), eye.opening_at(transistor, 0.04)
    assert eye.centre_offset(model_opening, transistor_opening) == pytest.approx(shift, abs=0.05e-12)
    assert eye.centre_offset(transistor_opening, model_opening) == pytest.approx(-shift, abs=0.05e-12)
    assert transistor_opening.width_ui == pytest.approx(model_opening.width_ui, abs=0.003)
    assert model_opening.width_ui == pytest.approx(RIGHT_40 - LEFT_40, abs=0.005)

    # a late eye is lower than the model's on the rising side, an early one higher
    centre = model_opening.centre_time
    assert eye.height_at(transistor, centre + shift) == pytest.approx(eye.height_at(model, centre), abs=0.5)
    rising = centre - 0.2 * UI
    assert np.sign(eye.height_at(transistor, rising) - eye.height_at(model, rising)) == -np.sign(shift)


def test_model_and_transistor_fold_alike():
    model = eye.superposition_fold(pulse_response(3.3), BITS, UI, 0.0)
    time, volts = nrz(TILED, 0.2, 0.1)
    transistor = eye.fold_bits(time, delayed(time, volts, 3.3 * UI), UI, model.origin, TILED, skip=3)
    for phase in (0.2, 0.5, 0.7):
        moment = model.origin + phase * UI
        assert eye.height_at(transistor, moment) == pytest.approx(eye.height_at(model, moment), abs=0.5)
    assert eye.eye_of_folded(model) == eye.superposition_eye(pulse_response(3.3), BITS, UI, 0.0)


def test_signed_error_in_both_orders():
    assert eye.signed_error_pct(112.0, 100.0) == pytest.approx(12.0)
    assert eye.signed_error_pct(100.0, 112.0) == pytest.approx(-100 * 12 / 112)
    assert eye.signed_error_pct(0.45, 0.50) == pytest.approx(-10.0)
    assert eye.error_pct(100.0, 112.0) == pytest.approx(100 * 12 / 112)
    assert eye.error_pct(112.0, 100.0) == pytest.approx(12.0)
    with pytest.raises(eye.EyeError):
        eye.signed_error_pct(50.0, 0.0)
    with pytest.raises(eye.EyeError):
        eye.signed_error_pct(float("nan"), 50.0)


def test_garbled_or_missing_input_to_the_common_origin_fails(isi_wave):
    time, volts = isi_wave
    broken = volts.copy()
    broken[700] = np.nan
    with pytest.raises(eye.EyeError, match="non-finite"):
        eye.fold_bits(time, broken, UI, 0.6 * UI, TILED, skip=3)
    with pytest.raises(eye.EyeError, match="0 and 1"):
        eye.fold_bits(time, volts, UI, 0.6 * UI, 2 * TILED, skip=3)
    with pytest.raises(eye.EyeError, match="cover"):
        eye.fold_bits(time, volts, UI, 0.0, TILED)
    with pytest.raises(eye.EyeError, match="known bit"):
        eye.fold_bits(time, volts, UI, 0.6 * UI, TILED[:3], skip=10)
    folded = eye.fold_bits(time, volts, UI, 0.6 * UI, TILED, skip=3)
    with pytest.raises(eye.EyeError, match="finite"):
        eye.height_at(folded, float("nan"))
    with pytest.raises(eye.EyeError):
        eye.opening_at(folded, -0.04)
    ones = folded._replace(ones=np.ones_like(folded.ones))
    with pytest.raises(eye.EyeError, match="ones and zeros"):
        eye.height_at(ones, 0.8 * UI)
    with pytest.raises(eye.EyeError, match="ones and zeros"):
        eye.opening_at(ones, 0.04)
    with pytest.raises(eye.EyeError):
        eye.superposition_fold(np.zeros(10), BITS, UI, 0.0)
