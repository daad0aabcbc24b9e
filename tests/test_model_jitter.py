import numpy as np
import pytest

from model.assumptions import Assumptions
from model.blocks import UI_PS
from model.jitter import Jitter, generator


def test_sinusoidal_delay_has_its_peak_to_peak_and_phase():
    jitter = Jitter(sj_uipp=0.35, sj_hz=10e6)
    times = jitter.bit_times_ps(0, 1600)
    delay = times - np.arange(1600) * UI_PS
    assert delay.max() - delay.min() == pytest.approx(0.35 * UI_PS, rel=1e-3)
    # a quarter of the 100 ns period (400 bits) is the positive peak
    assert delay[400] == pytest.approx(0.35 * UI_PS / 2, rel=1e-6)
    assert jitter.delay_at(25e3) == pytest.approx(float(jitter.delay_ps(25e3)))


@pytest.mark.parametrize("ppm", [200.0, -100.0])
def test_ppm_drift_has_its_slope_and_sign(ppm):
    jitter = Jitter(base_ps=3.0, ppm=ppm)
    times = jitter.bit_times_ps(1000, 10000)
    spacing = np.diff(times)
    assert spacing == pytest.approx(np.full(len(spacing), UI_PS * (1 + ppm * 1e-6)), rel=1e-9)
    assert jitter.delay_at(1e6) == pytest.approx(3.0 + ppm)


def test_random_jitter_draws_are_seeded():
    jitter = Jitter()
    first = jitter.bit_times_ps(0, 20000, 0.3, generator(5, "tx_rj"))
    again = jitter.bit_times_ps(0, 20000, 0.3, generator(5, "tx_rj"))
    other = jitter.bit_times_ps(0, 20000, 0.3, generator(5, "clock_rj"))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first - np.arange(20000) * UI_PS) == pytest.approx(0.3, rel=0.03)


def test_bad_jitter_fails():
    with pytest.raises(ValueError):
        Jitter(sj_hz=0.0)
    with pytest.raises(ValueError):
        Jitter(sj_uipp=float("nan"))
    with pytest.raises(ValueError):
        Jitter().bit_times_ps(0, 10, 0.3)
    with pytest.raises(ValueError):
        generator(1, "pattern")


def test_assumptions_print_every_figure():
    class Measured:
        ctle_noise_mv_rms = 0.75

    lines = Assumptions().lines(Measured())
    values = dict(line.split(" = ") for line in lines)
    assert values["assumed_tx_rj_ps_rms"] == "0.3"
    assert values["assumed_clock_rj_ps_rms"] == "0.3"
    assert values["assumed_slicer_noise_mv_rms"] == "1"
    assert values["assumed_slicer_offset_mv"] == "30"
    assert values["assumed_sensitivity_band_mv"] == "20"
    assert float(values["total_noise_mv_rms"]) == pytest.approx(1.25)
    assert float(values["total_rj_ps_rms"]) == pytest.approx(0.424, abs=0.001)


def test_bad_assumptions_fail():
    with pytest.raises(ValueError):
        Assumptions(slicer_noise_mv_rms=-1.0)
    with pytest.raises(ValueError):
        Assumptions(tx_rj_ps_rms=float("inf"))
