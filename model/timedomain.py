import math
import time
from operator import index as as_index

import numpy as np

from agarin import prbs
from model.assumptions import Assumptions
from model.blocks import CODES, PERIOD_PS, STEPS, UI_PS
from model.histogram import PhaseHistogram
from model.jitter import Jitter, generator
from model.stateye import PHASES_PER_UI, CursorTable, eye_centre_ps

PATTERNS = ("prbs7", "prbs15", "zeros")
SLICERS = ("D0", "E90", "D180", "E270")
PERIODS = 4
BUS_WORDS = 2
SAMPLES = BUS_WORDS * len(SLICERS) * PERIODS
HISTOGRAM_BIN_PS = 0.05
BACKLOG_UIS = 64
LOOKUP_STEPS = 128
NEGLIGIBLE_MV = 1e-4

# bus bit q[4 s + c] is slicer s in clock period c, so sample j of a 1 GHz word is bit j % 16
DATA = np.zeros((BUS_WORDS, len(SLICERS), PERIODS), dtype=bool)
DATA[:, [0, 2], :] = True
DATA = DATA.ravel()
DATA_BITS = int(np.count_nonzero(DATA))

# sent bit of each data sample, from D0's and D180's bits in the word's first period
SENT_STEP = np.array([2 * (PERIODS * bus + period) + (slicer == 2) for bus in range(BUS_WORDS)
                      for slicer in (0, 2) for period in range(PERIODS)])
FROM_D180 = np.array([slicer == 2 for _ in range(BUS_WORDS) for slicer in (0, 2) for _ in range(PERIODS)])


def pattern_bits(pattern):
    """One period of the pattern's bits."""
    if pattern == "prbs7":
        return prbs.prbs7()
    if pattern == "prbs15":
        return prbs.prbs15()
    if pattern == "zeros":
        return np.zeros(1, dtype=np.uint8)
    raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")


def worse_offset_sign(bits, lags, cursors):
    """+1 if the ones of the repeating pattern sit closer to the threshold than the zeros, else -1.

    cursors[i] is h(centre + lags[i] UI), so bit j is decided on sum_i s_(j - lags[i]) cursors[i].
    A pattern with no ones gives -1.
    """
    bits = np.asarray(bits).astype(bool)
    if not bits.any():
        return -1
    if bits.all():
        return 1
    signs = 2.0 * bits - 1.0
    level = np.zeros(len(signs))
    for lag, cursor in zip(lags, cursors):
        level += cursor * np.roll(signs, lag)
    return 1 if level[bits].min() <= -level[~bits].max() else -1


def step_from_pulse(pulse, per_ui):
    """g[i] = sum over k >= 0 of pulse[i - k per_ui], on the pulse's own grid and span."""
    # the pulse is the measured large-signal step less itself one UI later, so these sums give
    # back that step less its starting level, with no simulation of its own
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) == 0 or per_ui < 1:
        raise ValueError("the pulse must be a non-empty 1-D array and a UI at least one point")
    padded = np.zeros(-(-len(pulse) // per_ui) * per_ui)
    padded[:len(pulse)] = pulse
    return np.cumsum(padded.reshape(-1, per_ui), axis=0).ravel()[:len(pulse)]


def unwrapped(curve):
    return np.unwrap(curve, period=PERIOD_PS)


def nearest(value, target, period=PERIOD_PS):
    """value moved by whole periods to lie nearest target."""
    return value + period * np.round((target - value) / period)


class OffsetRecord:
    """Sampling phases of D0 and D180 (ps, phases of bit 0), words and data errors at one data offset."""

    def __init__(self, d0=None, d180=None, words=0, errors=0):
        self.d0 = d0 if d0 is not None else PhaseHistogram(HISTOGRAM_BIN_PS)
        self.d180 = d180 if d180 is not None else PhaseHistogram(HISTOGRAM_BIN_PS)
        self.words = int(words)
        self.errors = int(errors)

    @property
    def bits(self):
        return DATA_BITS * self.words

    def to_dict(self):
        return {"d0": self.d0.to_dict(), "d180": self.d180.to_dict(), "words": self.words, "errors": self.errors}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(PhaseHistogram.from_dict(data["d0"]), PhaseHistogram.from_dict(data["d180"]),
                       int(data["words"]), int(data["errors"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"bad offset record: {error}") from None


class LaneModel:
    """Bit-level model of the lane, one 1 GHz word (two bus words) a call.

    Bits, jitter and noise draws come in blocks of block_words words. Sampling times and decisions
    are made in word(), from the codes that the logic gives for that word.
    """

    def __init__(self, blocks, *, pattern="prbs7", ppm=0.0, sj_uipp=0.0, sj_hz=10e6, seed=1,
                 assumptions=None, block_words=1024, amplitude=1.0, data_skew_ps=0.0):
        if block_words < 1:
            raise ValueError("block_words must be at least 1")
        self.blocks = blocks
        self.assumptions = assumptions or Assumptions()
        self.pattern = pattern
        self.period_bits = pattern_bits(pattern)
        self.jitter = Jitter(sj_uipp=sj_uipp, sj_hz=sj_hz, ppm=ppm)
        self._delay_at = self.jitter.delay_at
        if self.jitter.ppm == 0 and self.jitter.sj_uipp == 0:
            # with no drift and no SJ every delay is the base (the other terms add exact zeros),
            # which saves seven calls a word
            base = float(self.jitter.base_ps)
            self._delay_at = lambda time_ps: base
        self.block_words = int(block_words)
        self.data_skew_ps = float(data_skew_ps)
        self.table = CursorTable(blocks, amplitude)
        self.centre_ps = eye_centre_ps(blocks, amplitude)
        self.sigma_mv = self.assumptions.noise_mv_rms(blocks)
        self.band_mv = self.assumptions.sensitivity_band_mv
        centre = self._centre_index()
        lags = np.arange(-(centre // PHASES_PER_UI), (len(self.table.values) - 1 - centre) // PHASES_PER_UI + 1)
        sign = worse_offset_sign(self.period_bits, lags, self.table.at_index(centre + lags * PHASES_PER_UI))
        self.offset_mv = sign * self.assumptions.slicer_offset_mv

        self.rise_data = unwrapped(blocks.data_rise_ps)
        self._tx_rj = generator(seed, "tx_rj")
        self._clock_rj = generator(seed, "clock_rj")
        self._noise = generator(seed, "noise")
        self._band = generator(seed, "band")

        # the step is looked up at the nearest 1/4096 UI point (0.008 ps at most), without the
        # channel delay before it arrives, so fewer bits reach each sample
        fine = CursorTable(blocks, amplitude, LOOKUP_STEPS)
        alive = np.flatnonzero(np.abs(fine.values) > NEGLIGIBLE_MV)
        if len(alive) == 0:
            alive = np.zeros(1, dtype=int)
        self._reach_start_ps = fine.start_ps + alive[0] * fine.step_ps
        self._reach_end_ps = fine.start_ps + alive[-1] * fine.step_ps
        self._clock_reach = 12 * self.assumptions.clock_rj_ps_rms
        spread = 4 * PERIODS * PERIOD_PS + abs(self.data_skew_ps) + 2 * self._clock_reach + self.jitter.sj_amplitude_ps
        pad = int(np.ceil(spread / fine.step_ps)) + 2
        step = step_from_pulse(fine.values[alive[0]:alive[-1] + 1], STEPS * LOOKUP_STEPS)

        # past its reach the step repeats its last UI, not zero, because a pulse taken with the
        # slicers clocking settles to a level that ripples with the phase
        per_ui = STEPS * LOOKUP_STEPS
        self.settled_mv = float(np.mean(step[-per_ui:]))
        self._step = np.concatenate([np.zeros(pad), step, np.resize(step[-per_ui:], pad)])
        self._scale = 1 / fine.step_ps
        self._shift = pad + 0.5 - self._reach_start_ps / fine.step_ps

        # first bit reaches the earliest sample of word 0
        reach = self.table.end_ps + PERIOD_PS + abs(self.data_skew_ps) + abs(self.jitter.sj_amplitude_ps)
        self._next_bit = -int(np.ceil(reach / UI_PS)) - 8
        self._first_bit = self._next_bit
        self._bits = np.zeros(0, dtype=bool)
        self._times = np.zeros(0)
        self._grid = np.zeros(0)
        self._cover(self._first_bit, self._first_bit + 1)
        self._draw = self.block_words
        self._patterns = {}

        self.words = 0
        self.bits_checked = 0
        self.errors = 0
        self._data_code = None
        self._unwrapped_code = 0
        self._offsets, self._phases, self._word_errors = [], [], []
        self._histograms = {}
        self._record = None

    def _centre_index(self):
        return int(round((self.centre_ps - self.table.start_ps) / self.table.step_ps))

    # code-independent blocks

    def _more_bits(self, count):
        index = self._next_bit + np.arange(count)
        bits = self.period_bits[index % len(self.period_bits)].astype(bool)
        times = self.jitter.bit_times_ps(self._next_bit, count, self.assumptions.tx_rj_ps_rms, self._tx_rj)
        grid = self.jitter.bit_times_ps(self._next_bit, count)
        self._next_bit += count
        return bits, times, grid

    def _cover(self, low, high):
        """Keep bits low to high - 1 in the buffer, dropping bits well before low."""
        if high > self._next_bit:
            bits, times, grid = self._more_bits(max(high - self._next_bit, 16 * self.block_words) + BACKLOG_UIS)
            keep = max(0, low - BACKLOG_UIS - self._first_bit)
            self._first_bit += keep
            self._bits = np.concatenate([self._bits[keep:], bits])
            self._times = np.concatenate([self._times[keep:], times])
            self._grid = np.concatenate([self._grid[keep:], grid])
            self._signs = 2.0 * self._bits - 1.0
            self._changes = np.diff(self._signs, prepend=self._signs[0])
            self._ticks = np.rint(self._times * self._scale).astype(np.int64)
            self._grid_ticks = np.rint(self._grid * self._scale).astype(np.int64)
        if low < self._first_bit:
            raise RuntimeError("the data clock moved back beyond the bits kept")

    def _draws(self):
        """Clock RJ in lookup steps, noise less the slicer offset, and the band's coin, for one word."""
        if self._draw == self.block_words:
            shape = (self.block_words, SAMPLES)
            self._clock_block = (self.assumptions.clock_rj_ps_rms * self._scale) * self._clock_rj.standard_normal(shape)
            self._noise_block = self.sigma_mv * self._noise.standard_normal(shape) - self.offset_mv
            self._coin_block = self._band.random(shape) < 0.5
            self._draw = 0
        row = self._draw
        self._draw += 1
        return self._clock_block[row], self._noise_block[row], self._coin_block[row]

    # sampling times of one word

    def _pattern(self, edge_code, data_code):
        """Sampling times within a word from the start of its first period (as lookup positions, in
        bus-bit order), their first and last, and the times of D0 and D180 in the first period."""
        key = (edge_code, data_code)
        if key not in self._patterns:
            blocks = self.blocks
            offset = (data_code - edge_code + CODES // 4) % CODES - CODES // 4
            e270 = -nearest(blocks.data_rise_ps[data_code] - blocks.edge_rise_ps[edge_code], offset * PERIOD_PS / CODES)
            e90 = e270 + (blocks.edge_fall_ps[edge_code] - blocks.edge_rise_ps[edge_code]) % PERIOD_PS
            d180 = (blocks.data_fall_ps[data_code] - blocks.data_rise_ps[data_code]) % PERIOD_PS
            skew = self.data_skew_ps
            within = np.array([skew, e90, d180 + skew, e270])
            periods = np.arange(2 * PERIODS).reshape(BUS_WORDS, 1, PERIODS) * PERIOD_PS
            first = self.rise_data[data_code] + blocks.sampling_instant_ps
            times = (first + periods + within[None, :, None]).ravel()
            self._patterns[key] = (times * self._scale + self._shift, float(times.min()), float(times.max()),
                                   float(first + skew), float(first + d180 + skew))
        return self._patterns[key]

    def _start_ps(self, data_code):
        """Start of the word's first clock period, with the data code unwrapped over the run."""
        if self._data_code is None:
            self._unwrapped_code = data_code
        else:
            self._unwrapped_code += (data_code - self._data_code + CODES // 2) % CODES - CODES // 2
        self._data_code = data_code
        wraps = (self._unwrapped_code - data_code) // CODES
        return (2 * PERIODS * self.words + wraps) * PERIOD_PS

    def _nominal(self, time_ps):
        """Nominal send time s with s + delay(s) = time_ps. Each fixed-point step shrinks the error by
        the delay's slope, so two steps leave 0.014 ps after 1.7 million words at 200 ppm."""
        delay = self._delay_at
        return time_ps - delay(time_ps - delay(time_ps))

    def _sent(self, time_ps, delay_ps):
        """Bit whose eye holds a sampling time, and the time as a phase of bit 0. delay_ps is the
        transmitter delay of bits sent about then."""
        since = time_ps - self.centre_ps
        bit = round((since - self._delay_at(since - delay_ps)) / UI_PS)
        return bit, time_ps - bit * UI_PS - self._delay_at(bit * UI_PS)

    def word(self, edge_code, data_code):
        """The two 16-bit bus words (earlier first) of the next 1 GHz word at these codes."""
        edge_code, data_code = as_index(edge_code), as_index(data_code)
        if not (0 <= edge_code < CODES and 0 <= data_code < CODES):
            raise ValueError(f"codes must lie within 0 to {CODES - 1}")
        clock, noise, coin = self._draws()
        start = self._start_ps(data_code)
        pattern, first, last, d0, d180 = self._pattern(edge_code, data_code)

        # slicer inputs, with spare bits each side of those that reach the samples
        delay = self._delay_at(self._nominal(start))
        ticks = ((pattern + start * self._scale) + clock).astype(np.int64)
        level = self._levels(ticks, start + first - self._clock_reach, start + last + self._clock_reach, delay)
        level += noise

        # decisions, against 0 because the noise draws carry the offset
        decision = level > 0
        d0_bit, d0_phase = self._sent(start + d0, delay)
        d180_bit, d180_phase = self._sent(start + d180, delay)
        sent_index = SENT_STEP + (d0_bit - self._first_bit)
        if d180_bit != d0_bit + 1:
            sent_index += FROM_D180 * (d180_bit - d0_bit - 1)
        sent = self._bits[sent_index]

        # a decision within the sensitivity band is a coin toss on an edge slicer and wrong on a data slicer
        unsure = np.abs(level) < self.band_mv / 2
        if unsure.any():
            decision = np.where(unsure, coin, decision)
            doubtful = unsure[DATA]
            if doubtful.any():
                decision[DATA] = np.where(doubtful, ~sent, decision[DATA])
        wrong = int(np.count_nonzero(decision[DATA] != sent))
        self.errors += wrong
        self.bits_checked += len(sent)
        self._offsets.append((data_code - edge_code) % CODES)
        self._phases.append((d0_phase, d180_phase))
        self._word_errors.append(wrong)
        if len(self._offsets) == self.block_words:
            self._flush()

        self.words += 1
        both = int.from_bytes(np.packbits(decision, bitorder="little").tobytes(), "little")
        return both & 0xFFFF, both >> 16

    # slicer inputs

    def _levels(self, ticks, early_ps, late_ps, delay_ps):
        """Noiseless slicer inputs at lookup positions ticks, which lie from early_ps to late_ps."""
        low = math.floor((early_ps - self._reach_end_ps - delay_ps) / UI_PS) - 2
        high = math.ceil((late_ps - self._reach_start_ps - delay_ps) / UI_PS) + 3
        if high > self._next_bit or low < self._first_bit:
            self._cover(low, high)
        low, high = low - self._first_bit, high - self._first_bit

        # each bit adds its change of level from the one before it. The first bit of the window stands
        # for every settled bit before it and adds its whole level, read at its send time without RJ,
        # so the RJ of long-settled bits does not move the ripple of the settled level.
        sent = self._ticks[low:high].copy()
        sent[0] = self._grid_ticks[low]
        weights = self._changes[low:high].copy()
        weights[0] = self._signs[low]
        return self._step[ticks[:, None] - sent] @ weights

    def levels(self, times_ps):
        """Slicer inputs (mV) without noise or offset at receive times (ps) from the transmitter origin."""
        times = np.asarray(times_ps, dtype=float)
        if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
            raise ValueError("times must be a non-empty 1-D array of finite values")

        # one word's span at a time, which the step table's padding covers
        levels = np.empty(len(times))
        groups = np.floor((times - times.min()) / (2 * PERIODS * PERIOD_PS)).astype(np.int64)
        for group in np.unique(groups):
            chosen = np.flatnonzero(groups == group)
            early, late = float(times[chosen].min()), float(times[chosen].max())
            ticks = (times[chosen] * self._scale + self._shift).astype(np.int64)
            levels[chosen] = self._levels(ticks, early, late, self._delay_at(self._nominal(early)))
        return levels

    # phase histograms

    def _flush(self):
        if not self._offsets:
            return
        offsets = np.array(self._offsets)
        phases = np.array(self._phases)
        errors = np.array(self._word_errors)
        for offset in np.unique(offsets):
            chosen = offsets == offset
            self._histograms.setdefault(int(offset), PhaseHistogram(HISTOGRAM_BIN_PS)).add(phases[chosen])
            if self._record is not None:
                entry = self._record.setdefault(int(offset), OffsetRecord())
                entry.d0.add(phases[chosen, 0])
                entry.d180.add(phases[chosen, 1])
                entry.words += int(np.count_nonzero(chosen))
                entry.errors += int(errors[chosen].sum())
        self._offsets, self._phases, self._word_errors = [], [], []

    def start_record(self):
        """Keep D0 and D180 phases, words and data errors of each data offset from the next word on."""
        self._flush()
        self._record = {}

    def stop_record(self):
        """What was kept since start_record(), as a dict of OffsetRecord by data offset."""
        if self._record is None:
            raise RuntimeError("no record was started")
        self._flush()
        record, self._record = self._record, None
        return record

    def histogram(self, offset=None):
        """Data sampling phases of bit 0 (ps from the transmitter origin) of every word so far,
        or of the words at one data offset."""
        self._flush()
        total = PhaseHistogram(HISTOGRAM_BIN_PS)
        for key, histogram in self._histograms.items():
            if offset is None or key == offset % CODES:
                total.merge(histogram)
        return total

    def clear(self):
        """Start the error count and the phase histograms again, for example after bring-up."""
        self.errors = 0
        self.bits_checked = 0
        self._offsets, self._phases, self._word_errors = [], [], []
        self._histograms = {}

    def error_rate(self):
        if self.bits_checked == 0:
            raise RuntimeError("no data bit has been decided")
        return self.errors / self.bits_checked

    def centred_codes(self, offset=16):
        """Codes whose D0 samples nearest the eye centre, with the edge code offset codes below."""
        times = self.blocks.data_rise_ps + self.blocks.sampling_instant_ps + self.data_skew_ps
        distance = np.abs(nearest(times - self.centre_ps, 0.0, UI_PS))
        data = int(np.argmin(distance))
        return (data - offset) % CODES, data


def cost_per_word(model, words=20000, edge_code=None, data_code=None):
    """CPU seconds a word of model.word() over a fixed count of words (the model moves on)."""
    if edge_code is None or data_code is None:
        edge_code, data_code = model.centred_codes()
    start = time.process_time()
    for _ in range(words):
        model.word(edge_code, data_code)
    return (time.process_time() - start) / words
