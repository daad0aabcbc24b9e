import numpy as np
import pytest

from agarin.energy import energy_per_bit

UI = 62.5e-12


def constant(milliamps, stop=10e-9, points=2001):
    time = np.linspace(0.0, stop, points)
    return time, np.full(points, milliamps * 1e-3)


def test_known_answer_both_signs():
    time, current = constant(10.0)
    assert energy_per_bit(time, current, 0.7, 1e-9, 100, UI, sign=1) == pytest.approx(0.4375)
    assert energy_per_bit(time, -current, 0.7, 1e-9, 100, UI, sign=-1) == pytest.approx(0.4375)


def test_wrong_sign_raises():
    time, current = constant(10.0)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(time, -current, 0.7, 1e-9, 100, UI, sign=1)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(time, current, 0.7, 1e-9, 100, UI, sign=-1)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(time, current, 0.7, 1e-9, 100, UI, sign=0)


def test_window_edges_are_interpolated():
    # 20 mA for the first 2 ns, 4 mA after; the window straddles the step
    time = np.array([0.0, 2e-9, 2e-9 + 1e-15, 10e-9])
    current = np.array([20e-3, 20e-3, 4e-3, 4e-3])
    start = 2e-9 - 20 * UI
    expected = 0.7 * (20e-3 * 20 * UI + 4e-3 * 80 * UI) / 100 * 1e12
    assert energy_per_bit(time, current, 0.7, start, 100, UI, sign=1) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("start, bits", [(-1e-12, 100), (9e-9, 100), (0.0, 161)])
def test_window_outside_the_data_raises(start, bits):
    time, current = constant(10.0)
    with pytest.raises(ValueError, match="outside"):
        energy_per_bit(time, current, 0.7, start, bits, UI, sign=1)


def test_garbled_current_raises():
    time, current = constant(10.0)
    current[7] = np.nan
    with pytest.raises(ValueError, match="finite"):
        energy_per_bit(time, current, 0.7, 1e-9, 100, UI, sign=1)
    with pytest.raises(ValueError, match="length"):
        energy_per_bit(time[:-1], current, 0.7, 1e-9, 100, UI, sign=1)
