import numpy as np
import pytest

from agarin import bring_up, logic_bench
from agarin.bring_up import FAILED, TRACK, Trace


def make_trace(edge_codes, offset=15):
    edge = np.asarray(edge_codes, dtype=np.int64) % 64
    count = len(edge)
    zeros = np.zeros(count, dtype=np.int64)
    return Trace(np.arange(count), edge, (edge + offset) % 64, zeros + TRACK, zeros + 1, zeros + 1, zeros, zeros,
                 zeros)


def make_result(**change):
    values = dict(edge_code=14, data_offset=15, state=TRACK, locked=True, synced=True, cal_fail=False, cause=0,
                  words=20000, done_word=100, settle_words=2048, settle_errors=0, settle_lost_sync=False,
                  sync_wait_words=0, settle_model_errors=0, settle_model_bits=32768,
                  trace=make_trace(np.full(3000, 14)), model_us_per_word=100.0, exchange_us_per_word=400.0)
    values.update(change)
    return bring_up.Result(**values)


class FakeBench:
    blocks = None

    def __init__(self, result):
        self.result = result
        self.settings = None

    def run(self, name, outcome, **settings):
        self.settings = settings
        outcome.count(self.result)
        return self.result


def verdict(case, result):
    outcome = logic_bench.Outcome()
    case(FakeBench(result), outcome)
    return outcome.faults


def drifting(slope, words=3000, start=20):
    return make_trace(np.floor(start + slope * np.arange(words)).astype(int))


# bring-up under frequency offset

@pytest.mark.parametrize("ppm", [200, -200])
def test_ppm_case_passes_on_the_right_drift(ppm):
    result = make_result(trace=drifting(0.1024 * ppm / 200))
    assert verdict(logic_bench.bring_up_at(ppm), result) == []


@pytest.mark.parametrize("ppm, slope", [(200, -0.1024), (-200, 0.1024), (200, 0.0512), (-200, -0.2048)])
def test_ppm_case_fails_on_a_wrong_drift(ppm, slope):
    faults = verdict(logic_bench.bring_up_at(ppm), make_result(trace=drifting(slope)))
    assert any("drifts" in fault for fault in faults)


@pytest.mark.parametrize("ppm", [200, -200])
def test_ppm_case_without_an_end_of_bring_up_fails_without_a_crash(ppm):
    faults = verdict(logic_bench.bring_up_at(ppm), make_result(done_word=None, state=bring_up.LOCK_CHECK))
    assert any("no end of bring-up" in fault for fault in faults)


def test_errors_after_training_fail():
    faults = verdict(logic_bench.bring_up_at(200), make_result(trace=drifting(0.1024), settle_errors=3))
    assert faults == ["3 checker errors in 2048 words after training"]


def test_lost_sync_fails():
    faults = verdict(logic_bench.bring_up_at(-200), make_result(trace=drifting(-0.1024), settle_lost_sync=True))
    assert faults == ["checker lost sync after training"]


# centring against the model's own passing run

def test_centring_case(monkeypatch):
    errors = [0] * 9 + [50] * 7 + [3] + [0] * 16
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: errors)
    case = logic_bench.trains_to_centre("skewed_eye", data_skew_ps=-26.0)
    assert verdict(case, make_result(data_offset=24)) == []
    assert verdict(case, make_result(data_offset=26)) == []
    faults = verdict(case, make_result(data_offset=16))
    assert faults == ["offset 16 is not within 2 of the centre 24.5"]


def test_skewed_case_needs_a_skewed_eye(monkeypatch):
    errors = [50] * 6 + [0] * 21 + [50] * 6
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: errors)
    faults = verdict(logic_bench.trains_to_centre("skewed_eye", data_skew_ps=-2.0), make_result(data_offset=16))
    assert faults == ["the skewed eye is centred at 16.0, too near offset 16"]


# failure cases

def test_closed_eye_needs_cal_fail_and_cause():
    assert verdict(logic_bench.closed_eye, make_result(cal_fail=True, cause=4)) == []
    assert verdict(logic_bench.closed_eye, make_result(cal_fail=True, cause=0)) == ["cal_fail without a cause"]
    assert "no cal_fail on a closed eye" in verdict(logic_bench.closed_eye, make_result())


def test_constant_zero():
    quiet = dict(synced=False, locked=False, cal_fail=True, state=FAILED, cause=2)
    assert verdict(logic_bench.constant_zero, make_result(**quiet)) == []
    assert verdict(logic_bench.constant_zero, make_result(**dict(quiet, synced=True))) == [
        "the checker synchronised on zeros"]
    assert "cause no lock, not no transitions" in verdict(logic_bench.constant_zero,
                                                          make_result(**dict(quiet, cause=1)))


def test_bus_order_case():
    assert verdict(logic_bench.bus_order, make_result(settle_errors=6)) == []
    assert verdict(logic_bench.bus_order, make_result()) == ["a swapped bus slot trained clean"]


# register port and scan

def scan_result(counts, low, high, words=None, **change):
    dwell = 2 ** logic_bench.SCAN_EXPONENT
    codes = high - low + 1
    reads = {"SCAN_SETUP": logic_bench.SCAN_EXPONENT, "GAINS": 0x0C42}
    return make_result(reset_values=dict(logic_bench.RESET_VALUES), reads=reads, scan_range=(low, high),
                       scan_counts=dict(zip(range(low, high + 1), counts)),
                       scan_words=codes * (dwell + 10) if words is None else words, **change)


def test_register_case_passes():
    counts = [40] + [0] * 25 + [90]
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 28)) == []


def test_register_case_catches_an_interior_failure():
    counts = [40] + [0] * 10 + [31] + [0] * 14 + [90]
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 28)) == ["a failing code inside the scan"]


def test_register_case_catches_a_passing_end():
    counts = [40] + [0] * 26
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 28)) == [
        "the scan stopped at 28 above a code that passes"]


@pytest.mark.parametrize("dwell", [32, 128])
def test_register_case_catches_a_wrong_dwell(dwell):
    counts = [40] + [0] * 25 + [90]
    faults = verdict(logic_bench.register_port, scan_result(counts, 2, 28, words=27 * (dwell + 10)))
    assert len(faults) == 1 and "words for 27 codes" in faults[0]


def test_register_case_catches_a_reset_value():
    result = scan_result([40] + [0] * 25 + [90], 2, 28)
    result.reset_values["SCAN_SETUP"] = 0
    assert verdict(logic_bench.register_port, result) == ["SCAN_SETUP reads 0 after reset, not 0x0010"]
