import numpy as np
import pytest

from agarin import codes, prbs

STEP = 125.0 / 64
INSTANT = 12.0


def linear(delay):
    return (delay + STEP * np.arange(64)) % 125.0


def test_linear_curves_known_centre():
    # edge sampling 29.3 + 1.953 c ps is nearest 40 ps at code 5 (39.07 ps),
    # data sampling 15.1 + 1.953 c ps nearest 71.25 ps at code 29 (71.74 ps)
    choice = codes.choose(linear(3.1), linear(17.3), INSTANT, crossing=40.0, centre=71.25)
    assert choice.edge_code % 32 == 5
    assert choice.data_offset == 24
    assert choice.data_code == (choice.edge_code + 24) % 64
    assert choice.edge_time_ps % 62.5 == pytest.approx(29.3 + 5 * STEP)
    assert choice.data_time_ps == pytest.approx(15.1 + 29 * STEP + (choice.edge_code - 5) * STEP)


def test_unequal_delays_in_both_orders():
    first = codes.choose(linear(3.1), linear(17.3), INSTANT, crossing=40.0, centre=71.25)
    second = codes.choose(linear(17.3), linear(3.1), INSTANT, crossing=40.0, centre=71.25)
    # edge 15.1 + 1.953 c nearest 40 ps at code 13 (40.49 ps)
    assert second.edge_code % 32 == 13
    assert first.edge_code % 32 == 5
    assert second.data_offset != first.data_offset


@pytest.mark.parametrize("crossing", [0.5, 62.0, 125.0 - 0.5])
def test_crossing_next_to_the_wrap(crossing):
    # 29.3 + 1.953 c reaches 62.5 ps, which is 0 ps modulo a UI, at code 17
    choice = codes.choose(linear(3.1), linear(17.3), INSTANT, crossing=crossing, centre=crossing + 31.25)
    assert choice.edge_code % 32 == 17
    assert choice.edge_time_ps % 62.5 == pytest.approx(0.003125, abs=1e-9)


def test_data_code_wraps_past_63():
    # data sampling 15.1 + 1.953 c ps nearest 20 ps at code 3 (20.96 ps), offset 17 from code 50
    assert codes.data_offset(linear(3.1), 50, INSTANT, centre=20.0) == 17
    assert codes.data_offset(linear(3.1), 50, INSTANT, centre=20.0 + 62.5) == 17


def test_arrival_wrap_at_125_ps():
    # code 56 arrives at 1.7 ps, after code 55 at 124.7 ps
    curve = linear(17.3)
    assert curve[56] < curve[55]
    choice = codes.choose(curve, curve, 0.0, crossing=1.0, centre=32.0)
    assert choice.edge_code % 32 == 24
    assert choice.data_offset == 16


def test_reversed_codes_pick_the_nearest_time():
    curve = linear(17.3)
    curve[[5, 6]] = curve[[6, 5]]
    choice = codes.choose(linear(3.1), curve, INSTANT, crossing=40.0, centre=71.25)
    assert choice.edge_code in (6, 37)


def test_eye_times_from_a_pulse():
    x = np.arange(12 * 32) / 32 - 3.3
    rise = lambda u: (1 - np.cos(np.pi * np.clip(u, 0, 1))) / 2
    cursor = lambda u: np.where(u < 1, rise(u), 1 - rise(u - 1)) * (u >= 0) * (u < 2)
    pulse = 2 * (0.2 * cursor(x) + 0.1 * cursor(x - 1))
    crossing, centre = codes.eye_times(pulse, prbs.prbs7(), 0.0)
    assert crossing == pytest.approx(((3.3 + 0.5 + 1 / 12) % 1) * 62.5, abs=0.2)
    assert centre == pytest.approx((3.3 + (2 / 3 + 1.5) / 2) * 62.5, abs=0.3)

    choice = codes.choose(linear(3.1), linear(17.3), INSTANT, crossing, centre)
    assert codes.distance(choice.edge_time_ps, crossing) <= STEP / 2
    assert codes.distance(choice.data_time_ps, centre) <= STEP / 2


def test_closed_eye_raises():
    x = np.arange(12 * 32) / 32 - 3.0
    pulse = np.where((x >= 0) & (x < 1), 1.0, 0.0) + np.where((x >= 1) & (x < 2), 1.5, 0.0)
    with pytest.raises(ValueError):
        codes.eye_times(pulse, prbs.prbs7(), 0.0)


@pytest.mark.parametrize("curve", [linear(0.0)[:63], np.append(linear(0.0)[:63], np.nan),
                                   np.append(linear(0.0)[:63], 125.0), linear(0.0) - 1.0, linear(0.0) * 2])
def test_garbled_curves_raise(curve):
    with pytest.raises(ValueError, match="PI curve"):
        codes.choose(curve, linear(0.0), INSTANT, 10.0, 41.25)
    with pytest.raises(ValueError, match="PI curve"):
        codes.choose(linear(0.0), curve, INSTANT, 10.0, 41.25)


def test_non_finite_times_raise():
    with pytest.raises(ValueError):
        codes.choose(linear(0.0), linear(0.0), np.nan, 10.0, 41.25)
