import numpy as np
import pytest

from agarin import codes, eye, prbs
from agarin.codes import UI_PS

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


def test_eye_of_the_peak_cursor():
    # the 1.5 post-cursor is the peak, and its eye is open by 1.5 - 1.0 a full swing
    x = np.arange(12 * 32) / 32 - 3.0
    pulse = np.where((x >= 0) & (x < 1), 1.0, 0.0) + np.where((x >= 1) & (x < 2), 1.5, 0.0)
    crossing, centre = codes.eye_times(pulse, prbs.prbs7(), 0.0)
    assert (centre - crossing) % UI_PS == pytest.approx(UI_PS / 2, abs=1.0)
    noiseless = eye.superposition_eye(pulse, prbs.prbs7(), UI_PS, 0.0)
    assert noiseless.height_mv == pytest.approx(500.0, abs=1.0)
    assert noiseless.centre_time == pytest.approx((3.0 + 1.5) * UI_PS, abs=2.0)


def test_closed_eye_raises():
    # pre- and post-cursors of 0.7 each beat the main cursor of 1.0
    x = np.arange(12 * 32) / 32 - 3.0
    pulse = (np.where((x >= -1) & (x < 0), 0.7, 0.0) + np.where((x >= 0) & (x < 1), 1.0, 0.0)
             + np.where((x >= 1) & (x < 2), 0.7, 0.0))
    with pytest.raises(ValueError, match="closed"):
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


# capture margins

TS = {"d0": (30.0, 35.0), "d180": (30.0, 35.0), "e90": (32.0, 40.0), "e270": (32.0, 40.0)}
TD = {"rise": (14.0, 16.0), "fall": (20.0, 22.0)}


def ideal_curves(delay=3.0):
    rise = linear(delay)
    fall = (rise + 62.5) % 125.0
    return codes.curves(rise, fall, rise, fall)


def test_margins_of_ideal_curves_known_answer():
    early, late = codes.capture_margins(ideal_curves(), TS, TD)

    # D0 is taken 62.5 ps + td(fall) after it fires, D180 125 ps + td(rise) after ckd rise
    assert np.allclose(early["d0"], 62.5 + 20 - 35) and np.allclose(late["d0"], 125 + 30 - 62.5 - 22)
    assert np.allclose(early["d180"], 125 + 14 - 62.5 - 35) and np.allclose(late["d180"], 62.5 + 125 + 30 - 125 - 16)

    # E90 fires 62.5 ps less the offset's lag after ckd rise, E270 a half period later
    lag = np.arange(33) * 125 / 64
    assert np.allclose(early["e90"], 125 + 14 - (62.5 - lag + 40))
    assert np.allclose(late["e90"], 62.5 - lag + 125 + 32 - 125 - 16)
    assert np.allclose(early["e270"], 187.5 + 20 - (125 - lag + 40))
    assert np.allclose(late["e270"], 125 - lag + 125 + 32 - 187.5 - 22)


def test_clamp_from_both_ends():
    # E90 early 62.5 + 5 - 60 + 1.953 o keeps 10 ps from offset 2; late 62.5 - 1.953 o + 25 - 30 until 24
    ts = dict(TS, e90=(25.0, 60.0))
    td = dict(TD, rise=(5.0, 30.0))
    early, late = codes.capture_margins(ideal_curves(), ts, td)
    assert codes.clamp(early, late) == (2, 24)


def test_clamp_of_a_closed_centre_raises():
    early, late = codes.capture_margins(ideal_curves(), dict(TS, e90=(25.0, 60.0)), dict(TD, rise=(5.0, 60.0)))
    with pytest.raises(ValueError, match="offset 16"):
        codes.clamp(early, late)


@pytest.mark.parametrize("code", [5, 40])
def test_a_late_edge_code_sets_the_worst_whichever_it_is(code):
    base = ideal_curves()
    edge_fall = base.edge_fall.copy()
    edge_fall[code] = (edge_fall[code] - 4.0) % 125
    early, late = codes.capture_margins(codes.curves(base.data_rise, base.data_fall, base.edge_rise, edge_fall), TS, TD)
    worst_early, worst_late = codes.worst_by_offset(early, late)

    # E90 of that code fires 4 ps early: 4 ps less late margin at every offset, and only there
    clean_early, clean_late = codes.capture_margins(base, TS, TD)
    assert np.allclose(late["e90"][code] - clean_late["e90"][code], -4.0)
    assert np.allclose(np.delete(late["e90"], code, axis=0), np.delete(clean_late["e90"], code, axis=0))
    assert worst_late[32] == pytest.approx(min(62.5 - 62.5 + 32 - 16 - 4.0, 62.5 - 62.5 + 32 - 22))


def test_duty_error_of_one_data_code_moves_the_d180_window():
    base = ideal_curves()
    data_fall = base.data_fall.copy()
    data_fall[20] = (data_fall[20] + 2.0) % 125
    early, late = codes.capture_margins(codes.curves(base.data_rise, data_fall, base.edge_rise, base.edge_fall), TS, TD)
    offsets = np.arange(33)
    hit = (np.arange(64)[:, None] + offsets[None, :]) % 64 == 20
    assert np.allclose(early["d180"][hit], 125 + 14 - 62.5 - 35 - 2.0)
    assert np.allclose(early["d180"][~hit], 125 + 14 - 62.5 - 35)
    assert np.allclose(early["d0"][hit], 62.5 + 20 - 35 + 2.0)


@pytest.mark.parametrize("ts, td", [
    ({k: v for k, v in TS.items() if k != "e270"}, TD),
    (dict(TS, d0=(35.0, 30.0)), TD),
    (dict(TS, d0=(-1.0, 30.0)), TD),
    (TS, {"rise": (14.0, 16.0)}),
    (TS, dict(TD, fall=(np.nan, 22.0))),
])
def test_garbled_delays_raise(ts, td):
    with pytest.raises(ValueError):
        codes.capture_margins(ideal_curves(), ts, td)


def test_offsets_outside_the_range_raise():
    with pytest.raises(ValueError):
        codes.capture_margins(ideal_curves(), TS, TD, offsets=[16, 33])
    early, late = codes.capture_margins(ideal_curves(), TS, TD, offsets=range(0, 16))
    with pytest.raises(ValueError):
        codes.clamp(early, late, offsets=range(0, 16))
