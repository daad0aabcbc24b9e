import numpy as np
import pytest

from agarin import bring_up, codes, logic_bench
from agarin.bring_up import ACQUIRE, CENTRING, FAILED, LOCK_CHECK, RESET, TRACK, HarnessError, Trace


def make_trace(edge_codes, offset=15):
    edge = np.asarray(edge_codes, dtype=np.int64) % 64
    count = len(edge)
    zeros = np.zeros(count, dtype=np.int64)
    return Trace(np.arange(count), edge, (edge + offset) % 64, zeros + TRACK, zeros + 1, zeros + 1, zeros, zeros,
                 zeros)


def staged_trace(stages, edge_code=14, offset=15):
    """A trace of every word through the (state, words) stages in order."""
    state = np.concatenate([np.full(words, value, dtype=np.int64) for value, words in stages])
    trace = make_trace(np.full(len(state), edge_code), offset)
    trace.state = state
    return trace


def bring_up_trace(acquire=5120):
    return staged_trace([(RESET, 5), (ACQUIRE, acquire), (CENTRING, 600), (LOCK_CHECK, 512), (TRACK, 2000)])


def make_result(**change):
    values = dict(edge_code=14, data_offset=15, state=TRACK, locked=True, synced=True, cal_fail=False, cause=0,
                  words=20000, done_word=100, settle_words=2048, settle_errors=0, settle_lost_sync=False,
                  sync_wait_words=0, settle_model_errors=0, settle_model_bits=32768,
                  trace=bring_up_trace(), model_us_per_word=100.0, exchange_us_per_word=400.0)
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


def misses(case, result):
    """Listed misses of a case whose logic checks all pass."""
    outcome = logic_bench.Outcome()
    case(FakeBench(result), outcome)
    assert outcome.faults == []
    return outcome.misses


def drifting(slope, start=20, acquire=5120):
    states = bring_up_trace(acquire).state
    trace = make_trace(np.floor(start + slope * np.arange(len(states))).astype(int))
    trace.state = states
    return trace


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


# hold and time-out from the trace

def test_acquire_words_counts_from_the_last_acquire():
    trace = staged_trace([(RESET, 3), (ACQUIRE, 40), (RESET, 4), (ACQUIRE, 700), (CENTRING, 10)])
    assert bring_up.acquire_words(trace, (CENTRING, TRACK)) == 700
    assert bring_up.acquire_words(trace, (FAILED,)) is None


def test_acquire_words_needs_every_word():
    trace = bring_up_trace()
    trace.word = trace.word * 2
    with pytest.raises(HarnessError):
        bring_up.acquire_words(trace, (CENTRING,))


def test_hold_rule_of_the_default_gains(monkeypatch):
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: clamp_errors([0, 1, 28]))
    case = logic_bench.bring_up_at(0)
    assert logic_bench.hold_words(2, 12) == 5120
    assert verdict(case, make_result(trace=bring_up_trace(5119))) == ["hold after 5119 words of acquire, not at least 5120"]
    assert verdict(case, make_result(trace=bring_up_trace(2560))) == ["hold after 2560 words of acquire, not at least 5120"]


def test_hold_rule_of_the_default_gains_under_drift():
    faults = verdict(logic_bench.bring_up_at(200), make_result(trace=drifting(0.1024, acquire=4608)))
    assert faults == ["hold after 4608 words of acquire, not at least 5120"]


@pytest.mark.parametrize("kp, ki, needed", [(0, 16, 327680), (4, 8, 80)])
def test_hold_rule_of_the_extreme_gains(kp, ki, needed):
    case = logic_bench.gains(kp, ki, 200, 1000)
    reads = {"GAINS": kp | ki << 8}
    assert verdict(case, make_result(trace=bring_up_trace(needed), reads=reads)) == []
    assert verdict(case, make_result(trace=bring_up_trace(needed - 1), reads=reads)) == [
        f"hold after {needed - 1} words of acquire, not at least {needed}"]


def test_hold_rule_uses_the_case_gains_not_the_defaults():
    # 5120 words is enough for the default gains and a fifth of what kp 2, ki 14 needs
    case = logic_bench.gains(2, 14, 200, 1000)
    faults = verdict(case, make_result(trace=bring_up_trace(5120), reads={"GAINS": 2 | 14 << 8}))
    assert faults == ["hold after 5120 words of acquire, not at least 20480"]


def test_hold_rule_without_a_centring_fails(monkeypatch):
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: clamp_errors([0, 1, 28]))
    trace = staged_trace([(RESET, 5), (ACQUIRE, 9000)])
    faults = verdict(logic_bench.bring_up_at(0), make_result(trace=trace))
    assert faults == ["no centring or track after acquire in the trace"]


# centring against the model's own passing run

def clamp_errors(failing):
    return [50 if offset in failing else 0 for offset in logic_bench.clamp_offsets()]


def test_reference_offsets_are_the_clamp():
    assert list(logic_bench.clamp_offsets()) == list(range(codes.CLAMP[0], codes.CLAMP[1] + 1))


def test_centring_case(monkeypatch):
    errors = clamp_errors(range(15, 20))
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: errors)
    case = logic_bench.trains_to_centre("skewed_eye", data_skew_ps=27.0)
    assert verdict(case, make_result(data_offset=7)) == []
    assert verdict(case, make_result(data_offset=5)) == []
    faults = verdict(case, make_result(data_offset=24))
    assert faults == ["offset 24 is not within 2 of the centre 7.0"]


def test_skewed_case_needs_errors_at_16(monkeypatch):
    errors = clamp_errors(range(9, 15))
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: errors)
    faults = verdict(logic_bench.trains_to_centre("skewed_eye", data_skew_ps=-26.0), make_result(data_offset=22))
    assert faults == ["the skewed eye passes at offset 16, so the first probe passes",
                      f"the skewed eye passes up to the clamp end {codes.CLAMP[1]}"]


def test_skewed_case_needs_a_run_ending_inside_the_clamp(monkeypatch):
    errors = clamp_errors(range(10, 18))
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: errors)
    faults = verdict(logic_bench.trains_to_centre("skewed_eye", data_skew_ps=-30.0), make_result(data_offset=23))
    assert faults == [f"the skewed eye passes up to the clamp end {codes.CLAMP[1]}"]


def test_unskewed_case_does_not_need_errors_at_16(monkeypatch):
    errors = clamp_errors([0, 1, 28])
    monkeypatch.setattr(logic_bench, "reference_errors", lambda *args, **settings: errors)
    assert verdict(logic_bench.trains_to_centre("small_eye", amplitude=0.3), make_result(data_offset=14)) == []


# failure cases

def test_closed_eye_needs_cal_fail_and_cause():
    assert verdict(logic_bench.closed_eye, make_result(cal_fail=True, cause=4)) == []
    assert verdict(logic_bench.closed_eye, make_result(cal_fail=True, cause=0)) == ["cal_fail without a cause"]
    assert "no cal_fail on a closed eye" in verdict(logic_bench.closed_eye, make_result())


def quiet_result(acquire=17408, **change):
    values = dict(synced=False, locked=False, cal_fail=True, state=FAILED, cause=2,
                  trace=staged_trace([(RESET, 5), (ACQUIRE, acquire), (FAILED, 256)]))
    values.update(change)
    return make_result(**values)


def test_constant_zero():
    assert logic_bench.acquire_timeout(2, 12) == 17408
    assert verdict(logic_bench.constant_zero, quiet_result()) == []
    assert verdict(logic_bench.constant_zero, quiet_result(17408 + 512)) == []
    assert verdict(logic_bench.constant_zero, quiet_result(synced=True)) == ["the checker synchronised on zeros"]
    assert "cause no lock, not no transitions" in verdict(logic_bench.constant_zero, quiet_result(cause=1))


@pytest.mark.parametrize("acquire", [17408 + 513, 2 * 17408, 17407, 8704])
def test_constant_zero_fails_outside_its_time_out(acquire):
    assert verdict(logic_bench.constant_zero, quiet_result(acquire)) == [
        f"failed after {acquire} words of acquire, not within a window after the time-out of 17408"]


def test_constant_zero_without_a_failed_state_fails():
    faults = verdict(logic_bench.constant_zero, quiet_result(trace=staged_trace([(RESET, 5), (ACQUIRE, 9000)])))
    assert "no failed state after acquire in the trace" in faults


def test_bus_order_case():
    assert verdict(logic_bench.bus_order, make_result(settle_errors=6)) == []
    assert verdict(logic_bench.bus_order, make_result()) == ["a swapped bus slot trained clean"]


# register port and scan

def scan_result(counts, low, high, words=None, **change):
    dwell = 2 ** logic_bench.SCAN_EXPONENT
    measured = high - low + 1
    reads = {"SCAN_SETUP": logic_bench.SCAN_EXPONENT, "GAINS": 0x0C42,
             "OFFSET_CLAMP": codes.CLAMP[0] | codes.CLAMP[1] << 8}
    return make_result(reset_values=dict(logic_bench.RESET_VALUES), reads=reads, scan_range=(low, high),
                       scan_counts=dict(zip(range(low, high + 1), counts)),
                       scan_words=measured * (dwell + 10) if words is None else words, **change)


def test_register_case_passes():
    counts = [40] + [0] * 25 + [90]
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 28)) == []


def test_register_case_takes_the_clamp_end_as_a_stop():
    assert verdict(logic_bench.register_port, scan_result([0] * 27 + [90], 0, 27)) == []
    assert verdict(logic_bench.register_port, scan_result([40] + [0] * 30, 2, 32)) == []


def test_register_case_stopping_at_33_is_past_the_clamp():
    faults = verdict(logic_bench.register_port, scan_result([40] + [0] * 31, 2, 33))
    assert faults == ["the scan stopped at 33 above a code that passes", "the scan ran outside the clamp 0 to 32"]


def test_register_case_needs_the_clamp_written():
    result = scan_result([40] + [0] * 25 + [90], 2, 28)
    result.reads["OFFSET_CLAMP"] = 0x1C00
    faults = verdict(logic_bench.register_port, result)
    assert faults == ["OFFSET_CLAMP reads 0 to 28, not the clamp written"]


def test_register_case_reset_value_of_the_clamp():
    assert logic_bench.RESET_VALUES["OFFSET_CLAMP"] == codes.CLAMP[0] | codes.CLAMP[1] << 8


def test_register_case_catches_an_interior_failure():
    # one count a line error: 1 % of 64 words is 10.24 errors
    counts = [40] + [0] * 10 + [11] + [0] * 14 + [90]
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 28)) == ["a failing code inside the scan"]
    counts = [40] + [0] * 10 + [10] + [0] * 14 + [90]
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 28)) == []


def test_register_case_reads_ends_in_line_errors():
    assert verdict(logic_bench.register_port, scan_result([11] + [0] * 25 + [11], 2, 28)) == []
    assert len(verdict(logic_bench.register_port, scan_result([10] + [0] * 25 + [11], 2, 28))) == 1


def test_saturated_count_is_not_a_number():
    assert logic_bench.line_errors(65534) == 65534
    with pytest.raises(HarnessError):
        logic_bench.line_errors(65535)


def test_register_case_catches_a_passing_end():
    counts = [40] + [0] * 25
    assert verdict(logic_bench.register_port, scan_result(counts, 2, 27)) == [
        "the scan stopped at 27 above a code that passes"]
    counts = [0] * 25 + [90]
    assert verdict(logic_bench.register_port, scan_result(counts, 3, 28)) == [
        "the scan stopped at 3 below a code that passes"]


@pytest.mark.parametrize("dwell", [32, 128])
def test_register_case_catches_a_wrong_dwell(dwell):
    counts = [40] + [0] * 25 + [90]
    faults = verdict(logic_bench.register_port, scan_result(counts, 2, 28, words=27 * (dwell + 10)))
    assert len(faults) == 1 and "words for 27 codes" in faults[0]


def test_register_case_catches_a_reset_value():
    result = scan_result([40] + [0] * 25 + [90], 2, 28)
    result.reset_values["SCAN_SETUP"] = 0
    assert verdict(logic_bench.register_port, result) == ["SCAN_SETUP reads 0 after reset, not 0x0010"]


# summary lines

def test_cases_counts_only_the_cases_that_ran(monkeypatch, capsys):
    from model import blocks as model_blocks

    def crashes(bench, outcome):
        raise HarnessError("no result")

    def passes(bench, outcome):
        outcome.notes.append("fine")

    monkeypatch.setattr(model_blocks, "load", lambda path: type("Blocks", (), {"source": "test"})())
    monkeypatch.setattr(logic_bench, "Bench", lambda folder, blocks: None)
    monkeypatch.setattr(logic_bench, "CASES", [("first", passes), ("second", crashes), ("third", passes)])
    assert logic_bench.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert "cases = 2" in lines and "failures = 1" in lines
    assert "case second: fail (did not run: no result)" in lines


# tracking scan under frequency offset

def scan_trace(ppm, before=1000, scan=3000, after=200, bump=0):
    slope = logic_bench.CODES_A_WORD_PER_PPM * ppm
    words = np.arange(before + scan + after)
    edge = np.floor(20.5 + slope * words).astype(int)
    edge[before + scan // 2:before + scan // 2 + 50] += bump
    trace = make_trace(edge)
    trace.state = np.where((words >= before) & (words < before + scan), bring_up.SCAN, TRACK)
    return trace


@pytest.mark.parametrize("ppm", [200, -200])
def test_drift_line_stray_of_a_clean_drift(ppm):
    trace = scan_trace(ppm)
    start, stop = logic_bench.scan_states(trace)
    assert (start, stop) == (1000, 3999)
    assert logic_bench.drift_line_stray(trace, ppm, start, stop) <= 1.0


@pytest.mark.parametrize("bump", [4, -4])
def test_drift_line_stray_sees_a_step_either_way(bump):
    trace = scan_trace(200, bump=bump)
    stray = logic_bench.drift_line_stray(trace, 200, *logic_bench.scan_states(trace))
    assert 3.4 <= stray <= 4.6


def test_drift_line_of_the_wrong_sign_strays():
    trace = scan_trace(-200)
    assert logic_bench.drift_line_stray(trace, 200, *logic_bench.scan_states(trace)) > 100


def test_drift_line_needs_the_words_before_the_scan():
    trace = scan_trace(200, before=100)
    with pytest.raises(HarnessError):
        logic_bench.drift_line_stray(trace, 200, *logic_bench.scan_states(trace))


def tracking_result(ppm, low_count, high_count, bump=0):
    counts = dict(zip(range(3, 31), [low_count] + [0] * 26 + [high_count]))
    return make_result(trace=scan_trace(ppm, bump=bump), scan_range=(3, 30), scan_counts=counts)


def test_tracking_scan_passes_with_ends_inside_the_ber_band():
    bits = 16 * 2 ** logic_bench.TRACKING_SCAN_EXPONENT
    result = tracking_result(200, int(0.11 * bits), int(0.49 * bits))
    assert misses(logic_bench.tracking_scan(200), result) == []


@pytest.mark.parametrize("low,high", [(0.09, 0.3), (0.3, 0.51)])
def test_tracking_scan_lists_an_end_outside_the_band(low, high):
    bits = 16 * 2 ** logic_bench.TRACKING_SCAN_EXPONENT
    listed = misses(logic_bench.tracking_scan(200), tracking_result(200, int(low * bits), int(high * bits)))
    assert len(listed) == 1 and "outside 0.1 to 0.5" in listed[0]


def test_tracking_scan_catches_a_stray_edge_code():
    bits = 16 * 2 ** logic_bench.TRACKING_SCAN_EXPONENT
    faults = verdict(logic_bench.tracking_scan(-200), tracking_result(-200, bits // 4, bits // 4, bump=5))
    assert len(faults) == 1 and "left the drift line" in faults[0]


def test_tracking_scan_without_a_scan_fails():
    faults = verdict(logic_bench.tracking_scan(200), make_result(scan_range=None))
    assert faults == ["no scan range"]


def test_a_trace_without_a_scan_has_no_span():
    trace = scan_trace(200)
    trace.state = np.full(len(trace.word), TRACK)
    assert logic_bench.scan_states(trace) is None


def test_tracking_scan_fails_where_the_logic_never_scanned():
    bits = 16 * 2 ** logic_bench.TRACKING_SCAN_EXPONENT
    result = tracking_result(200, bits // 4, bits // 4)
    result.trace.state = np.full(len(result.trace.word), TRACK)
    assert verdict(logic_bench.tracking_scan(200), result) == ["the logic never entered the margin scan"]


def test_tracking_scan_gives_the_code_beside_each_end():
    bits = 16 * 2 ** logic_bench.TRACKING_SCAN_EXPONENT
    result = tracking_result(200, int(0.06 * bits), int(0.3 * bits))
    result.scan_counts[4] = 70
    result.scan_counts[29] = 17
    assert misses(logic_bench.tracking_scan(200), result) == ["offset 3 ends the scan at a BER of 0.060, outside 0.1 to 0.5, offset 4 at 0.0043"]
    result = tracking_result(200, int(0.3 * bits), int(0.06 * bits))
    result.scan_counts[4] = 17
    result.scan_counts[29] = 70
    assert misses(logic_bench.tracking_scan(200), result) == ["offset 30 ends the scan at a BER of 0.060, outside 0.1 to 0.5, offset 29 at 0.0043"]


def test_tracking_scan_of_a_single_code_has_nothing_beside_its_end():
    bits = 16 * 2 ** logic_bench.TRACKING_SCAN_EXPONENT
    result = make_result(trace=scan_trace(200), scan_range=(16, 16), scan_counts={16: int(0.05 * bits)})
    assert misses(logic_bench.tracking_scan(200), result) == ["offset 16 ends the scan at a BER of 0.050, outside 0.1 to 0.5"] * 2


def test_a_listed_miss_is_printed_and_counted_apart_from_failures(monkeypatch, capsys):
    from model import blocks as model_blocks

    def misses_its_stress(bench, outcome):
        outcome.listed_miss(False, "end code at 0.05")
        outcome.notes.append("tracked")

    def fails_and_misses(bench, outcome):
        outcome.listed_miss(False, "end code at 0.02")
        outcome.check(False, "left the drift line")

    monkeypatch.setattr(model_blocks, "load", lambda path: type("Blocks", (), {"source": "test"})())
    monkeypatch.setattr(logic_bench, "Bench", lambda folder, blocks: None)
    monkeypatch.setattr(logic_bench, "CASES", [("first", misses_its_stress), ("second", fails_and_misses)])
    assert logic_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 1" in lines and "listed_misses = 1" in lines and "cases = 2" in lines
    assert "case first: listed miss (end code at 0.05; tracked)" in lines
    assert "case second: fail (left the drift line; end code at 0.02)" in lines
