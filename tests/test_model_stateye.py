import math

import numpy as np
import pytest
from scipy.special import ndtr

from model import stateye, synthetic
from model.assumptions import Assumptions
from model.histogram import PhaseHistogram

UI = 62.5
STEP = UI / 32
# rectangle() from step 64: h crosses half height at 124.02 ps and 186.52 ps
LEFT = 64 * STEP - STEP / 2
RIGHT = LEFT + UI


def quiet(**change):
    values = dict(tx_rj_ps_rms=0.0, clock_rj_ps_rms=0.0, slicer_noise_mv_rms=0.0,
                  slicer_offset_mv=0.0, sensitivity_band_mv=0.0)
    values.update(change)
    return Assumptions(**values)


def q(x):
    return ndtr(-x)


def test_single_cursor_eye_height_and_width():
    eye = stateye.StatEye(synthetic.rectangle(100.0), quiet())
    assert eye.centre_ps == pytest.approx((LEFT + RIGHT) / 2, abs=0.01)
    assert eye.width_ui(1e-12) == pytest.approx(1.0, abs=0.002)
    assert eye.height_mv(1e-12) == pytest.approx(200.0, abs=0.1)


def test_band_and_offset_close_the_single_cursor_eye():
    eye = stateye.StatEye(synthetic.rectangle(100.0), quiet(slicer_offset_mv=30.0, sensitivity_band_mv=20.0))
    assert eye.height_mv(1e-12) == pytest.approx(180.0, abs=0.1)

    # on each edge h(t) = 50 mV (1 + u) with u = 2 s(x) - 1 and s(x) = 3x^2 - 2x^3 over one step;
    # both bits pass where the worse neighbour leaves 40 mV, that is u > 0.4
    x = np.linspace(0, 1, 100001)
    inside = x[2 * (3 * x ** 2 - 2 * x ** 3) - 1 > 0.4][0]
    assert eye.width_ui(1e-12) == pytest.approx(1.0 - 2 * (inside - 0.5) / 32, abs=0.002)


def test_gaussian_rj_alone_gives_the_q_function():
    eye = stateye.StatEye(synthetic.rectangle(100.0), quiet(tx_rj_ps_rms=1.5, clock_rj_ps_rms=2.0))
    sigma = 2.5
    for sigmas in (3.0, 5.0):
        # beyond the crossing half of the decisions are wrong, the half with an opposite neighbour
        expected = 0.5 * q(sigmas)
        assert eye.ber(LEFT + sigmas * sigma) == pytest.approx(expected, rel=0.08)
        assert eye.ber(RIGHT - sigmas * sigma) == pytest.approx(expected, rel=0.08)


def test_gaussian_noise_and_offset_give_the_q_function():
    eye = stateye.StatEye(synthetic.rectangle(50.0, ctle_noise_mv_rms=6.0), quiet(slicer_noise_mv_rms=8.0))
    assert eye.sigma_mv == pytest.approx(10.0)
    assert eye.ber(eye.centre_ps) == pytest.approx(q(5.0), rel=0.02)

    shifted = stateye.StatEye(synthetic.rectangle(50.0, ctle_noise_mv_rms=6.0),
                              quiet(slicer_noise_mv_rms=8.0, slicer_offset_mv=30.0))
    assert shifted.ber(shifted.centre_ps) == pytest.approx(0.5 * (q(2.0) + q(8.0)), rel=0.02)
    assert shifted.ber(shifted.centre_ps, threshold_mv=-30.0) == pytest.approx(q(5.0), rel=0.02)


def test_isi_distribution_of_two_cursors():
    values, weights = stateye.isi_distribution([30.0, -10.0])
    assert np.allclose(values, [-40.0, -20.0, 20.0, 40.0])
    assert np.allclose(weights, 0.25)


def test_convolution_with_a_phase_error_histogram():
    eye = stateye.StatEye(synthetic.rectangle(100.0), quiet(tx_rj_ps_rms=1.5, clock_rj_ps_rms=2.0))
    errors = PhaseHistogram.of([-5.0, 5.0], bin_ps=0.05).errors()
    blurred = eye.convolved(errors)

    # each edge moves in by the error plus the sigmas at which 0.5 Q / 2 reaches 1e-4
    reach = 2.5 * 3.3527
    assert blurred.width_ui(1e-4) == pytest.approx((UI - 2 * (5.0 + reach)) / UI, abs=0.004)
    assert eye.width_ui(1e-4) == pytest.approx((UI - 2 * 2.5 * 3.5401) / UI, abs=0.004)


def test_bathtub_in_codes_through_the_pi_curve():
    blocks = synthetic.rectangle(100.0)
    eye = stateye.StatEye(blocks, quiet(tx_rj_ps_rms=1.5, clock_rj_ps_rms=2.0))
    offsets = np.arange(0, 33)
    log_ber = stateye.bathtub(eye.curve, blocks, 0, offsets, eye.centre_ps)
    expected = (UI - 2 * 2.5 * 3.5401) / (125 / 64)
    assert stateye.width_codes(offsets, log_ber, 1e-4) == pytest.approx(expected, abs=0.3)


def test_bathtub_of_a_skewed_d180_is_the_mean_of_both_decisions():
    blocks = synthetic.rectangle(100.0)
    blocks.data_fall_ps = (blocks.data_fall_ps + 10.0) % 125
    eye = stateye.StatEye(blocks, quiet(tx_rj_ps_rms=1.5, clock_rj_ps_rms=2.0))
    d0, d180 = stateye.code_phases_ps(blocks, 0, np.arange(33), eye.centre_ps)
    assert np.allclose(d180 - d0, 10.0)
    log_ber = stateye.bathtub(eye.curve, blocks, 0, np.arange(33), eye.centre_ps)
    assert np.allclose(10 ** log_ber, (eye.ber(d0) + eye.ber(d180)) / 2)


@pytest.mark.parametrize("mirror", [False, True])
def test_width_codes_interpolates_in_log_ber_from_either_side(mirror):
    offsets = np.arange(10)
    log_ber = np.array([-1.0, -2.0, -3.0, -6.0, -9.0, -8.0, -5.0, -3.5, -2.0, -1.0])
    if mirror:
        log_ber = log_ber[::-1]
    # edges at 1e-4: 2 + 1/3 on the first side and 6 + 1/1.5 on the second
    assert stateye.width_codes(offsets, log_ber, 1e-4) == pytest.approx(6 + 1 / 1.5 - 2 - 1 / 3)


def test_unresolved_bathtub_edge_fails():
    with pytest.raises(stateye.BathtubError, match="low side"):
        stateye.width_codes(np.arange(5), [-5.0, -6.0, -7.0, -3.0, -1.0], 1e-4)
    with pytest.raises(stateye.BathtubError, match="high side"):
        stateye.width_codes(np.arange(5), [-1.0, -6.0, -7.0, -8.0, -5.0], 1e-4)
    with pytest.raises(stateye.BathtubError):
        stateye.width_codes(np.arange(4), [-1.0, math.nan, -7.0, -1.0], 1e-4)


def test_ber_estimate_averages_over_the_phase_histogram():
    blocks = synthetic.rectangle(100.0)
    assumptions = quiet(tx_rj_ps_rms=1.5, clock_rj_ps_rms=2.0)
    eye = stateye.StatEye(blocks, assumptions)
    phases = [LEFT + 7.5, LEFT + 7.5, LEFT + 12.5, eye.centre_ps]
    expected = math.log10((2 * eye.ber(LEFT + 7.5) + eye.ber(LEFT + 12.5) + eye.ber(eye.centre_ps)) / 4)
    histogram = PhaseHistogram.of(phases, bin_ps=0.01)
    assert stateye.ber_estimate(blocks, assumptions, histogram, eye=eye) == pytest.approx(expected, abs=0.02)
    assert stateye.ber_estimate(blocks, assumptions, histogram) == pytest.approx(expected, abs=0.02)


def test_ber_estimate_needs_a_histogram():
    blocks = synthetic.rectangle(100.0)
    with pytest.raises(stateye.EyeError):
        stateye.ber_estimate(blocks, Assumptions(), None)
    with pytest.raises(ValueError):
        stateye.ber_estimate(blocks, Assumptions(), PhaseHistogram())


def test_closed_eye_has_no_width_or_height():
    eye = stateye.StatEye(synthetic.rectangle(5.0), Assumptions())
    assert eye.width_ui(1e-12) == 0.0
    assert eye.height_mv(1e-12) == 0.0


def test_bathtub_anchor_pins_one_offset():
    blocks = synthetic.rectangle(100.0)
    d0, _ = stateye.code_phases_ps(blocks, 5, np.arange(10, 20), 155.0, anchor=(14, 150.0))
    assert d0[4] == pytest.approx(150.0)
    assert np.diff(d0) == pytest.approx(np.full(9, 125 / 64))
    with pytest.raises(stateye.BathtubError):
        stateye.code_phases_ps(blocks, 5, np.arange(10, 20), 155.0, anchor=(30, 150.0))


def test_ber_estimate_stops_at_the_resolved_rate():
    blocks = synthetic.rectangle(100.0)
    histogram = PhaseHistogram.of([155.0])
    assert stateye.ber_estimate(blocks, Assumptions(), histogram) == pytest.approx(-30.0)


@pytest.mark.parametrize("mirror", [False, True])
def test_phase_curve_width_from_either_side(mirror):
    phases = np.arange(11) * 1.0
    log_ber = np.array([-0.3, -1.0, -4.0, -13.0, -20.0, -30.0, -25.0, -14.0, -11.0, -2.0, -0.3])
    if mirror:
        log_ber = log_ber[::-1]
    # 1e-12 is reached 1/9 of a step before phase 3 and 2/3 of a step after phase 7 (or mirrored)
    assert stateye.PhaseCurve(phases, log_ber).width_ui(1e-12) == pytest.approx((4 + 2 / 3 + 1 / 9) / UI)


def test_recorded_bathtub_needs_every_offset():
    eye = stateye.StatEye(synthetic.rectangle(100.0), quiet(tx_rj_ps_rms=1.5, clock_rj_ps_rms=2.0))
    histograms = {4: PhaseHistogram.of([LEFT + 7.5]), 5: PhaseHistogram.of([eye.centre_ps])}
    log_ber = stateye.recorded_bathtub(eye.curve, histograms, [4, 5])
    assert 10 ** log_ber[0] == pytest.approx(0.5 * q(3.0), rel=0.08)
    assert log_ber[1] < -30
    with pytest.raises(KeyError):
        stateye.recorded_bathtub(eye.curve, histograms, [4, 5, 6])
    histograms[6] = PhaseHistogram()
    with pytest.raises(ValueError):
        stateye.recorded_bathtub(eye.curve, histograms, [4, 5, 6])
