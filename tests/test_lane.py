import numpy as np
import pytest

from agarin import codes, eye, lane, prbs, transmitter

UI = lane.UI
VDD = 0.7
STEP = 1e-12


class Corner:
    name, vdd = "tt", VDD


def square(time, period, rise):
    """Rail-to-rail clock rising at rise + n period, with 4 ps edges."""
    phase = np.mod(time - rise, period)
    high = np.clip(phase / 4e-12, 0, 1) - np.clip((phase - period / 2) / 4e-12, 0, 1)
    return VDD * high


def pulse(swing):
    """A Gaussian pulse with a post-cursor, so the eye closes about the crossings."""
    steps = np.arange(48 * 32) / 32 * UI - 300e-12
    return swing * (np.exp(-((steps - 1.5 * UI) / (0.45 * UI)) ** 2)
                    + 0.3 * np.exp(-((steps - 2.5 * UI) / (0.6 * UI)) ** 2))


def synthetic(latency=20, flips=(), edge_flips=(), order=lane.BUS_ORDER, swing=0.2, stop=12.5e-9):
    """Columns of a lane run whose bus carries the sent bits latency UIs late."""
    sent = np.tile(prbs.prbs7(127), 3)
    time = np.arange(0, stop, STEP)
    columns = {"v(ck2)": square(time, 4 * lane.PERIOD, 100e-12)}

    # words launched on ck2 fall, so each is stable around the next ck2 rise
    received = sent.copy()
    shifted = np.concatenate([np.zeros(latency, dtype=np.uint8), received])
    edges_bits = shifted.copy()
    for index in flips:
        shifted[index] ^= 1
    for index in edge_flips:
        edges_bits[index] ^= 1
    rises = 100e-12 + 4 * lane.PERIOD * np.arange(int(stop / (4 * lane.PERIOD)) + 1)
    for position, (kind, slot) in enumerate(order):
        wave = np.zeros_like(time)
        for rise in rises:
            word = int(np.floor((rise - transmitter.T0) / UI)) - 8
            source = shifted if kind == "data" else edges_bits
            index = word + slot
            if 0 <= index < len(source):
                window = (time >= rise - 2 * lane.PERIOD) & (time < rise + 2 * lane.PERIOD)
                wave[window] = VDD * source[index]
        columns[f"v(q{position})"] = wave

    # slicer inputs: the sent bits through the pulse below, by superposition
    grid = np.arange(len(sent) * 32) * UI / 32
    impulses = np.zeros(len(grid))
    impulses[::32] = 2.0 * sent - 1.0
    wave = np.convolve(impulses, pulse(swing))[:len(grid)] / 2
    differential = np.interp(time, grid, wave)
    columns["v(xlane.slp)"] = 0.48 + differential / 2
    columns["v(xlane.sln)"] = 0.48 - differential / 2
    columns["i(vdd)"] = np.full_like(time, -10e-3)
    columns["v(xlane.xctle.sp)"] = np.full_like(time, 0.15)
    columns["v(xlane.xctle.sn)"] = np.full_like(time, 0.12)
    columns["v(xlane.xctle.mid_n3)"] = np.full_like(time, 0.07)
    columns["v(xlane.xctle.mid_n4)"] = np.full_like(time, 0.06)
    columns["ctle_upper_vdsat_p"] = np.full_like(time, 0.05)
    columns["ctle_upper_vdsat_n"] = np.full_like(time, 0.03)
    columns["v(xlane.vcm)"] = np.full_like(time, 0.49)
    return sent, time, columns, pulse(swing)


def trained(shape, lag=0.0):
    """Codes whose D0 samples lag after the noiseless eye's centre."""
    centre = eye.superposition_eye(shape, prbs.prbs7(lane.LANE_BITS), UI, transmitter.T0).centre_time
    return codes.Choice(9, 16, 25, 0.0, ((centre + lag) * 1e12) % codes.PERIOD_PS)


def delayed(columns, time, delay):
    for name in ("v(xlane.slp)", "v(xlane.sln)"):
        columns[name] = np.interp(time - delay, time, columns[name])
    return columns


def test_clean_lane_has_no_errors_and_finds_the_latency():
    sent, time, columns, pulse = synthetic(latency=20)
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["errors"] == 0
    assert found["latency_ui"] == 20
    assert found["bits"] >= 127
    assert found["edges_checked"] > 30


def test_planted_data_and_edge_errors_are_counted_exactly():
    sent, time, columns, pulse = synthetic(latency=20, flips=(70, 91, 130))
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["data_errors"] == 3

    # an edge bit between two equal sent bits that disagrees with them is an error
    shifted = np.concatenate([np.zeros(20, dtype=np.uint8), sent])
    steady = [k for k in range(60, 150) if shifted[k] == shifted[k + 1]][:2]
    sent, time, columns, pulse = synthetic(latency=20, edge_flips=steady)
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["data_errors"] == 0
    assert found["edge_errors"] == 2
    assert found["errors"] == 2


def test_swapped_data_slicers_fail():
    order = list(lane.BUS_ORDER)
    order[0:4], order[8:12] = order[8:12], order[0:4]
    sent, time, columns, pulse = synthetic(order=order)
    assert lane.figures(Corner, sent, time, columns, pulse, trained(pulse))["errors"] > 20


def test_swapped_edge_slicers_fail():
    order = list(lane.BUS_ORDER)
    order[4:8], order[12:16] = order[12:16], order[4:8]
    sent, time, columns, pulse = synthetic(order=order)
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["data_errors"] == 0
    assert found["edge_errors"] > 5


def test_energy_tail_and_common_mode():
    sent, time, columns, pulse = synthetic()
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["energy_pj_per_bit"] == pytest.approx(10e-3 * VDD * UI * 1e12, rel=1e-3)
    assert found["ctle_tail_vds_min_mv"] == pytest.approx(120.0)
    assert found["ctle_output_cm_v"] == pytest.approx(0.48)


def test_upper_tail_headroom_takes_the_upper_device_alone():
    sent, time, columns, pulse = synthetic()
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    # sp side 0.15 - 0.07 - 0.05, sn side 0.12 - 0.06 - 0.03
    assert found["ctle_upper_tail_vds_min_mv"] == pytest.approx(60.0)
    assert found["ctle_upper_tail_headroom_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("low_side", ["p", "n"])
def test_upper_tail_headroom_is_the_worse_side(low_side):
    sent, time, columns, pulse = synthetic()
    for side, middle in (("p", "mid_n3"), ("n", "mid_n4")):
        columns[f"v(xlane.xctle.{middle})"] = np.full_like(time, 0.05)
        columns[f"v(xlane.xctle.{'sp' if side == 'p' else 'sn'})"] = np.full_like(time, 0.15)
        columns[f"ctle_upper_vdsat_{side}"] = np.full_like(time, 0.07 if side == low_side else 0.02)
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["ctle_upper_tail_headroom_mv"] == pytest.approx(30.0)


def test_upper_tail_headroom_needs_its_vectors():
    sent, time, columns, pulse = synthetic()
    del columns["ctle_upper_vdsat_n"]
    with pytest.raises(KeyError):
        lane.figures(Corner, sent, time, columns, pulse, trained(pulse))


def test_tail_and_common_mode_leave_out_the_reset_interval():
    # a dip and a common-mode step before the first bus word must not reach the figures
    sent, time, columns, pulse = synthetic()
    before = time < 50e-12
    columns["v(xlane.xctle.sp)"] = np.where(before, 0.01, columns["v(xlane.xctle.sp)"])
    columns["v(xlane.slp)"] = np.where(before, 0.70, columns["v(xlane.slp)"])
    columns["v(xlane.sln)"] = np.where(before, 0.70, columns["v(xlane.sln)"])
    found = lane.figures(Corner, sent, time, columns, pulse, trained(pulse))
    assert found["ctle_tail_vds_min_mv"] == pytest.approx(120.0)
    assert found["ctle_output_cm_v"] == pytest.approx(0.48, abs=1e-6)


def test_eye_of_the_slicer_inputs():
    sent, time, columns, small = synthetic(swing=0.2)
    found = lane.figures(Corner, sent, time, columns, small, trained(small))
    assert found["eye_height_mv"] == pytest.approx(found["model_eye_height_mv"], rel=0.02)
    assert found["model_height_error_pct"] < 1
    assert found["model_width_error_pct"] < 1
    assert found["eye_centre_offset_ps"] == pytest.approx(0, abs=0.05)
    assert 0.6 < found["eye_width_ui"] < 1.0
    assert 0.3 < found["eye_width_40mv_ui"] < found["eye_width_ui"]

    # the pulse's cursor less its largest ISI term sets the height
    assert 0.2 * (1 - 0.3) * 1e3 * 0.9 < found["eye_height_mv"] < 0.2 * 1e3
    assert found["eye_height_trained_mv"] == pytest.approx(found["eye_height_mv"], abs=2)

    sent, time, columns, large = synthetic(swing=0.4)
    assert lane.figures(Corner, sent, time, columns, large, trained(large))["eye_height_mv"] == pytest.approx(
        2 * found["eye_height_mv"], rel=0.02)


@pytest.mark.parametrize("delay", [5e-12, -5e-12])
def test_transistor_eye_late_or_early_against_the_model(delay):
    sent, time, columns, shape = synthetic()
    found = lane.figures(Corner, sent, time, delayed(columns, time, delay), shape, trained(shape))
    assert found["eye_centre_offset_ps"] == pytest.approx(delay * 1e12, abs=0.05)
    assert found["eye_centre_ps"] - found["model_eye_centre_ps"] == pytest.approx(delay * 1e12, abs=0.05)
    assert found["model_width_error_pct"] < 1

    # D0's time on the late eye is the model's eye that much earlier
    model = eye.superposition_fold(shape, sent[:lane.LANE_BITS], UI, transmitter.T0)
    moment = trained(shape).data_time_ps * 1e-12
    assert found["model_eye_height_trained_mv"] == pytest.approx(eye.height_at(model, moment), abs=1e-6)
    assert found["eye_height_trained_mv"] == pytest.approx(eye.height_at(model, moment - delay), abs=0.5)
    assert abs(found["eye_height_trained_mv"] - found["model_eye_height_trained_mv"]) > 1
    assert found["model_height_error_pct"] == pytest.approx(abs(found["model_height_error_signed_pct"]))


def test_height_is_taken_at_the_trained_phase():
    sent, time, columns, shape = synthetic()
    centred = lane.figures(Corner, sent, time, columns, shape, trained(shape))
    late = lane.figures(Corner, sent, time, columns, shape, trained(shape, lag=10e-12))
    folded = lane.figures(Corner, sent, time, columns, shape, trained(shape, lag=10e-12 + 7 * UI))
    assert late["eye_height_trained_mv"] < centred["eye_height_trained_mv"] - 5
    assert late["model_eye_height_trained_mv"] == pytest.approx(late["eye_height_trained_mv"], abs=0.5)
    assert folded["eye_height_trained_mv"] == pytest.approx(late["eye_height_trained_mv"], abs=1e-6)
    assert late["trained_time_ps"] - centred["trained_time_ps"] == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("scale, sign", [(0.9, 1), (1.1, -1)])
def test_unequal_eyes_give_signed_errors_either_way(scale, sign):
    sent, time, columns, shape = synthetic()
    for name in ("v(xlane.slp)", "v(xlane.sln)"):
        columns[name] = 0.48 + scale * (columns[name] - 0.48)
    found = lane.figures(Corner, sent, time, columns, shape, trained(shape))
    assert found["model_height_error_signed_pct"] == pytest.approx(100 * (1 / scale - 1), abs=0.3)
    assert np.sign(found["model_width_error_signed_pct"]) == sign
    assert found["model_width_error_pct"] == pytest.approx(abs(found["model_width_error_signed_pct"]))
    assert found["model_height_error_pct"] == pytest.approx(abs(found["model_height_error_signed_pct"]))

    # a gain difference moves no crossing, so the centres stay together
    assert found["eye_centre_offset_ps"] == pytest.approx(0, abs=0.05)


def test_eye_comparison_needs_its_inputs():
    sent, time, columns, shape = synthetic()
    with pytest.raises(AttributeError):
        lane.figures(Corner, sent, time, columns, shape, None)
    with pytest.raises(eye.EyeError):
        lane.figures(Corner, sent, time, columns, shape, trained(shape)._replace(data_time_ps=float("nan")))
    columns["v(xlane.slp)"] = columns["v(xlane.slp)"].copy()
    columns["v(xlane.slp)"][len(time) // 2] = np.nan
    with pytest.raises(eye.EyeError, match="non-finite"):
        lane.figures(Corner, sent, time, columns, shape, trained(shape))


def test_dead_clock_raises():
    sent, time, columns, pulse = synthetic()
    columns["v(ck2)"] = np.zeros_like(time)
    with pytest.raises(RuntimeError, match="ck2"):
        lane.figures(Corner, sent, time, columns, pulse, trained(pulse))


def test_missing_vector_raises():
    sent, time, columns, pulse = synthetic()
    del columns["v(q5)"]
    with pytest.raises(KeyError):
        lane.figures(Corner, sent, time, columns, pulse, trained(pulse))


def test_crossings_and_delays():
    time = np.arange(0, 1e-9, STEP)
    clock = square(time, lane.PERIOD, 50e-12)
    rises = lane.rising(time, clock, VDD / 2)
    falls = lane.falling(time, clock, VDD / 2)
    assert rises[0] == pytest.approx(52e-12, abs=0.1e-12)
    assert falls[0] == pytest.approx(52e-12 + lane.PERIOD / 2, abs=0.1e-12)
    events = np.sort(np.concatenate([rises + 30e-12, falls + 20e-12]))
    assert lane.delays_after(events, rises, 60e-12) == pytest.approx(30e-12, abs=1e-15)
    assert lane.delays_after(events, falls, 60e-12) == pytest.approx(20e-12, abs=1e-15)
    with pytest.raises(RuntimeError):
        lane.delays_after(events, rises, 10e-12)


def test_code_sources_follow_the_code_map():
    lines = lane.code_lines("wd", 20)
    levels = {line.split()[0][len("Vcode_"):]: line.split()[3] for line in lines if line.startswith("V")}
    assert [levels[f"wd{k}"] for k in range(4)] == ["{vdd}"] * 4
    assert levels["wd4"] == "0"
    assert levels["sid"] == "0" and levels["sqd"] == "{vdd}"
    assert all(line.split()[3] == "1000" for line in lines if line.startswith("R"))


def test_edge_slot_of_the_previous_word():
    rows = np.zeros((3, 16), dtype=np.uint8)
    rows[1, 12] = 1
    data, edges = lane.serial(rows)
    assert len(data) == 16
    assert list(np.flatnonzero(edges)) == [7]


def steps(time, ups, downs):
    """Rail-to-rail wave crossing vdd/2 rising at ups and falling at downs, with 4 ps edges."""
    wave = np.zeros_like(time)
    for up in ups:
        wave += np.clip((time - up) / 4e-12 + 0.5, 0, 1)
    for down in downs:
        wave -= np.clip((time - down) / 4e-12 + 0.5, 0, 1)
    return VDD * wave


def margin_columns(ts_up=35e-12, ts_down=31e-12, td=(15e-12, 17e-12, 20e-12, 22e-12), lag=31.25e-12, skew=0.0,
                   edge_td=(11e-12, 12e-12, 13e-12, 14e-12)):
    """Clocks, slicer outputs and divider phases whose delays are known exactly.

    The complements ckdb and ckeb rise skew after ckd and cke fall, and D180, E90 and the ck4q
    phases follow the complements' rise, as their clock pins do.
    """
    period, half = lane.PERIOD, lane.PERIOD / 2
    time = np.arange(0, 3e-9, 0.25e-12)
    cycles = np.arange(-1, 25)
    rise = 10e-12 + period * cycles
    edge_rise = rise + period - lag
    data_bar, edge_bar = rise + half + skew, edge_rise + half + skew
    columns = {"v(xlane.ckd)": steps(time, rise, rise + half), "v(xlane.cke)": steps(time, edge_rise, edge_rise + half),
               "v(xlane.ckdb)": steps(time, data_bar, data_bar + half - 2 * skew),
               "v(xlane.ckeb)": steps(time, edge_bar, edge_bar + half - 2 * skew)}

    # each slicer toggles on every one of its clock edges, rising after even and falling after odd ones
    for name, clock in (("d0", rise), ("d180", data_bar), ("e270", edge_rise), ("e90", edge_bar)):
        columns[f"v(xlane.{name})"] = steps(time, clock[::2] + ts_up, clock[1::2] + ts_down)
    td_i, td_ib, td_q, td_qb = td
    columns["v(xlane.ck4i)"] = steps(time, rise[::2] + td_i, rise[1::2] + td_ib)
    columns["v(xlane.ck4ib)"] = steps(time, rise[1::2] + td_ib, rise[2::2] + td_i)
    columns["v(xlane.ck4q)"] = steps(time, data_bar[::2] + td_q, data_bar[1::2] + td_qb)
    columns["v(xlane.ck4qb)"] = steps(time, data_bar[1::2] + td_qb, data_bar[2::2] + td_q)
    td_e, td_eb, td_eq, td_eqb = edge_td
    columns["v(xlane.ck4e)"] = steps(time, edge_rise[::2] + td_e, edge_rise[1::2] + td_eb)
    columns["v(xlane.ck4eb)"] = steps(time, edge_rise[1::2] + td_eb, edge_rise[2::2] + td_e)
    columns["v(xlane.ck4eq)"] = steps(time, edge_bar[::2] + td_eq, edge_bar[1::2] + td_eqb)
    columns["v(xlane.ck4eqb)"] = steps(time, edge_bar[1::2] + td_eqb, edge_bar[2::2] + td_eq)
    return time, columns


def test_capture_timing_known_delays():
    time, columns = margin_columns()
    ts, td = lane.capture_timing(time, columns, VDD, 0.3e-9)
    for name in ("d0", "d180", "e90", "e270"):
        assert ts[name] == pytest.approx((31.0, 35.0), abs=0.05)
    assert td["rise"] == pytest.approx((15.0, 17.0), abs=0.05)
    assert td["fall"] == pytest.approx((20.0, 22.0), abs=0.05)
    assert td["edge_rise"] == pytest.approx((11.0, 12.0), abs=0.05)
    assert td["edge_fall"] == pytest.approx((13.0, 14.0), abs=0.05)


def test_capture_timing_times_the_edge_phases_from_the_edge_clock():
    # the edge divider's phases follow cke, so moving cke against ckd must not move their td
    for lag in (10e-12, 50e-12):
        time, columns = margin_columns(lag=lag, edge_td=(18e-12, 19e-12, 9e-12, 10e-12))
        ts, td = lane.capture_timing(time, columns, VDD, 0.3e-9)
        assert td["edge_rise"] == pytest.approx((18.0, 19.0), abs=0.05)
        assert td["edge_fall"] == pytest.approx((9.0, 10.0), abs=0.05)


def test_capture_timing_keeps_the_phases_apart():
    # the ck4q phases are timed from ckd fall, so their delay must not take the ck4i phases' value
    time, columns = margin_columns(td=(25e-12, 26e-12, 12e-12, 13e-12))
    ts, td = lane.capture_timing(time, columns, VDD, 0.3e-9)
    assert td["rise"] == pytest.approx((25.0, 26.0), abs=0.05)
    assert td["fall"] == pytest.approx((12.0, 13.0), abs=0.05)


@pytest.mark.parametrize("skew", [1.5e-12, -1.0e-12])
def test_capture_timing_starts_at_each_clock_pin(skew):
    # a skewed complement must not add to ts or td, since the curves already place the complement
    time, columns = margin_columns(skew=skew)
    ts, td = lane.capture_timing(time, columns, VDD, 0.3e-9)
    for name in ("d0", "d180", "e90", "e270"):
        assert ts[name] == pytest.approx((31.0, 35.0), abs=0.05)
    assert td["rise"] == pytest.approx((15.0, 17.0), abs=0.05)
    assert td["fall"] == pytest.approx((20.0, 22.0), abs=0.05)


def test_capture_timing_needs_every_vector():
    time, columns = margin_columns()
    quiet = dict(columns, **{"v(xlane.e90)": np.zeros_like(time)})
    with pytest.raises(RuntimeError):
        lane.capture_timing(time, quiet, VDD, 0.3e-9)
    del columns["v(xlane.ck4qb)"]
    with pytest.raises(KeyError):
        lane.capture_timing(time, columns, VDD, 0.3e-9)


def test_clock_rise_known_answer():
    time = np.arange(0, 1e-9, 0.1e-12)
    tau = 20e-12 / np.log(9)
    phase = np.mod(time, lane.PERIOD)
    wave = np.where(phase < lane.PERIOD / 2, 1 - np.exp(-phase / tau), np.exp(-(phase - lane.PERIOD / 2) / tau))
    assert lane.clock_rise(time, wave, 0.2e-9) == pytest.approx(20e-12, rel=0.01)
    with pytest.raises(RuntimeError):
        lane.clock_rise(time, np.zeros_like(time) + np.linspace(0, 1, len(time)), 0.2e-9)


def bus_columns(early=-2e-12, late=9e-12, capture_side=None):
    """ck2 at 2 GHz and a bus whose bits change early or late about each ck2 fall."""
    period = 500e-12
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = 20e-12 + period * np.arange(-1, 9)
    falls = rises + period / 2
    columns = {"v(ck2)": steps(time, rises, falls)}
    for k in range(16):
        delay = early if k == 3 else late if k == 11 else 4e-12
        changes = falls[1::2] + delay if k % 2 else falls + delay
        ups, downs = changes[::2], changes[1::2]
        if capture_side is not None and k == 5:
            ups, downs = rises[2::2] + capture_side, rises[3::2] + capture_side
        columns[f"v(q{k})"] = steps(time, ups, downs)
    return time, columns


def test_bus_launch_known_delays():
    time, columns = bus_columns()
    low, high, count = lane.bus_launch(time, columns, VDD, 0.3e-9)
    assert low == pytest.approx(-2.0, abs=0.05)
    assert high == pytest.approx(9.0, abs=0.05)
    assert count > 40


def test_bus_launch_order_of_extremes():
    time, columns = bus_columns(early=12e-12, late=-3e-12)
    low, high, _ = lane.bus_launch(time, columns, VDD, 0.3e-9)
    assert (low, high) == pytest.approx((-3.0, 12.0), abs=0.05)


def test_bus_launch_on_the_capture_edge_fails():
    time, columns = bus_columns(capture_side=5e-12)
    with pytest.raises(RuntimeError):
        lane.bus_launch(time, columns, VDD, 0.3e-9)


def test_bus_launch_needs_a_clock_and_a_bus():
    time, columns = bus_columns()
    with pytest.raises(RuntimeError):
        lane.bus_launch(time, dict(columns, **{"v(ck2)": np.zeros_like(time)}), VDD, 0.3e-9)
    quiet = dict(columns, **{f"v(q{k})": np.zeros_like(time) for k in range(16)})
    with pytest.raises(RuntimeError):
        lane.bus_launch(time, quiet, VDD, 0.3e-9)
    del columns["v(q7)"]
    with pytest.raises(KeyError):
        lane.bus_launch(time, columns, VDD, 0.3e-9)


# edge decisions left unresolved, and the ck2 rank's spans

def test_edge_resolution_known_answer():
    small = {(0.001, 1): 45.0, (0.010, 1): 45.0 - 4.0 * np.log(10),
             (0.001, -1): 50.0, (0.010, -1): 50.0 - 5.0 * np.log(10)}
    early = {"e90": np.full((64, 33), 20.0), "e270": np.full((64, 33), 25.0)}
    ts = {"e90": (20.0, 50.0), "e270": (20.0, 50.0)}
    found = lane.edge_resolution(early, ts, small, 0.2, 0.02, 2.0)
    assert found["edge_capture_available_ps"] == pytest.approx(70.0)
    assert found["edge_regeneration_rise_ps"] == pytest.approx(4.0)
    assert found["edge_regeneration_fall_ps"] == pytest.approx(5.0)
    # the falling decision leaves 20 ps = 4 tau: 1 mV / e^4 within a density of 1 / (0.02 V/ps 2 ps sqrt(2 pi))
    worst = 2 * 1e-3 * np.exp(-4.0) / (0.02 * 2.0 * np.sqrt(2 * np.pi))
    assert found["edge_unresolved_log10"] == pytest.approx(np.log10(worst), abs=1e-6)
    # the other polarity slower picks that one instead
    swapped = {(level, -polarity): value for (level, polarity), value in small.items()}
    assert lane.edge_resolution(early, ts, swapped, 0.2, 0.02, 2.0)["edge_unresolved_log10"] == pytest.approx(
        np.log10(worst), abs=1e-6)


def test_rank2_spans_known_answer():
    time = np.arange(0, 3e-9, 0.25e-12)
    # first-rank changes every 250 ps from 100 ps; ck2 and ck2b rise 60 ps after alternate changes
    changes = 100e-12 + 250e-12 * np.arange(12)
    clocks = changes + 60e-12
    columns = {"v(ck2)": steps(time, clocks[0::2], clocks[0::2] + 250e-12),
               "v(ck2b)": steps(time, clocks[1::2], clocks[1::2] + 250e-12)}
    for demux, shift in (("xdme90", 0.0), ("xdme270", -20e-12)):
        columns[f"v(xlane.{demux}.a1)"] = steps(time, changes[0::2] + shift, changes[1::2] + shift)
        columns[f"v(xlane.{demux}.b2)"] = steps(time, changes[1::2] + shift, changes[2::2] + shift)
    found = lane.rank2_spans(time, columns, VDD, 0.05e-9)
    assert found["e90"] == pytest.approx((60.0, 190.0), abs=0.1)
    assert found["e270"] == pytest.approx((80.0, 170.0), abs=0.1)
    del columns["v(xlane.xdme270.b2)"]
    with pytest.raises(KeyError):
        lane.rank2_spans(time, columns, VDD, 0.05e-9)
