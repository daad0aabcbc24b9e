import json
from types import SimpleNamespace

import numpy as np
import pytest

from agarin import bring_up, codes, margin_bench
from agarin.model_bench import BenchError
from model.histogram import PhaseHistogram
from model.timedomain import OffsetRecord


def test_clamp_is_the_reset_clamp_that_the_capture_rows_hold():
    clamp, reason = margin_bench.scan_clamp("tt", {})
    assert clamp == codes.CLAMP
    assert "capture_early" in reason


def test_clamp_at_other_corners_is_the_reset_clamp():
    assert margin_bench.scan_clamp("ff_cold", {})[0] == codes.CLAMP


def test_clamp_from_the_environment():
    assert margin_bench.scan_clamp("tt", {"AGARIN_MARGIN_CLAMP": "0,32"})[0] == (0, 32)
    for text in ("0-32", "0,32,1", "32,0", "0,64"):
        with pytest.raises((BenchError, ValueError)):
            margin_bench.scan_clamp("tt", {"AGARIN_MARGIN_CLAMP": text})


def test_dwell_exponent():
    assert margin_bench.scan_exponent({}) == (16, "")
    assert margin_bench.scan_exponent({"AGARIN_SCAN_EXPONENT": "10"})[0] == 10
    for text in ("ten", "0", "32"):
        with pytest.raises(BenchError):
            margin_bench.scan_exponent({"AGARIN_SCAN_EXPONENT": text})


def record_of(words):
    return {offset: OffsetRecord(PhaseHistogram.of([1.0] * count), PhaseHistogram.of([2.0] * count), count)
            for offset, count in words.items()}


def write_result(folder, record, finished=True):
    data = {"scan_record": {str(offset): entry.to_dict() for offset, entry in record.items()},
            "scan_finished": finished}
    (folder / "result.json").write_text(json.dumps(data))


def test_scan_record_reads_back(tmp_path):
    write_result(tmp_path, record_of({4: 3, 5: 2}))
    record, finished = margin_bench.scan_record(tmp_path)
    assert finished and sorted(record) == [4, 5] and record[5].words == 2 and record[4].d180.total == 3


@pytest.mark.parametrize("text", [None, "{}", "not json", '{"scan_record": {"4": {"d0": 1}}, "scan_finished": true}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "result.json").write_text(text)
    with pytest.raises(BenchError):
        margin_bench.scan_record(tmp_path)


def result_of(**change):
    values = dict(state=bring_up.TRACK, cal_fail=False, locked=True, scan_words=1000, scan_range=(3, 6),
                  data_offset=4, state_name="track", cause=0, cause_name="none",
                  scan_counts={3: 900, 4: 0, 5: 0, 6: 700},
                  reads={"SCAN_SETUP": 4, "OFFSET_CLAMP": bring_up.clamp_word((0, 30)),
                         "GAINS": bring_up.gains_word(**margin_bench.GAINS)})
    values.update(change)
    return SimpleNamespace(**values)


def test_a_good_run_passes():
    margin_bench.check_run(result_of(), (0, 30), 4, record_of({3: 30, 4: 40, 5: 24, 6: 24}), True)


def test_a_cause_left_by_centring_passes():
    # a probe's sync time-out during a passing centring stays in STATUS, and the scan does not clear it
    margin_bench.check_run(result_of(cause=3, cause_name="sync time-out"), (0, 30), 4,
                           record_of({3: 30, 4: 40, 5: 24, 6: 24}), True)


def test_a_reference_time_out_fails():
    with pytest.raises(BenchError, match="reference"):
        margin_bench.check_run(result_of(cause=7, cause_name="reference time-out"), (0, 30), 4,
                               record_of({3: 30, 4: 40, 5: 24, 6: 24}), True)


@pytest.mark.parametrize("change, words, finished", [
    ({"state": bring_up.FAILED}, None, True),
    ({"cal_fail": True}, None, True),
    ({}, None, False),
    ({"reads": {"SCAN_SETUP": 16, "OFFSET_CLAMP": 0x1E00, "GAINS": 0x0C42}}, None, True),
    ({"scan_range": (3, 31)}, None, True),
    ({"data_offset": 7}, None, True),
    ({"scan_counts": {3: 900, 4: 0, 6: 700}}, None, True),
    ({}, {3: 30, 4: 40, 5: 23, 6: 24}, True),
    ({}, {3: 30, 4: 40, 6: 24}, True),
])
def test_a_bad_run_fails(change, words, finished):
    record = record_of(words or {3: 30, 4: 40, 5: 24, 6: 24})
    with pytest.raises(BenchError):
        margin_bench.check_run(result_of(**change), (0, 30), 4, record, finished)


def test_edge_code_of_the_scan():
    trace = SimpleNamespace(edge_code=np.array([9, 12, 12, 13, 12, 12, 13, 13, 9]),
                            state=np.array([3, 4, 4, 4, 4, 4, 4, 3, 3]))
    assert margin_bench.scan_edge_code(trace) == 12
    trace.state = np.array([3] * 9)
    with pytest.raises(BenchError):
        margin_bench.scan_edge_code(trace)


def bathtub_eye():
    phases = np.linspace(600.0, 860.0, 261)
    log_ber = np.clip(-40 + 2.0 * np.abs(phases - 730.0), -40, 0)
    curve = margin_bench_curve(phases, log_ber)
    return SimpleNamespace(phases_ps=phases, curve=curve)


def margin_bench_curve(phases, log_ber):
    from model.stateye import PhaseCurve
    return PhaseCurve(phases, log_ber)


def test_pooled_comparison_with_narrow_phase_errors():
    eye = bathtub_eye()
    offsets = np.arange(0, 33)
    d0 = 700.0 + 2.0 * offsets
    pooled = PhaseHistogram.of(np.array([-0.5, 0.0, 0.5]))
    low, high = margin_bench.pooled_comparison(eye, pooled, offsets, d0, d0, 1_048_576, -1.204)
    assert low == pytest.approx(15 - 9, abs=0.3)
    assert high == pytest.approx(15 + 9, abs=0.3)


def test_pooled_comparison_wider_than_the_window_is_left_out(capsys):
    eye = bathtub_eye()
    offsets = np.arange(0, 33)
    d0 = 700.0 + 2.0 * offsets
    pooled = PhaseHistogram.of(np.array([-150.0, 0.0, 150.0]))
    assert margin_bench.pooled_comparison(eye, pooled, offsets, d0, d0, 1_048_576, -1.204) is None
    assert "pooled comparison is not made" in capsys.readouterr().out
