import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agarin import codes as lane_codes

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WRAPPER = ROOT / "tb" / "agarin_word_bench.sv"
TOP = "agarin_word_bench"

REGISTERS = {
    "CONTROL": 0x00, "GAINS": 0x01, "MANUAL_OFFSET": 0x02, "OFFSET_CLAMP": 0x03, "CODES": 0x04,
    "STATUS": 0x05, "ERRORS_LO": 0x06, "ERRORS_HI": 0x07, "SCAN_SETUP": 0x08, "SCAN_INDEX": 0x09,
    "SCAN_COUNT": 0x0A, "SCAN_RANGE": 0x0C, "INTEGRATOR": 0x0D,
}

# the walk compares the data with its own reference, so each line error adds one to a scan count
SCAN_ERRORS_PER_LINE_ERROR = 1
SCAN_COUNT_LIMIT = 0xFFFF

RUN = 0x1
PRBS15 = 0x2
MANUAL = 0x4
SCAN_START = 0x8

RESET, ACQUIRE, CENTRING, TRACK, SCAN, FAILED, LOCK_CHECK = range(7)
STATE_NAMES = {RESET: "reset", ACQUIRE: "acquire", CENTRING: "centring", TRACK: "track", SCAN: "scan",
               FAILED: "failed", LOCK_CHECK: "lock check"}
CAUSE_NAMES = {0: "none", 1: "no lock", 2: "no transitions", 3: "sync time-out", 4: "probe errors",
               5: "no probe inside the clamp", 6: "lock check time-out", 7: "reference time-out"}

TRACE_COLUMNS = ("word", "edge_code", "data_code", "state", "locked", "synced", "cal_fail", "cause", "errors")

CODES = 64


class HarnessError(RuntimeError):
    pass


def gains_word(tracking_kp=2, scan_kp=4, ki=12):
    for name, value, low, high in (("tracking kp", tracking_kp, 0, 4), ("scan kp", scan_kp, 0, 4), ("ki", ki, 8, 16)):
        if not low <= value <= high:
            raise ValueError(f"{name} {value} is outside {low} to {high}")
    return tracking_kp | scan_kp << 4 | ki << 8


def clamp_word(clamp):
    low, high = clamp
    if not 0 <= low <= high < CODES:
        raise ValueError(f"offset clamp {clamp} is not an ordered pair of codes")
    return low | high << 8


def swap_bits(word, pairs):
    """The bus word with each pair of bit positions traded."""
    for a, b in pairs:
        if (word >> a ^ word >> b) & 1:
            word ^= (1 << a) | (1 << b)
    return word


def histogram_since(after, before):
    """Counts that the phase histogram gained between two snapshots of the same record."""
    from model.histogram import PhaseHistogram

    if (after.bin_ps, after.shift_ps) != (before.bin_ps, before.shift_ps):
        raise HarnessError("snapshots of one phase record must share their binning")
    start, stop = after.first, after.first + len(after.counts)
    if before.total:
        start = min(start, before.first)
        stop = max(stop, before.first + len(before.counts))
    gained = np.zeros(stop - start, dtype=np.int64)
    gained[after.first - start:after.first - start + len(after.counts)] += after.counts
    if before.total:
        gained[before.first - start:before.first - start + len(before.counts)] -= before.counts
    if np.any(gained < 0):
        raise HarnessError("the later snapshot holds fewer counts than the earlier one")
    occupied = np.flatnonzero(gained)
    if len(occupied) == 0:
        raise HarnessError("no phase was recorded between the snapshots")
    return PhaseHistogram(after.bin_ps, start + occupied[0], gained[occupied[0]:occupied[-1] + 1], after.shift_ps)


@dataclass
class Trace:
    word: np.ndarray
    edge_code: np.ndarray
    data_code: np.ndarray
    state: np.ndarray
    locked: np.ndarray
    synced: np.ndarray
    cal_fail: np.ndarray
    cause: np.ndarray
    errors: np.ndarray

    def data_offset(self):
        return (self.data_code - self.edge_code) % CODES


def read_trace(path):
    """The harness's per-word trace; any missing, short or garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise HarnessError(f"no trace at {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != TRACE_COLUMNS:
        raise HarnessError(f"{path}: the first line must name the columns {','.join(TRACE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(TRACE_COLUMNS):
            raise HarnessError(f"{path}:{number}: {len(fields)} fields, expected {len(TRACE_COLUMNS)}")
        try:
            rows.append([int(value) for value in fields])
        except ValueError:
            raise HarnessError(f"{path}:{number}: not a row of integers: {line!r}") from None
    if not rows:
        raise HarnessError(f"{path}: no words traced")
    table = np.array(rows, dtype=np.int64)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise HarnessError(f"{path}: word numbers must rise")
    if np.any(table[:, 1:3] < 0) or np.any(table[:, 1:3] >= CODES):
        raise HarnessError(f"{path}: a code outside 0 to 63")
    return Trace(*(table[:, k] for k in range(len(TRACE_COLUMNS))))


@dataclass
class Result:
    edge_code: int
    data_offset: int
    state: int
    locked: bool
    synced: bool
    cal_fail: bool
    cause: int
    words: int
    done_word: int | None
    settle_words: int
    settle_errors: int
    settle_lost_sync: bool
    sync_wait_words: int
    settle_model_errors: int
    settle_model_bits: int
    trace: Trace
    model_us_per_word: float
    exchange_us_per_word: float
    histogram: object = None
    scan_range: tuple | None = None
    scan_counts: dict = field(default_factory=dict)
    scan_words: int = 0
    after_model_errors: int = 0
    after_model_bits: int = 0
    reset_values: dict = field(default_factory=dict)
    reads: dict = field(default_factory=dict)
    folder: Path | None = None
    stop_low: bool = False
    stop_high: bool = False

    @property
    def state_name(self):
        return STATE_NAMES.get(self.state, f"state {self.state}")

    @property
    def cause_name(self):
        return CAUSE_NAMES.get(self.cause, f"cause {self.cause}")

    def centring_report(self, clamp):
        """Sides on which the last centring walk reached the clamp's end still passing."""
        sides = [(name, end) for name, end, stopped in (("low", clamp[0], self.stop_low), ("high", clamp[1], self.stop_high))
                 if stopped]
        return [f"centring reached the clamp's {name} end {end} still passing, so the eye's {name} edge there "
                f"lies beyond the clamp" for name, end in sides]


def parse_result(folder):
    folder = Path(folder)
    path = folder / "result.json"
    if not path.is_file():
        raise HarnessError(f"{folder}: the cocotb run left no result (see {folder / 'sim.log'})")
    data = json.loads(path.read_text())
    if not data.get("complete"):
        raise HarnessError(f"{path}: the run did not reach its end")
    reads = data["reads"]
    codes, status = reads["CODES"], reads["STATUS"]
    words = max(data["words"], 1)
    histogram = None
    if "histogram" in data:
        from model.histogram import PhaseHistogram

        histogram = PhaseHistogram.from_dict(data["histogram"])
    scan_range = tuple(data["scan_range"]) if "scan_range" in data else None
    scan_counts = {int(offset): count for offset, count in data.get("scan_counts", {}).items()}
    return Result(
        edge_code=codes & 0x3F, data_offset=(codes >> 8) & 0x3F, state=status & 0x7, locked=bool(status >> 3 & 1),
        synced=bool(status >> 4 & 1), cal_fail=bool(status >> 5 & 1), cause=status >> 8 & 0xF,
        words=data["words"], done_word=data["done_word"], settle_words=data["settle_words"],
        settle_errors=data["settle_errors"], settle_lost_sync=data["settle_lost_sync"],
        sync_wait_words=data["sync_wait_words"], settle_model_errors=data["settle_model_errors"],
        settle_model_bits=data["settle_model_bits"], trace=read_trace(folder / "trace.csv"),
        model_us_per_word=1e6 * data["model_seconds"] / words,
        exchange_us_per_word=1e6 * (data["loop_seconds"] - data["model_seconds"]) / words,
        histogram=histogram, scan_range=scan_range, scan_counts=scan_counts, scan_words=data.get("scan_words", 0),
        after_model_errors=data.get("after_model_errors", 0), after_model_bits=data.get("after_model_bits", 0),
        reset_values=data["reset_values"], reads=reads, folder=folder,
        stop_low=bool(status >> 6 & 1), stop_high=bool(status >> 7 & 1))


SIMULATORS = ("verilator", "icarus")

# Verilator runs the closed loop about eighteen times faster than Icarus a word (140 against
# 2,550 us of exchange on the tt model set), and gives the same codes word for word. Icarus
# stays for the unit tests and the reset test, which need four-state values.
SIMULATOR = "verilator"

VERILATOR_ARGS = ["--timing", "--x-assign", "0", "--x-initial", "0", "-Wno-fatal"]


def _runner(simulator):
    from cocotb_tools.runner import get_runner

    if simulator not in SIMULATORS:
        raise HarnessError(f"unknown simulator {simulator}")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return get_runner(simulator)


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise HarnessError(f"no RTL in {RTL}")
    if not WRAPPER.is_file():
        raise HarnessError(f"no word bench at {WRAPPER}")
    return files + [WRAPPER]


def compile_rtl(folder, simulator=SIMULATOR):
    """Build the word bench with the RTL once into folder/build; returns that folder."""
    build = Path(folder) / "build"
    build.mkdir(parents=True, exist_ok=True)
    marker = build / "simulator"
    marker.unlink(missing_ok=True)
    log = build / "build.log"
    options = {"build_args": VERILATOR_ARGS, "timescale": ("1ps", "1ps")} if simulator == "verilator" else {}
    try:
        _runner(simulator).build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True, log_file=log,
                                 **options)
    except (RuntimeError, SystemExit) as error:
        raise HarnessError(f"{simulator} could not build the word bench ({error}); see {log}") from None
    marker.write_text(simulator + "\n")
    return build


def built_with(build):
    marker = Path(build) / "simulator"
    if not marker.is_file():
        raise HarnessError(f"{build} holds no built word bench")
    simulator = marker.read_text().strip()
    if simulator not in SIMULATORS:
        raise HarnessError(f"{marker}: unknown simulator {simulator!r}")
    return simulator


def bring_up(blocks, *, ppm=0.0, sj_uipp=0.0, sj_hz=10e6, seed, clamp=lane_codes.CLAMP, pattern="prbs7", max_words,
             folder, build=None, gains=None, amplitude=1.0, data_skew_ps=0.0, block_words=1024,
             settle_words=2048, after_words=0, scan_exponent=None, scan_max_words=0, bus_swaps=(),
             manual_offset=None, read_at_reset=(), read_at_end=(), trace_every=1):
    """Bring the RTL up on the model of one corner and return what it ended with.

    blocks is a model.blocks.Blocks or the path of its JSON. The loop exchanges once a word, so
    the codes that the RTL drives set the model's next word with the RTL's own latency.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(blocks, (str, Path)):
        blocks_path = Path(blocks).resolve()
        if not blocks_path.is_file():
            raise HarnessError(f"no block measurements at {blocks_path}")
    else:
        blocks_path = (folder / "blocks.json").resolve()
        blocks.save(blocks_path)
    if pattern not in ("prbs7", "prbs15", "zeros"):
        raise ValueError(f"unknown pattern {pattern}")
    if build is None:
        build = compile_rtl(folder)

    control = RUN | (PRBS15 if pattern == "prbs15" else 0)
    writes = [("GAINS", gains_word(**(gains or {}))), ("OFFSET_CLAMP", clamp_word(clamp))]
    if manual_offset is not None:
        control |= MANUAL
        writes.append(("MANUAL_OFFSET", manual_offset))
    config = {
        "folder": str(folder.resolve()),
        "blocks": str(blocks_path),
        "model": {"pattern": pattern, "ppm": ppm, "sj_uipp": sj_uipp, "sj_hz": sj_hz, "seed": seed,
                  "block_words": block_words, "amplitude": amplitude, "data_skew_ps": data_skew_ps},
        "control": control,
        "writes": writes,
        "max_words": int(max_words),
        "settle_words": int(settle_words),
        "after_words": int(after_words),
        "scan_exponent": scan_exponent,
        "scan_max_words": int(scan_max_words),
        "bus_swaps": [list(pair) for pair in bus_swaps],
        "read_at_reset": list(read_at_reset),
        "read_at_end": list(read_at_end),
        "trace_every": int(trace_every),
    }
    config_path = folder / "loop.json"
    config_path.write_text(json.dumps(config, indent=1) + "\n")
    for stale in ("result.json", "trace.csv"):
        (folder / stale).unlink(missing_ok=True)

    log = folder / "sim.log"
    try:
        _runner(built_with(build)).test(test_module="tb.closed_loop", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                        build_dir=build, test_dir=folder,
                                        extra_env={"AGARIN_LOOP_CONFIG": str(config_path.resolve())}, seed=seed,
                                        results_xml=str((folder / "results.xml").resolve()), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise HarnessError(f"the cocotb run failed ({error}); see {log}") from None
    check_results_xml(folder / "results.xml")
    return parse_result(folder)


def print_costs(results):
    """Words of a set of bring-ups and their model and exchange cost a word, as the benches print them."""
    words = sum(result.words for result in results)
    if words <= 0:
        raise HarnessError("no words were run, so there is no cost a word")
    model_seconds = sum(result.model_us_per_word * result.words for result in results) * 1e-6
    exchange_seconds = sum(result.exchange_us_per_word * result.words for result in results) * 1e-6
    print(f"words = {words}")
    print(f"model_us_per_word = {1e6 * model_seconds / words:.1f}")
    print(f"exchange_us_per_word = {1e6 * exchange_seconds / words:.1f}")


def check_results_xml(path):
    path = Path(path)
    if not path.is_file():
        raise HarnessError(f"cocotb wrote no results at {path}")
    text = path.read_text()
    if "<testcase" not in text:
        raise HarnessError(f"{path}: no test ran")
    if "<failure" in text or "<error" in text:
        raise HarnessError(f"{path}: the cocotb test failed; see {path.parent / 'sim.log'}")


def code_steps(codes):
    """Signed change of a 6-bit code from each word to the next, taken the short way round."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.ndim != 1 or len(codes) < 2:
        raise HarnessError("code steps need two words or more")
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise HarnessError("a code outside 0 to 63")
    return (np.diff(codes) + CODES // 2) % CODES - CODES // 2


def largest_step(trace):
    """Largest move of either code from one traced word to the next; the trace must be of every word."""
    if np.any(np.diff(trace.word) != 1):
        raise HarnessError("the trace skips words, so steps cannot be read from it")
    return int(max(np.abs(code_steps(trace.edge_code)).max(), np.abs(code_steps(trace.data_code)).max()))


def code_slope(trace, first_word):
    """Mean drift of the edge code in codes a word from first_word to the end of the trace."""
    keep = trace.word >= first_word
    if np.count_nonzero(keep) < 2:
        raise HarnessError(f"fewer than two traced words from word {first_word}")
    words = trace.word[keep]
    moved = code_steps(trace.edge_code[keep]).sum()
    return float(moved / (words[-1] - words[0]))


def acquire_words(trace, ends):
    """Words from the start of an acquire to the first word after it in one of the states ends, or None
    when there is none. The trace must be of every word."""
    if np.any(np.diff(trace.word) != 1):
        raise HarnessError("the trace skips words, so the acquire cannot be timed from it")
    start = None
    for index, state in enumerate(trace.state):
        if state == ACQUIRE:
            if start is None:
                start = index
        elif state in ends and start is not None:
            return int(trace.word[index] - trace.word[start])
        else:
            start = None
    return None


def passing_centre(offsets, errors):
    """Middle of the longest run of offsets with no error, and that run's ends."""
    offsets = np.asarray(offsets, dtype=np.int64)
    errors = np.asarray(errors)
    if offsets.ndim != 1 or offsets.shape != errors.shape or len(offsets) == 0:
        raise HarnessError("passing_centre needs one error count for each offset")
    if np.any(np.diff(offsets) != 1):
        raise HarnessError("offsets must be consecutive and rising")
    best, start = None, None
    for index, clean in enumerate(list(errors == 0) + [False]):
        if clean and start is None:
            start = index
        elif not clean and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    if best is None:
        raise HarnessError("no offset passes")
    low, high = int(offsets[best[0]]), int(offsets[best[1]])
    return (low + high) / 2, low, high
