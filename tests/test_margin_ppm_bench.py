import math
from types import SimpleNamespace

import numpy as np
import pytest

from agarin import bring_up, margin_ppm_bench
from agarin.model_bench import BenchError
from model import margin, synthetic
from model.histogram import PhaseHistogram
from model.stateye import PhaseCurve
from model.timedomain import OffsetRecord

BITS = 262_144
FLOOR = math.log10(0.5 / BITS)
CEILING = math.log10(0xFFFF / BITS)
CODE_PS = 125 / 64


def test_walks_start_three_codes_inside_each_edge():
    placed = margin_ppm_bench.windows((2.26, 27.79), (0, 30))
    assert placed["low"] == ((0, 5), 5)
    assert placed["high"] == ((25, 30), 25)


def test_walks_follow_the_edges_of_a_narrow_eye():
    placed = margin_ppm_bench.windows((8.6, 19.4), (0, 30))
    assert placed["low"] == ((0, 12), 12)
    assert placed["high"] == ((16, 30), 16)


@pytest.mark.parametrize("edges", [(None, 27.8), (2.3, None), (10.0, 14.0), (-3.4, 27.8), (2.3, 33.6)])
def test_walks_that_cannot_be_placed_fail(edges):
    with pytest.raises(BenchError):
        margin_ppm_bench.windows(edges, (0, 30))


def test_each_side_takes_its_own_edge():
    # low walk: -1 at 1, -2.5 at 2, floor above; high walk mirrored with -3 and -1
    low = [-1.0, -2.5, FLOOR, FLOOR, FLOOR]
    high = [FLOOR, FLOOR, FLOOR, -3.0, -1.0]
    assert margin_ppm_bench.side_edge([1, 2, 3, 4, 5], low, "low") == pytest.approx(3 - (-4 - FLOOR) / (-2.5 - FLOOR))
    assert margin_ppm_bench.side_edge([24, 25, 26, 27, 28], high, "high") == pytest.approx(
        26 + (-4 - FLOOR) / (-3 - FLOOR))
    assert margin_ppm_bench.side_edge([1, 2, 3, 4, 5], low[::-1], "low") is None
    assert margin_ppm_bench.side_edge([24, 25, 26, 27, 28], high[::-1], "high") is None


@pytest.mark.parametrize("side", ["middle", "", None])
def test_unknown_side_fails(side):
    with pytest.raises(BenchError):
        margin_ppm_bench.side_edge([1, 2, 3], [-1.0, FLOOR, FLOOR], side)


def test_a_walk_that_never_passes_fails():
    with pytest.raises(margin.MarginError):
        margin_ppm_bench.side_edge([1, 2, 3], [-1.0, -2.0, -3.0], "low")


def walks(low_scan, low_model, high_scan, high_model):
    low_offsets, high_offsets = np.arange(1, 6), np.arange(24, 29)
    return {"low": (low_offsets, np.array(low_scan), np.array(low_model)),
            "high": (high_offsets, np.array(high_scan), np.array(high_model))}


def test_widths_from_the_two_walks():
    # scan edges 2.5 and 26.5 (half way from -6 to -2), model edges 2.75 and 26.25 (a quarter from -5 to -1)
    given = walks([-1.0, -2.0, -6.0, FLOOR, FLOOR], [-1.0, -1.0, -5.0, FLOOR, FLOOR],
                  [FLOOR, FLOOR, -6.0, -2.0, -1.0], [FLOOR, FLOOR, -5.0, -1.0, -1.0])
    scan_edges, model_edges, error = margin_ppm_bench.compare(given)
    assert scan_edges == pytest.approx((2.5, 26.5))
    assert model_edges == pytest.approx((2.75, 26.25))
    assert error == pytest.approx(0.5)


@pytest.mark.parametrize("wider", ["scan", "model"])
def test_width_error_is_a_magnitude_in_either_order(wider):
    wide_low, narrow_low = [-1.0, -2.0, -6.0, FLOOR, FLOOR], [-1.0, -1.0, -5.0, FLOOR, FLOOR]
    wide_high, narrow_high = [FLOOR, FLOOR, -6.0, -2.0, -1.0], [FLOOR, FLOOR, -5.0, -1.0, -1.0]
    if wider == "scan":
        given = walks(wide_low, narrow_low, wide_high, narrow_high)
    else:
        given = walks(narrow_low, wide_low, narrow_high, wide_high)
    assert margin_ppm_bench.compare(given)[2] == pytest.approx(0.5)


@pytest.mark.parametrize("which", ["low scan", "low model", "high scan", "high model"])
def test_an_unresolved_edge_stops_the_bench(which):
    passing = [FLOOR] * 5
    low_scan, low_model = [-1.0, -2.0, -6.0, FLOOR, FLOOR], [-1.0, -3.0, -7.0, FLOOR, FLOOR]
    high_scan, high_model = [FLOOR, FLOOR, -6.0, -2.0, -1.0], [FLOOR, FLOOR, -5.0, -3.0, -1.0]
    values = {"low scan": low_scan, "low model": low_model, "high scan": high_scan, "high model": high_model}
    values[which] = passing
    with pytest.raises(BenchError, match="unresolved"):
        margin_ppm_bench.compare(walks(*values.values()))


def manual_result(**change):
    values = dict(reads={"CONTROL": bring_up.RUN | bring_up.MANUAL, "MANUAL_OFFSET": 5}, data_offset=5, cause=0,
                  cause_name="none")
    values.update(change)
    return SimpleNamespace(**values)


def test_manual_home_reads_back():
    margin_ppm_bench.check_manual(manual_result(), 5)


@pytest.mark.parametrize("change", [
    {"reads": {"CONTROL": bring_up.RUN, "MANUAL_OFFSET": 5}},
    {"reads": {"MANUAL_OFFSET": 5}},
    {"reads": {"CONTROL": bring_up.RUN | bring_up.MANUAL, "MANUAL_OFFSET": 16}},
    {"reads": {"CONTROL": bring_up.RUN | bring_up.MANUAL}},
    {"data_offset": 4},
    {"cause": 7, "cause_name": "reference time-out"},
    {"cause": 3, "cause_name": "sync time-out"},
])
def test_a_wrong_manual_read_back_fails(change):
    with pytest.raises(BenchError):
        margin_ppm_bench.check_manual(manual_result(**change), 5)


def v_eye():
    # log10 BER rises 2 a ps from -30 at 100 ps
    phases = np.linspace(0.0, 200.0, 2001)
    return SimpleNamespace(curve=PhaseCurve(phases, np.clip(-30.0 + 2.0 * np.abs(phases - 100.0), -30.0, 0.0)))


def test_walk_bathtubs_take_the_count_unit_and_floor_both_alike():
    eye = v_eye()
    record = {offset: OffsetRecord(PhaseHistogram.of([phase] * 4), PhaseHistogram.of([phase] * 4), 4)
              for offset, phase in ((3, 100.0), (4, 112.0), (5, 114.0))}
    result = SimpleNamespace(scan_counts={3: 0, 4: 6, 5: 3 * 2621})
    offsets, scan_log, model_log, model_raw, full = margin_ppm_bench.walk_bathtubs(eye, result, record, BITS)
    unit = bring_up.SCAN_ERRORS_PER_LINE_ERROR
    assert list(offsets) == [3, 4, 5]
    assert scan_log == pytest.approx([FLOOR, math.log10(6 / unit / BITS), math.log10(3 * 2621 / unit / BITS)])
    assert model_raw == pytest.approx([-30.0, -6.0, -2.0], abs=0.11)
    assert model_log == pytest.approx([FLOOR, FLOOR, -2.0], abs=0.11)
    assert full == []


def test_walk_bathtubs_cap_both_at_a_saturated_count():
    # offset 6 sits at 115 ps, where the eye gives 1e0; the count saturates at 65,535 of 262,144 bits
    eye = v_eye()
    record = {offset: OffsetRecord(PhaseHistogram.of([phase] * 4), PhaseHistogram.of([phase] * 4), 4)
              for offset, phase in ((4, 100.0), (5, 112.0), (6, 115.0))}
    result = SimpleNamespace(scan_counts={4: 0, 5: 6, 6: 0xFFFF})
    offsets, scan_log, model_log, model_raw, full = margin_ppm_bench.walk_bathtubs(eye, result, record, BITS)
    assert full == [6]
    assert scan_log[2] == pytest.approx(CEILING)
    assert model_raw[2] == pytest.approx(0.0, abs=0.01)
    assert model_log[2] == pytest.approx(CEILING)
    assert CEILING == pytest.approx(math.log10(0.25), abs=1e-4)


def test_walk_bathtubs_fail_on_a_count_above_the_limit():
    record = {offset: OffsetRecord(PhaseHistogram.of([100.0]), PhaseHistogram.of([100.0]), 1) for offset in (3, 4)}
    with pytest.raises(margin.MarginError):
        margin_ppm_bench.walk_bathtubs(v_eye(), SimpleNamespace(scan_counts={3: 0, 4: 0x10000}), record, BITS)


def pilot_of(low, high, counts):
    return SimpleNamespace(scan_range=(low, high), scan_counts=counts)


def test_homes_that_passed_in_the_pilot():
    placed = margin_ppm_bench.windows((2.26, 27.79), (0, 30))
    counts = {offset: 0 for offset in range(2, 29)}
    counts.update({2: 40, 28: 33})
    margin_ppm_bench.check_homes(placed, pilot_of(2, 28, counts))


@pytest.mark.parametrize("side", ["low", "high"])
def test_a_home_with_errors_in_the_pilot_fails(side):
    placed = margin_ppm_bench.windows((2.26, 27.79), (0, 30))
    counts = {offset: 0 for offset in range(2, 29)}
    counts[5 if side == "low" else 25] = 1
    with pytest.raises(BenchError, match=side):
        margin_ppm_bench.check_homes(placed, pilot_of(2, 28, counts))


@pytest.mark.parametrize("low, high", [(6, 28), (2, 24)])
def test_a_home_outside_the_pilot_walk_fails(low, high):
    placed = margin_ppm_bench.windows((2.26, 27.79), (0, 30))
    counts = {offset: 0 for offset in range(low, high + 1)}
    with pytest.raises(BenchError):
        margin_ppm_bench.check_homes(placed, pilot_of(low, high, counts))


def test_walk_bathtubs_need_a_record_at_every_code():
    record = {3: OffsetRecord(PhaseHistogram.of([100.0]), PhaseHistogram.of([100.0]), 1)}
    with pytest.raises(margin.MarginError):
        margin_ppm_bench.walk_bathtubs(v_eye(), SimpleNamespace(scan_counts={3: 0, 4: 1}), record, BITS)


def test_pilot_places_the_eye_about_its_lock():
    # ideal interpolators (125/64 ps a code) and D0 at the bottom of the V at the home offset: each edge
    # lies where the floored bathtub crosses 1e-4 between codes 6 and 7 from home
    blocks = synthetic.rectangle(100.0)
    trace = SimpleNamespace(edge_code=np.array([30, 31, 31, 31]), state=np.array([bring_up.SCAN] * 4))
    result = SimpleNamespace(data_offset=15, trace=trace)
    record = {15: OffsetRecord(PhaseHistogram.of([100.0] * 4), PhaseHistogram.of([100.0] * 4), 4)}
    (low, high), edge_code = margin_ppm_bench.pilot_edges(blocks, v_eye(), result, record, BITS, CEILING)
    inside = max(-30.0 + 2.0 * 6 * CODE_PS, FLOOR)
    outside = -30.0 + 2.0 * 7 * CODE_PS
    reach = 6 + (-4 - inside) / (outside - inside)
    assert edge_code == 31
    assert low == pytest.approx(15 - reach, abs=0.03)
    assert high == pytest.approx(15 + reach, abs=0.03)
