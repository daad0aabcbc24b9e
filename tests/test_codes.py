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
TD = {"rise": (14.0, 16.0), "fall": (20.0, 22.0), "edge_rise": (11.0, 12.0), "edge_fall": (17.0, 19.0)}
FLOP = (7.0, 4.0)


def ideal_curves(delay=3.0):
    rise = linear(delay)
    fall = (rise + 62.5) % 125.0
    return codes.curves(rise, fall, rise, fall)


def test_margins_of_ideal_curves_known_answer():
    early, late = codes.capture_margins(ideal_curves(), TS, TD, FLOP)

    # each slicer is taken on the next edge of its clock's other phase, 62.5 ps and a td later
    assert np.allclose(early["d0"], 62.5 + 20 - 35 - 7) and np.allclose(late["d0"], 125 + 30 - 62.5 - 22 - 4)
    assert np.allclose(early["d180"], 62.5 + 14 - 35 - 7) and np.allclose(late["d180"], 125 + 30 - 62.5 - 16 - 4)
    assert np.allclose(early["e90"], 62.5 + 11 - 40 - 7) and np.allclose(late["e90"], 125 + 32 - 62.5 - 12 - 4)
    assert np.allclose(early["e270"], 62.5 + 17 - 40 - 7) and np.allclose(late["e270"], 125 + 32 - 62.5 - 19 - 4)
    assert early["e90"].shape == (64, 33)


def test_setup_and_hold_come_off_the_window_not_the_other_way():
    early, late = codes.capture_margins(ideal_curves(), TS, TD, (10.0, 1.0))
    plain_early, plain_late = codes.capture_margins(ideal_curves(), TS, TD, (1.0, 10.0))
    assert np.allclose(early["d0"] - plain_early["d0"], -9.0)
    assert np.allclose(late["d0"] - plain_late["d0"], 9.0)


@pytest.mark.parametrize("code", [5, 40])
def test_an_early_edge_fall_sets_the_worst_whichever_code_it_is(code):
    base = ideal_curves()
    edge_fall = base.edge_fall.copy()
    edge_fall[code] = (edge_fall[code] - 4.0) % 125
    early, late = codes.capture_margins(codes.curves(base.data_rise, base.data_fall, base.edge_rise, edge_fall),
                                        TS, TD, FLOP)
    clean_early, clean_late = codes.capture_margins(base, TS, TD, FLOP)

    # E90 of that code fires 4 ps early: 4 ps more time to its capture, E270 4 ps less, at every offset
    assert np.allclose(early["e90"][code] - clean_early["e90"][code], 4.0)
    assert np.allclose(early["e270"][code] - clean_early["e270"][code], -4.0)
    assert np.allclose(np.delete(early["e270"], code, axis=0), np.delete(clean_early["e270"], code, axis=0))
    worst_early, _ = codes.worst_by_offset(early, late)
    assert worst_early[0] == pytest.approx(min(62.5 + 17 - 40 - 7 - 4.0, 62.5 + 11 - 40 - 7))
    even = dict(TD, edge_fall=TD["edge_rise"])
    early, late = codes.capture_margins(codes.curves(base.data_rise, base.data_fall, base.edge_rise, edge_fall),
                                        TS, even, FLOP)
    assert codes.worst_by_offset(early, late)[0][0] == pytest.approx(62.5 + 11 - 40 - 7 - 4.0)


def test_duty_error_of_one_data_code_moves_the_data_windows():
    base = ideal_curves()
    data_fall = base.data_fall.copy()
    data_fall[20] = (data_fall[20] + 2.0) % 125
    early, late = codes.capture_margins(codes.curves(base.data_rise, data_fall, base.edge_rise, base.edge_fall),
                                        TS, TD, FLOP)
    hit = (np.arange(64)[:, None] + np.arange(33)[None, :]) % 64 == 20
    assert np.allclose(early["d180"][hit], 62.5 + 14 - 35 - 7 - 2.0)
    assert np.allclose(early["d180"][~hit], 62.5 + 14 - 35 - 7)
    assert np.allclose(early["d0"][hit], 62.5 + 20 - 35 - 7 + 2.0)
    assert np.allclose(early["e90"], 62.5 + 11 - 40 - 7)


def test_edge_lead_follows_the_offset():
    lead = codes.edge_lead(ideal_curves())
    assert np.allclose(lead, np.arange(33)[None, :] * 125 / 64)
    shifted = ideal_curves()
    edge_rise = (shifted.edge_rise - 3.0) % 125
    lead = codes.edge_lead(codes.curves(shifted.data_rise, shifted.data_fall, edge_rise, shifted.edge_fall))
    assert np.allclose(lead, np.arange(33)[None, :] * 125 / 64 + 3.0)


def test_retime_margins_known_answer():
    setup, hold = codes.retime_margins(ideal_curves(), (10.0, 12.0), (30.0, -10.0))
    lead = np.arange(33)[None, :] * 125 / 64
    assert np.allclose(setup, 125 - lead - 12 - 30)
    assert np.allclose(hold, lead + 10 + 10)
    # the worst setup is at the widest offset and the worst hold at offset 0
    assert setup[:, 32].max() < setup[:, 0].min() and hold[:, 0].max() < hold[:, 32].min()


def test_rank2_margins_move_with_the_lead():
    lead = np.array([[0.0, 10.0, 40.0]])
    after, before = codes.rank2_margins(60.0, 120.0, lead, 10.0)
    assert np.allclose(after, [[50.0, 60.0, 90.0]]) and np.allclose(before, [[130.0, 120.0, 90.0]])
    with pytest.raises(ValueError):
        codes.rank2_margins(-1.0, 120.0, lead, 10.0)
    with pytest.raises(ValueError):
        codes.rank2_margins(60.0, np.nan, lead, 10.0)


def test_clamp_from_both_ends():
    # a retiming hold that needs 3 codes of lead and a setup that runs out past offset 24
    early, late = codes.capture_margins(ideal_curves(), TS, TD, FLOP)
    setup, hold = codes.retime_margins(ideal_curves(), (4.0, 40.0), (25.0, 0.0))
    early["retime"], late["retime"] = setup, hold
    # hold lead + 4 >= 10 from offset 4 (7.8 ps); setup 125 - lead - 65 >= 10 up to offset 25 (48.8 ps)
    assert codes.clamp(early, late) == (4, 25)


def test_clamp_of_a_closed_centre_raises():
    early, late = codes.capture_margins(ideal_curves(), dict(TS, e90=(25.0, 70.0)), TD, FLOP)
    with pytest.raises(ValueError, match="offset 16"):
        codes.clamp(early, late)


@pytest.mark.parametrize("ts, td, flop", [
    ({k: v for k, v in TS.items() if k != "e270"}, TD, FLOP),
    (dict(TS, d0=(35.0, 30.0)), TD, FLOP),
    (dict(TS, d0=(-1.0, 30.0)), TD, FLOP),
    (TS, {k: v for k, v in TD.items() if k != "edge_fall"}, FLOP),
    (TS, dict(TD, fall=(np.nan, 22.0)), FLOP),
    (TS, TD, (5.0, -6.0)),
    (TS, TD, (np.nan, 3.0)),
    (TS, TD, "setup"),
])
def test_garbled_delays_raise(ts, td, flop):
    with pytest.raises(ValueError):
        codes.capture_margins(ideal_curves(), ts, td, flop)


def test_offsets_outside_the_range_raise():
    with pytest.raises(ValueError):
        codes.capture_margins(ideal_curves(), TS, TD, FLOP, offsets=[16, 33])
    early, late = codes.capture_margins(ideal_curves(), TS, TD, FLOP, offsets=range(0, 16))
    with pytest.raises(ValueError):
        codes.clamp(early, late, offsets=range(0, 16))
