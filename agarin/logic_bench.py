import os
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agarin import bring_up, codes, cpu
from agarin.bring_up import ACQUIRE, CENTRING, FAILED, SCAN, TRACK, HarnessError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SET = ROOT / "tests" / "cases" / "model_tt.json"

SEED = 11
MAX_WORDS = 60000
SETTLE_WORDS = 2048
PPM_WORDS = 8192
CODES_A_WORD_PER_PPM = 1e-6 * 1000.0 / (125.0 / 64)
CENTRE_TOLERANCE = 2
REFERENCE_WORDS = 512

# data samples 25 ps late, so offset 16 sits on the eye's upper edge, its probe times out waiting
# for sync and probe 12 passes. The choice is narrow on the tt set. At 24 ps offset 16 is clean, and
# from 26 ps the data sample at the acquire offset lies in the crossing and acquire cannot lock.
SKEW_PS = 25.0
SMALL_AMPLITUDE = 0.3

CLOSED_AMPLITUDE = 0.2
SCAN_EXPONENT = 6
SCAN_SETTLE_WORDS = 8

# the tracking scans run over the widest clamp, 0 to 32, so each side stops at the first code over
# 1 % and never at the clamp. 2^10 words a code resolve 10 % of the bits to about 2 % of itself.
TRACKING_SCAN_EXPONENT = 10
TRACKING_SCAN_CLAMP = (0, 32)
END_CODE_BER = (0.10, 0.50)

# the edge code may leave the drift line by its own quantisation and the loop's dither at the scan
# kp: one code of quantisation, one code of limit cycle (1/16 code a word over a loop delay of two
# to three words, rounded up) and one code for the spread of the crossing it tracks
DRIFT_LINE_CODES = 3

RESET_VALUES = {"CONTROL": 0x0001, "GAINS": 0x0C42, "MANUAL_OFFSET": 16, "OFFSET_CLAMP": 0x2000,
                "SCAN_SETUP": 16, "SCAN_INDEX": 0}

DEFAULT_KP = 2
DEFAULT_KI = 12
WINDOW_WORDS = 512


@dataclass
class Outcome:
    faults: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    words: int = 0
    model_seconds: float = 0.0
    exchange_seconds: float = 0.0

    def check(self, condition, fault):
        if not condition:
            self.faults.append(fault)

    # a stimulus that does not reach the stress its case was written for is a listed miss, not a
    # logic failure: the case stays in, prints the miss and stands on the pending list
    def listed_miss(self, condition, miss):
        if not condition:
            self.misses.append(miss)

    def count(self, result):
        self.words += result.words
        self.model_seconds += result.model_us_per_word * result.words * 1e-6
        self.exchange_seconds += result.exchange_us_per_word * result.words * 1e-6


class Bench:
    def __init__(self, folder, blocks):
        self.folder = Path(folder)
        self.blocks = blocks
        self.build = bring_up.compile_rtl(self.folder)

    def run(self, name, outcome, **settings):
        settings.setdefault("seed", SEED)
        settings.setdefault("max_words", MAX_WORDS)
        settings.setdefault("settle_words", SETTLE_WORDS)
        result = bring_up.bring_up(self.blocks, folder=self.folder / name, build=self.build, **settings)
        outcome.count(result)
        outcome.notes.append(f"edge code {result.edge_code}, offset {result.data_offset}, {result.state_name}, "
                             f"cause {result.cause_name}, {result.words} words")
        outcome.check(bring_up.largest_step(result.trace) <= 1, "a code moved by more than one a word")
        return result


def trained(outcome, result):
    """The common ending of a healthy bring-up."""
    outcome.check(result.done_word is not None, f"no end of bring-up within {result.words} words")
    outcome.check(result.state == TRACK, f"ended in {result.state_name}, not track")
    outcome.check(result.locked, "not locked")
    outcome.check(not result.cal_fail, f"cal_fail ({result.cause_name})")
    outcome.check(result.synced, "checker not synchronised")
    outcome.check(not result.settle_lost_sync, "checker lost sync after training")
    outcome.check(result.settle_errors == 0,
                  f"{result.settle_errors} checker errors in {result.settle_words} words after training")


def hold_words(kp, ki):
    """Shortest acquire before the hold: 5 Kp/Ki words."""
    return 5 * 2 ** (ki - kp)


def acquire_timeout(kp, ki):
    """Acquire time-out: 16 Kp/Ki words and two lock windows."""
    return 2 ** (ki - kp + 4) + 2 * WINDOW_WORDS


def holds_late_enough(outcome, result, kp=DEFAULT_KP, ki=DEFAULT_KI):
    words = bring_up.acquire_words(result.trace, (CENTRING, TRACK))
    needed = hold_words(kp, ki)
    if words is None:
        outcome.check(False, "no centring or track after acquire in the trace")
        return
    outcome.notes.append(f"hold after {words} words of acquire")
    outcome.check(words >= needed, f"hold after {words} words of acquire, not at least {needed}")


def clamp_offsets():
    return range(codes.CLAMP[0], codes.CLAMP[1] + 1)


def reference_errors(blocks, edge_code, offsets, **model_settings):
    """Data errors that the model counts itself at fixed codes, one fresh model an offset."""
    from model.timedomain import LaneModel

    errors = []
    for offset in offsets:
        model = LaneModel(blocks, seed=SEED, **model_settings)
        for _ in range(REFERENCE_WORDS):
            model.word(edge_code, (edge_code + offset) % 64)
        errors.append(model.errors)
    return errors


def bring_up_at(ppm):
    def case(bench, outcome):
        result = bench.run(f"ppm_{ppm:+d}".replace("+", "plus").replace("-", "minus"), outcome, ppm=ppm,
                           after_words=PPM_WORDS if ppm else 0)
        trained(outcome, result)
        holds_late_enough(outcome, result)
        if ppm:
            if result.done_word is None:
                return
            slope = bring_up.code_slope(result.trace, result.done_word)
            expected = CODES_A_WORD_PER_PPM * ppm
            outcome.notes.append(f"edge code drift {slope:+.4f} codes a word, expected {expected:+.4f}")
            outcome.check(abs(slope - expected) <= 0.25 * abs(expected),
                          f"edge code drifts {slope:+.4f} codes a word, not {expected:+.4f}")
        else:
            offsets = clamp_offsets()
            centre, low, high = bring_up.passing_centre(offsets, reference_errors(
                bench.blocks, result.edge_code, offsets))
            outcome.notes.append(f"model passes offsets {low} to {high}")
            outcome.check(abs(result.data_offset - centre) <= CENTRE_TOLERANCE,
                          f"offset {result.data_offset} is not within {CENTRE_TOLERANCE} of the centre {centre}")
    return case


def closed_eye(bench, outcome):
    result = bench.run("closed_eye", outcome, amplitude=CLOSED_AMPLITUDE)
    outcome.check(result.done_word is not None, f"no end of bring-up within {result.words} words")
    outcome.check(result.cal_fail, "no cal_fail on a closed eye")
    outcome.check(result.cause != 0, "cal_fail without a cause")


def constant_zero(bench, outcome):
    result = bench.run("constant_zero", outcome, pattern="zeros", settle_words=256)
    outcome.check(not result.synced, "the checker synchronised on zeros")
    outcome.check(not result.locked, "locked on zeros")
    outcome.check(result.cal_fail and result.state == FAILED, f"ended in {result.state_name} without cal_fail")
    outcome.check(result.cause == 2, f"cause {result.cause_name}, not no transitions")
    words = bring_up.acquire_words(result.trace, (FAILED,))
    timeout = acquire_timeout(DEFAULT_KP, DEFAULT_KI)
    if words is None:
        outcome.check(False, "no failed state after acquire in the trace")
        return
    outcome.notes.append(f"failed after {words} words of acquire")
    outcome.check(timeout <= words <= timeout + WINDOW_WORDS,
                  f"failed after {words} words of acquire, not within a window after the time-out of {timeout}")


def trains_to_centre(name, **settings):
    def case(bench, outcome):
        result = bench.run(name, outcome, **settings)
        trained(outcome, result)
        offsets = clamp_offsets()
        model_settings = {key: settings[key] for key in ("amplitude", "data_skew_ps") if key in settings}
        errors = reference_errors(bench.blocks, result.edge_code, offsets, **model_settings)
        centre, low, high = bring_up.passing_centre(offsets, errors)
        probe_errors = errors[list(offsets).index(16)]
        outcome.notes.append(f"model passes offsets {low} to {high}, {probe_errors} errors at offset 16")
        outcome.check(abs(result.data_offset - centre) <= CENTRE_TOLERANCE,
                      f"offset {result.data_offset} is not within {CENTRE_TOLERANCE} of the centre {centre}")
        if "data_skew_ps" in settings:
            outcome.check(probe_errors > 0, "the skewed eye passes at offset 16, so the first probe passes")
            outcome.check(high < codes.CLAMP[1], f"the skewed eye passes up to the clamp end {codes.CLAMP[1]}")
    return case


def prbs15(bench, outcome):
    result = bench.run("prbs15", outcome, pattern="prbs15", read_at_end=["CONTROL"])
    trained(outcome, result)
    outcome.check(result.reads["CONTROL"] & bring_up.PRBS15, "CONTROL does not read back PRBS15")


def register_port(bench, outcome):
    result = bench.run("register_port", outcome, read_at_reset=list(RESET_VALUES), scan_exponent=SCAN_EXPONENT,
                       scan_max_words=40 * (2 ** SCAN_EXPONENT + 64), read_at_end=["GAINS", "OFFSET_CLAMP", "SCAN_SETUP"])
    for name, value in RESET_VALUES.items():
        read = result.reset_values.get(name)
        outcome.check(read == value, f"{name} reads {read} after reset, not {value:#06x}")
    trained(outcome, result)
    outcome.check(result.reads["SCAN_SETUP"] == SCAN_EXPONENT, f"SCAN_SETUP reads {result.reads['SCAN_SETUP']}")
    outcome.check(result.reads["GAINS"] == RESET_VALUES["GAINS"], "GAINS does not read back")
    clamp_low, clamp_high = result.reads["OFFSET_CLAMP"] & 0x3F, result.reads["OFFSET_CLAMP"] >> 8 & 0x3F
    outcome.check((clamp_low, clamp_high) == tuple(codes.CLAMP),
                  f"OFFSET_CLAMP reads {clamp_low} to {clamp_high}, not the clamp written")
    if result.scan_range is None:
        outcome.check(False, "no scan range")
        return
    low, high = result.scan_range
    measured = high - low + 1
    dwell = 2 ** SCAN_EXPONENT
    outcome.notes.append(f"scan {low} to {high} in {result.scan_words} words")
    outcome.check(low <= result.data_offset <= high, f"trained offset {result.data_offset} outside the scan")
    outcome.check(measured * dwell <= result.scan_words <= measured * (dwell + SCAN_SETTLE_WORDS + 8) + 64,
                  f"{result.scan_words} words for {measured} codes of 2^{SCAN_EXPONENT} words")
    counts = result.scan_counts
    outcome.check(counts.get(result.data_offset) == 0, f"errors at the trained offset: {counts.get(result.data_offset)}")

    def over(offset):
        return line_errors(counts[offset]) * 25 > 4 * dwell

    outcome.check(all(not over(offset) for offset in range(low + 1, high)), "a failing code inside the scan")
    outcome.check(low == clamp_low or over(low), f"the scan stopped at {low} below a code that passes")
    outcome.check(high == clamp_high or over(high), f"the scan stopped at {high} above a code that passes")
    outcome.check(clamp_low <= low and high <= clamp_high, f"the scan ran outside the clamp {clamp_low} to {clamp_high}")


def line_errors(count):
    """Line errors behind one scan count; a saturated count is never read as a number."""
    if count >= bring_up.SCAN_COUNT_LIMIT:
        raise HarnessError(f"scan count {count} is saturated")
    return count / bring_up.SCAN_ERRORS_PER_LINE_ERROR


def drift_line_stray(trace, ppm, start, stop):
    """Largest distance in codes of the edge code from the ppm drift line over words start to stop,
    with the line placed on the mean of the 512 words before start. The trace must be of every word."""
    if np.any(np.diff(trace.word) != 1):
        raise HarnessError("the trace skips words, so the drift line cannot be read from it")
    first = int(np.searchsorted(trace.word, start))
    last = int(np.searchsorted(trace.word, stop))
    if first < REFERENCE_WORDS or last <= first or last > len(trace.word):
        raise HarnessError(f"the trace does not hold the words {start} to {stop} and the {REFERENCE_WORDS} before")
    unwrapped = np.concatenate(([0], np.cumsum(bring_up.code_steps(trace.edge_code))))
    residual = unwrapped - CODES_A_WORD_PER_PPM * ppm * trace.word
    centre = residual[first - REFERENCE_WORDS:first].mean()
    return float(np.abs(residual[first:last] - centre).max())


def scan_states(trace):
    """First and last word of the first margin scan in the trace, or None where the logic never scanned."""
    inside = np.flatnonzero(trace.state == SCAN)
    if len(inside) == 0:
        return None
    breaks = np.flatnonzero(np.diff(inside) != 1)
    end = inside[breaks[0]] if len(breaks) else inside[-1]
    return int(trace.word[inside[0]]), int(trace.word[end])


def tracking_scan(ppm):
    def case(bench, outcome):
        dwell = 2 ** TRACKING_SCAN_EXPONENT
        name = f"tracking_scan_{ppm:+d}ppm".replace("+", "plus_").replace("-", "minus_")
        result = bench.run(name, outcome, ppm=ppm, clamp=TRACKING_SCAN_CLAMP, scan_exponent=TRACKING_SCAN_EXPONENT,
                           scan_max_words=36 * (dwell + 64), max_words=MAX_WORDS)
        trained(outcome, result)
        if result.scan_range is None:
            outcome.check(False, "no scan range")
            return
        low, high = result.scan_range
        counts = result.scan_counts
        for end, inner in ((low, low + 1), (high, high - 1)):
            ber = line_errors(counts[end]) / (16 * dwell)
            # the last passing code beside the end shows how steep the eye's wall is over one code
            beside = f", offset {inner} at {line_errors(counts[inner]) / (16 * dwell):.4f}" if inner in counts else ""
            outcome.notes.append(f"offset {end} at a BER of {ber:.3f}{beside}")
            outcome.listed_miss(END_CODE_BER[0] <= ber <= END_CODE_BER[1],
                                f"offset {end} ends the scan at a BER of {ber:.3f}, outside {END_CODE_BER[0]} to "
                                f"{END_CODE_BER[1]}{beside}")
        # a bring-up that never reaches the scan is the logic's failure, not the harness's
        span = scan_states(result.trace)
        if span is None:
            outcome.check(False, "the logic never entered the margin scan")
            return
        stray = drift_line_stray(result.trace, ppm, *span)
        outcome.notes.append(f"scan {low} to {high}, edge code within {stray:.2f} codes of the drift line")
        outcome.check(stray <= DRIFT_LINE_CODES,
                      f"the edge code left the drift line by {stray:.2f} codes during the scan, over {DRIFT_LINE_CODES}")
    return case


def bus_order(bench, outcome):
    # D0's first data slot traded with E90's first edge slot
    result = bench.run("bus_order", outcome, bus_swaps=[(0, 4)])
    broken = (not result.locked or result.cal_fail or result.settle_lost_sync or result.settle_errors > 0)
    outcome.notes.append(f"locked {int(result.locked)}, cal_fail {int(result.cal_fail)}, "
                         f"{result.settle_errors} checker errors after training")
    outcome.check(broken, "a swapped bus slot trained clean")


def gains(tracking_kp, ki, ppm, max_words):
    def case(bench, outcome):
        result = bench.run(f"gains_kp{tracking_kp}_ki{ki}", outcome, ppm=ppm, max_words=max_words,
                           gains={"tracking_kp": tracking_kp, "ki": ki}, read_at_end=["GAINS"])
        trained(outcome, result)
        holds_late_enough(outcome, result, tracking_kp, ki)
        outcome.check(result.reads["GAINS"] & 0x1F07 == tracking_kp | ki << 8, "GAINS does not read back")
    return case


CASES = [
    ("bring_up_0ppm", bring_up_at(0)),
    ("bring_up_plus_200ppm", bring_up_at(200)),
    ("bring_up_minus_200ppm", bring_up_at(-200)),
    ("closed_eye", closed_eye),
    ("constant_zero", constant_zero),
    ("skewed_eye", trains_to_centre("skewed_eye", data_skew_ps=SKEW_PS)),
    ("small_eye", trains_to_centre("small_eye", amplitude=SMALL_AMPLITUDE)),
    ("prbs15", prbs15),
    ("register_port", register_port),
    ("bus_order", bus_order),
    ("gains_kp0_ki16", gains(0, 16, 200, 1_200_000)),
    ("gains_kp4_ki8", gains(4, 8, -200, MAX_WORDS)),
    ("tracking_scan_plus_200ppm", tracking_scan(200)),
    ("tracking_scan_minus_200ppm", tracking_scan(-200)),
]


def main(argv=None):
    from model import blocks as model_blocks

    names = list(argv or ())
    unknown = [name for name in names if name not in dict(CASES)]
    if unknown:
        print(f"no case named {', '.join(unknown)}", file=sys.stderr)
        return 2
    cases = [(name, case) for name, case in CASES if not names or name in names]

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    blocks = model_blocks.load(MODEL_SET)
    print(f"model set: {MODEL_SET.relative_to(ROOT)} ({blocks.source})")
    bench = Bench(folder, blocks)

    failures = misses = crashed = 0
    total = Outcome()
    for name, case in cases:
        outcome = Outcome()
        try:
            case(bench, outcome)
        except (HarnessError, OSError, ValueError, KeyError) as error:
            crashed += 1
            outcome.faults.append(f"did not run: {error}")
            traceback.print_exc(file=sys.stderr)
        total.words += outcome.words
        total.model_seconds += outcome.model_seconds
        total.exchange_seconds += outcome.exchange_seconds
        verdict = "fail" if outcome.faults else "listed miss" if outcome.misses else "pass"
        failures += bool(outcome.faults)
        misses += bool(outcome.misses and not outcome.faults)
        detail = "; ".join(outcome.faults + outcome.misses + outcome.notes)
        print(f"case {name}: {verdict} ({detail})")

    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(cases) - crashed}")
    print(f"words = {total.words}")
    if total.words:
        print(f"model_us_per_word = {1e6 * total.model_seconds / total.words:.1f}")
        print(f"exchange_us_per_word = {1e6 * total.exchange_seconds / total.words:.1f}")
    cpu.report()
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
