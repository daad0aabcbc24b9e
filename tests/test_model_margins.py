import numpy as np
import pytest
from scipy.stats import norm

from model import margins, stateye, synthetic
from model.assumptions import Assumptions
from model.histogram import PhaseHistogram

# bin centre of a single phase at 0.0 with 0.05 ps bins
AT = 0.025


def v_curve(left=-10.0, right=20.0, mirror=False):
    """log10 BER falling linearly to -20 at 0 and crossing -12 exactly at left and right."""
    phases = np.array([-60.0, 1.5 * left, left, 0.0, right, 1.5 * right, 60.0])
    log_ber = np.array([-0.3, -7.0, -12.0, -20.0, -12.0, -7.0, -0.3])
    if mirror:
        phases, log_ber = -phases[::-1], log_ber[::-1]
    return stateye.PhaseCurve(phases, log_ber)


def quiet(**change):
    values = dict(tx_rj_ps_rms=0.0, clock_rj_ps_rms=0.0, slicer_noise_mv_rms=0.0,
                  slicer_offset_mv=0.0, sensitivity_band_mv=0.0)
    values.update(change)
    return Assumptions(**values)


@pytest.mark.parametrize("mirror", [False, True])
def test_timing_margin_of_a_narrow_histogram_each_side(mirror):
    margin = margins.timing_margin(v_curve(mirror=mirror), PhaseHistogram.of([0.0] * 5))
    early, late = (AT + 10.0, 20.0 - AT) if not mirror else (AT + 20.0, 10.0 - AT)
    assert margin.low == pytest.approx(early, abs=1e-4)
    assert margin.high == pytest.approx(late, abs=1e-4)
    assert margin.worst == pytest.approx(min(early, late), abs=1e-4)
    assert not margin.shut


def test_failing_histogram_gives_a_negative_margin():
    margin = margins.timing_margin(v_curve(), PhaseHistogram.of([-15.0]))
    centre = -15.0 + AT
    assert margin.low == pytest.approx(centre + 10.0, abs=1e-4)
    assert margin.high == pytest.approx(20.0 - centre, abs=1e-4)
    assert margin.worst < 0


def test_shut_curve_gives_minus_half_a_ui_each_side():
    curve = stateye.PhaseCurve([-60.0, 0.0, 60.0], [-1.0, -11.0, -1.0])
    margin = margins.timing_margin(curve, PhaseHistogram.of([0.0]))
    assert margin.shut
    assert margin.low == margin.high == pytest.approx(-62.5 / 2)


def test_settling_errors_move_the_histogram():
    # one error of +1 ps makes every phase later, so the late side loses 1 ps and the early side gains it
    moved = margins.with_settling(PhaseHistogram.of([0.0] * 3), [1.0])
    assert moved.total == 3
    margin = margins.timing_margin(v_curve(), moved)
    assert margin.low == pytest.approx(AT + 11.0, abs=1e-4)
    assert margin.high == pytest.approx(19.0 - AT, abs=1e-4)

    both = margins.with_settling(PhaseHistogram.of([0.0] * 3), [1.0, -2.0])
    assert both.total == 6
    assert both.mean_ps() == pytest.approx(AT - 0.5)


def test_voltage_margin_of_a_single_cursor_eye():
    # main cursor 100 mV and 5 mV noise: an upward move adds to the 30 mV offset, a downward one takes from it
    eye = stateye.StatEye(synthetic.rectangle(100.0),
                          quiet(slicer_noise_mv_rms=5.0, slicer_offset_mv=30.0, sensitivity_band_mv=20.0))
    margin = margins.voltage_margin(eye, PhaseHistogram.of([eye.centre_ps] * 4))
    reach = 100.0 - 10.0 - 5.0 * norm.isf(2e-12)
    assert margin.high == pytest.approx(reach - 30.0, abs=0.01)
    assert margin.low == pytest.approx(reach + 30.0, abs=0.01)
    assert margin.worst == margin.high


def test_voltage_margin_past_the_offset_is_negative():
    eye = stateye.StatEye(synthetic.rectangle(100.0),
                          quiet(slicer_noise_mv_rms=5.0, slicer_offset_mv=80.0, sensitivity_band_mv=20.0))
    margin = margins.voltage_margin(eye, PhaseHistogram.of([eye.centre_ps]))
    assert margin.worst == pytest.approx(100.0 - 10.0 - 5.0 * norm.isf(2e-12) - 80.0, abs=0.01)
    assert margin.worst < 0

    shut = stateye.StatEye(synthetic.rectangle(5.0), quiet(slicer_noise_mv_rms=5.0, slicer_offset_mv=30.0))
    closed = margins.voltage_margin(shut, PhaseHistogram.of([shut.centre_ps]))
    assert closed.shut and closed.worst == pytest.approx(-30.0)


def test_phase_ber_matches_the_eye():
    eye = stateye.StatEye(synthetic.rectangle(100.0), Assumptions())
    phases = eye.centre_ps + np.array([-29.3, 0.0, 30.1])
    assert np.allclose(eye.phase_ber(phases), eye.curve.ber(phases), rtol=1e-9, atol=1e-300)
    assert np.allclose(eye.phase_ber(phases, 12.0), eye.ber(phases, 12.0), rtol=1e-9, atol=1e-300)


def test_worst_in_either_order():
    assert margins.worst([3.5, -1.25]) == -1.25
    assert margins.worst([-1.25, 3.5]) == -1.25


@pytest.mark.parametrize("histogram", [None, PhaseHistogram(), [1.0, 2.0]])
def test_missing_histogram_fails(histogram):
    eye = stateye.StatEye(synthetic.rectangle(100.0), quiet(slicer_noise_mv_rms=5.0))
    with pytest.raises(margins.MarginError):
        margins.timing_margin(eye.curve, histogram)
    with pytest.raises(margins.MarginError):
        margins.voltage_margin(eye, histogram)


def test_garbled_input_fails():
    histogram = PhaseHistogram.of([0.0])
    with pytest.raises(margins.MarginError):
        margins.timing_margin(stateye.PhaseCurve([-60.0, 0.0, 60.0], [-1.0, np.nan, -1.0]), histogram)
    with pytest.raises(margins.MarginError):
        margins.timing_margin(v_curve(), histogram, target=2.0)
    with pytest.raises(margins.MarginError):
        margins.timing_margin("curve", histogram)
    with pytest.raises(margins.MarginError):
        margins.with_settling(histogram, [np.nan])
    with pytest.raises(margins.MarginError):
        margins.with_settling(histogram, [])
    with pytest.raises(margins.MarginError):
        margins.worst([])


def test_an_edge_beyond_the_reach_fails():
    # a curve that still passes a UI from the histogram has no edge to place
    curve = stateye.PhaseCurve([-200.0, 0.0, 200.0], [-20.0, -20.0, -20.0])
    with pytest.raises(margins.MarginError, match="early side"):
        margins.timing_margin(curve, PhaseHistogram.of([0.0]))
