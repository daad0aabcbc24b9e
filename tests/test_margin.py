import math

import numpy as np
import pytest

from model import margin, synthetic
from model.histogram import PhaseHistogram
from model.stateye import PhaseCurve
from model.timedomain import LaneModel, OffsetRecord

BITS = 1_048_576
LIMIT = 0xFFFF


def test_counts_to_line_ber():
    offsets, ber = margin.scan_ber({4: 30, 5: 0, 6: 3_000}, BITS, 3, LIMIT)
    assert list(offsets) == [4, 5, 6]
    assert ber == pytest.approx([10 / BITS, 0.0, 1_000 / BITS])


def test_count_unit_is_taken_as_given():
    counts = {4: 30, 5: 0, 6: 300}
    assert margin.scan_ber(counts, BITS, 1, LIMIT)[1] == pytest.approx([30 / BITS, 0.0, 300 / BITS])
    assert margin.scan_ber(counts, BITS, 3, LIMIT)[1] == pytest.approx([10 / BITS, 0.0, 100 / BITS])


@pytest.mark.parametrize("unit", [0, -3, 1.5, "3", None, True])
def test_count_unit_must_be_a_count(unit):
    with pytest.raises(margin.MarginError):
        margin.scan_ber({4: 3}, BITS, unit, LIMIT)


@pytest.mark.parametrize("counts", [{}, {4: 3, 6: 3}, {4: 3, 5: -1}, {4: 3, 5: "12"}, {4: 3, 5: 1.5},
                                    {4: 3, 5: None}, {4: True, 5: 0}, {4: 3, 5: LIMIT + 1},
                                    {4: 3_000_000, 5: 0}])
def test_garbled_or_missing_counts_fail(counts):
    with pytest.raises(margin.MarginError):
        margin.scan_ber(counts, BITS, 3, LIMIT)


@pytest.mark.parametrize("bits", [0, -16, 1.5e6, None])
def test_bits_must_be_a_count(bits):
    with pytest.raises(margin.MarginError):
        margin.scan_ber({4: 0}, bits, 3, LIMIT)


@pytest.mark.parametrize("limit", [0, -1, 65535.0, "65535", None, True])
def test_count_limit_must_be_a_count(limit):
    with pytest.raises(margin.MarginError):
        margin.scan_ber({4: 0}, BITS, 1, limit)
    with pytest.raises(margin.MarginError):
        margin.saturated({4: 0}, limit)
    with pytest.raises(margin.MarginError):
        margin.ceiling_log10(BITS, 1, limit)


def test_a_count_at_the_limit_is_taken_at_the_saturation_rate():
    offsets, ber = margin.scan_ber({3: LIMIT, 4: 12, 5: 0, 6: LIMIT}, BITS, 1, LIMIT)
    assert ber == pytest.approx([LIMIT / BITS, 12 / BITS, 0.0, LIMIT / BITS])
    assert margin.saturated({3: LIMIT, 4: 12, 5: 0, 6: LIMIT}, LIMIT) == [3, 6]
    assert margin.saturated({4: 12, 5: 0}, LIMIT) == []


def test_ceiling_is_the_saturation_rate():
    # 65,535 over 1,048,576 bits is 6.25 %, and with three counts a line error a third of it
    assert margin.ceiling_log10(BITS, 1, LIMIT) == pytest.approx(math.log10(65535 / 1048576))
    assert 10 ** margin.ceiling_log10(BITS, 1, LIMIT) == pytest.approx(0.0625, abs=1e-5)
    assert margin.ceiling_log10(BITS, 3, LIMIT) == pytest.approx(math.log10(65535 / 3 / 1048576))
    assert margin.ceiling_log10(262_144, 1, LIMIT) == pytest.approx(math.log10(0.25), abs=1e-4)


@pytest.mark.parametrize("bits, unit", [(0, 1), (1.5e6, 1), (BITS, 0), (BITS, 1.0), (BITS, None)])
def test_ceiling_needs_bits_and_a_unit(bits, unit):
    with pytest.raises(margin.MarginError):
        margin.ceiling_log10(bits, unit, LIMIT)


def test_a_ceiling_at_or_under_the_target_fails():
    # a count that saturates at 1e-4 or below could not be told from a passing code
    with pytest.raises(margin.MarginError):
        margin.ceiling_log10(10 ** 9, 1, 100_000)
    with pytest.raises(margin.MarginError):
        margin.ceiling_log10(2 ** 30, 1, LIMIT)


def test_zero_count_sits_at_half_an_error():
    assert margin.floored_log_ber([0.0, 1e-3], 1000) == pytest.approx([math.log10(5e-4), -3.0])


def test_model_floor_moves_an_edge_by_the_computed_amount():
    # 100,000 bits a code put the floor at log10(5e-6) = -5.301; the model's code 2 at -9 is raised
    # to it, so the low crossing towards -2 at code 1 moves from 5/7 to 1.301/3.301 of a code
    offsets = [0, 1, 2, 3, 4, 5, 6]
    log_ber = [-1.0, -2.0, -9.0, -9.5, -9.0, -3.0, -1.0]
    floor = math.log10(5e-6)
    assert margin.floor_log10(100_000) == pytest.approx(floor)
    raw = margin.bathtub_edges(offsets, log_ber)
    floored = margin.bathtub_edges(offsets, margin.floored_model(log_ber, 100_000))
    assert raw == pytest.approx((2 - 5 / 7, 4 + 5 / 6))
    assert floored[0] == pytest.approx(2 - (-4 - floor) / (-2 - floor))
    assert floored[1] == pytest.approx(4 + (-4 - floor) / (-3 - floor))
    assert floored[0] - raw[0] == pytest.approx(0.320, abs=0.001)
    assert raw[1] - floored[1] == pytest.approx(0.268, abs=0.001)


def test_floor_leaves_a_model_code_above_it_alone():
    floor = margin.floor_log10(100_000)
    assert margin.floored_model([-5.0, -9.0, -2.0], 100_000) == pytest.approx([-5.0, floor, -2.0])
    assert margin.floored_model([-9.0, -5.0, -2.0], 100_000) == pytest.approx([floor, -5.0, -2.0])


def test_floored_scan_and_model_give_like_edges():
    # a scan with no error at its inner codes and a model far under the floor there cross alike
    bits = 262_144
    offsets = [1, 2, 3, 4, 5]
    scan = margin.floored_log_ber([3e-2, 2e-3, 0.0, 0.0, 0.0], bits)
    model = margin.floored_model(np.log10([3e-2, 2e-3, 1e-12, 1e-20, 1e-25]), bits)
    assert scan == pytest.approx(model)
    assert margin.bathtub_edges(offsets, scan) == pytest.approx(margin.bathtub_edges(offsets, model))


def test_ceiling_moves_an_edge_by_the_computed_amount():
    # a saturated count at code 0 sits at log10(65535 / 2^20) = -1.204 and the model's code there at -0.5;
    # with the floor at log10(0.5 / 2^20) = -6.322 at code 1 the low crossing of -4 lies a fraction
    # 2.322/5.822 of a code out without the ceiling and 2.322/5.118 with it, 0.0549 codes further out
    offsets = [0, 1, 2, 3, 4]
    ceiling = margin.ceiling_log10(BITS, 1, LIMIT)
    floor = margin.floor_log10(BITS)
    model = margin.floored_model([-0.5, -12.0, -14.0, -12.0, -0.5], BITS)
    raw = margin.bathtub_edges(offsets, model)
    capped = margin.bathtub_edges(offsets, margin.capped(model, ceiling))
    assert raw == pytest.approx((1 - (-4 - floor) / (-0.5 - floor), 3 + (-4 - floor) / (-0.5 - floor)))
    assert capped == pytest.approx((1 - (-4 - floor) / (ceiling - floor), 3 + (-4 - floor) / (ceiling - floor)))
    assert raw[0] - capped[0] == pytest.approx(0.0549, abs=0.0002)
    assert capped[1] - raw[1] == pytest.approx(0.0549, abs=0.0002)

    # the scan with both end codes saturated gives the capped model's edges
    _, ber = margin.scan_ber({0: LIMIT, 1: 0, 2: 0, 3: 0, 4: LIMIT}, BITS, 1, LIMIT)
    scan = margin.capped(margin.floored_log_ber(ber, BITS), ceiling)
    assert margin.bathtub_edges(offsets, scan) == pytest.approx(capped)


@pytest.mark.parametrize("above", ["low", "high"])
def test_ceiling_cuts_only_the_code_above_it(above):
    ceiling = margin.ceiling_log10(BITS, 1, LIMIT)
    low, high = (-0.3, -2.0) if above == "low" else (-2.0, -0.3)
    capped = margin.capped([low, -9.0, high], ceiling)
    expected = [ceiling, -9.0, -2.0] if above == "low" else [-2.0, -9.0, ceiling]
    assert capped == pytest.approx(expected)


@pytest.mark.parametrize("log_ber, ceiling", [([-3.0, float("nan")], -1.2), ([[-3.0, -4.0]], -1.2),
                                              ([-3.0, -4.0], float("nan")), ([-3.0, float("inf")], -1.2)])
def test_garbled_input_to_the_ceiling_fails(log_ber, ceiling):
    with pytest.raises(margin.MarginError):
        margin.capped(log_ber, ceiling)


@pytest.mark.parametrize("log_ber", [[-3.0, float("nan")], [-3.0, 0.5], [[-3.0, -4.0]]])
def test_garbled_model_bathtub_fails(log_ber):
    with pytest.raises(margin.MarginError):
        margin.floored_model(log_ber, BITS)


@pytest.mark.parametrize("bits", [0, -5, 2.5, None, True])
def test_floor_needs_a_bit_count(bits):
    with pytest.raises(margin.MarginError):
        margin.floor_log10(bits)
    with pytest.raises(margin.MarginError):
        margin.floored_model([-5.0, -3.0], bits)


def test_edges_interpolate_in_log_ber():
    # low side: -2 at 2, -6 at 3, so -4 is half way; high side: -5 at 7, -3 at 8, so -4 is half way
    offsets = [1, 2, 3, 4, 5, 6, 7, 8, 9]
    log_ber = [-1, -2, -6, -9, -9, -8, -5, -3, -1]
    assert margin.bathtub_edges(offsets, log_ber) == pytest.approx((2.5, 7.5))
    assert margin.width(margin.bathtub_edges(offsets, log_ber)) == pytest.approx(5.0)

    # a crossing a quarter of the way: -4 from -5 at 7 towards -1 at 8
    log_ber = [-1, -2, -6, -9, -9, -8, -5, -1, -1]
    assert margin.bathtub_edges(offsets, log_ber)[1] == pytest.approx(7.25)


def test_unresolved_side_gives_none():
    offsets = np.arange(0, 8)
    high_open = [-1, -3, -6, -8, -8, -7, -6, -5]
    low_open = high_open[::-1]
    low, high = margin.bathtub_edges(offsets, high_open)
    assert high is None and low == pytest.approx(1 + 1 / 3)
    low, high = margin.bathtub_edges(offsets, low_open)
    assert low is None and high == pytest.approx(6 - 1 / 3)
    assert margin.width((None, 5.0)) is None
    assert margin.width_error((1.0, None), (1.0, 5.0)) is None
    assert margin.width_error((1.0, 5.0), (None, 5.0)) is None


def test_shut_or_bad_bathtub_fails():
    with pytest.raises(margin.MarginError):
        margin.bathtub_edges([1, 2, 3], [-3, -2, -1])
    with pytest.raises(margin.MarginError):
        margin.bathtub_edges([1, 2, 3], [-3, float("nan"), -1])
    with pytest.raises(margin.MarginError):
        margin.bathtub_edges([1, 3, 2], [-1, -6, -1])
    with pytest.raises(margin.MarginError):
        margin.bathtub_edges([1, 2], [-1])


@pytest.mark.parametrize("wider", ["scan", "model"])
def test_width_error_is_a_magnitude_in_either_order(wider):
    narrow, broad = (3.0, 20.0), (2.0, 22.5)
    scan, model = (broad, narrow) if wider == "scan" else (narrow, broad)
    assert margin.width_error(scan, model) == pytest.approx(3.5)


def test_phase_errors_take_each_slicer_from_its_own_reference():
    record = {10: OffsetRecord(PhaseHistogram.of([100.0, 100.0, 101.0]), PhaseHistogram.of([150.0, 150.0, 150.0]), 3),
              11: OffsetRecord(PhaseHistogram.of([102.0]), PhaseHistogram.of([151.0]), 1)}
    errors = margin.phase_errors(record, [10, 11], [100.0, 102.0], [149.0, 152.0])
    # D0 errors 0, 0, 1, 0 and D180 errors 1, 1, 1, -1, at bin centres 0.025 ps off
    assert errors.total == 8
    centres, weights = errors.points()
    assert centres == pytest.approx([-0.975, 0.025, 1.025], abs=1e-9)
    assert weights == pytest.approx([1 / 8, 3 / 8, 4 / 8])


def test_phase_errors_fold_across_a_bit():
    record = {5: OffsetRecord(PhaseHistogram.of([10.0]), PhaseHistogram(), 1)}
    errors = margin.phase_errors(record, [5], [10.0 + 62.5 - 0.5], [0.0])
    assert errors.mean_ps() == pytest.approx(0.525, abs=1e-9)


def test_phase_errors_need_a_reference_and_a_phase():
    record = {5: OffsetRecord(PhaseHistogram.of([10.0]), PhaseHistogram(), 1)}
    with pytest.raises(margin.MarginError):
        margin.phase_errors(record, [6], [10.0], [0.0])
    with pytest.raises(margin.MarginError):
        margin.phase_errors({5: OffsetRecord()}, [5], [10.0], [0.0])


def test_convolved_bathtub_moves_the_late_edge():
    # steep sides at 20 and 80 ps on a 2.5 ps grid of offsets, then half of the phases 3 ps late:
    # offset 31 (77.5 ps) now sees 0.05 from its late half, so the edge moves one code earlier
    phases = np.linspace(0, 100, 1001)
    log_ber = np.where((phases > 20) & (phases < 80), -12.0, -1.0)
    curve = PhaseCurve(phases, log_ber)
    errors = PhaseHistogram.of([0.01, 3.01])
    offsets = np.arange(0, 41)
    d0 = offsets * 2.5
    plain = margin.statistical_bathtub(curve, d0, d0)
    late = margin.statistical_bathtub(curve.convolved(errors), d0, d0)
    assert margin.bathtub_edges(offsets, plain)[1] == pytest.approx(31 + 8 / 11, abs=0.01)
    assert late[31] == pytest.approx(math.log10(0.05), abs=0.01)
    assert margin.bathtub_edges(offsets, late)[1] == pytest.approx(30 + 8 / (12 + math.log10(0.05)), abs=0.01)


def test_model_records_each_offset_and_slicer():
    model = LaneModel(synthetic.rectangle(100.0))
    edge, data = model.centred_codes()
    for _ in range(4):
        model.word(edge, data)
    model.start_record()
    for _ in range(5):
        model.word(edge, data)
    for _ in range(3):
        model.word((edge + 1) % 64, data)
    record = model.stop_record()
    assert sorted(record) == [15, 16]
    assert record[16].words == 5 and record[16].bits == 80
    assert record[16].d0.total == 5 and record[16].d180.total == 5
    assert record[15].words == 3
    assert record[16].errors == 0
    assert model.histogram().total == 24

    # D180 lies one UI less the clock's high time from D0
    high = (model.blocks.data_fall_ps[data] - model.blocks.data_rise_ps[data]) % 125
    assert record[16].d180.mean_ps() - record[16].d0.mean_ps() == pytest.approx(high - 62.5, abs=1.0)

    again = OffsetRecord.from_dict(record[16].to_dict())
    assert again.words == 5 and again.d0.total == 5
    with pytest.raises(RuntimeError):
        model.stop_record()
    with pytest.raises(ValueError):
        OffsetRecord.from_dict({"d0": {}, "words": 1})


def test_histogram_takes_counts():
    histogram = PhaseHistogram(0.5)
    histogram.add([1.1, 2.2, 1.2], np.array([3, 1, 2]))
    assert histogram.total == 6
    assert histogram.mean_ps() == pytest.approx((5 * 1.25 + 2.25) / 6)
    for counts in ([1, 2], [1.5, 1, 1], [-1, 1, 1]):
        with pytest.raises(ValueError):
            histogram.add([1.1, 2.2, 1.2], np.array(counts))


def test_static_delay_gives_the_same_words_as_the_full_delay():
    blocks = synthetic.rectangle(100.0)
    quick, full = LaneModel(blocks, seed=5), LaneModel(blocks, seed=5)
    full._delay_at = full.jitter.delay_at
    edge, data = quick.centred_codes()
    for step in range(300):
        codes = (edge + step // 10) % 64, (data + step // 10) % 64
        assert quick.word(*codes) == full.word(*codes)
    assert quick.histogram().counts.tolist() == full.histogram().counts.tolist()


def test_recorded_bathtub_averages_each_code_over_its_own_phases():
    # BER 1e-2 beyond 80 ps and 1e-12 inside; offset 3 has a quarter of its D0 phases beyond
    phases = np.linspace(0, 100, 1001)
    curve = PhaseCurve(phases, np.where(phases < 80, -12.0, -2.0))
    record = {2: OffsetRecord(PhaseHistogram.of([50.0] * 4), PhaseHistogram.of([50.0] * 4), 4),
              3: OffsetRecord(PhaseHistogram.of([50.0, 50.0, 50.0, 90.0]), PhaseHistogram.of([50.0] * 4), 4)}
    log_ber = margin.recorded_bathtub(curve, record, [2, 3])
    assert log_ber[0] == pytest.approx(-12.0, abs=1e-6)
    assert log_ber[1] == pytest.approx(math.log10((0.25e-2 + 0.75e-12 + 1e-12) / 2), abs=1e-6)

    swapped = {3: OffsetRecord(record[3].d180, record[3].d0, 4)}
    assert margin.recorded_bathtub(curve, swapped, [3]) == pytest.approx(log_ber[1:])


def test_recorded_bathtub_needs_every_offset_and_both_slicers():
    phases = np.linspace(0, 100, 1001)
    curve = PhaseCurve(phases, np.full(len(phases), -12.0))
    record = {2: OffsetRecord(PhaseHistogram.of([50.0]), PhaseHistogram(), 1)}
    with pytest.raises(margin.MarginError):
        margin.recorded_bathtub(curve, record, [2])
    with pytest.raises(margin.MarginError):
        margin.recorded_bathtub(curve, record, [3])
