import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.special import ndtr

from model.assumptions import Assumptions
from model.blocks import CODES, PERIOD_PS, STEPS, UI_PS
from model.histogram import PhaseHistogram

FINE = 8
PHASE_STEP_PS = UI_PS / STEPS / FINE
PHASES_PER_UI = STEPS * FINE
VOLT_STEP_MV = 0.1
RJ_SIGMAS = 12
KEEP = 1e-40
SMALLEST = 1e-300

# RJ is cut at 12 sigma (Q(12) = 1.8e-33), so an estimate below 1e-30 is reported as 1e-30
RESOLVED_BER = 1e-30


class EyeError(ValueError):
    pass


class BathtubError(EyeError):
    pass


class CursorTable:
    """h(t) = amplitude (pulse(t) - pulse[0]) / 2 in mV, zero outside the pulse, on a grid of
    per_step points to each 1/32 UI pulse step.

    The pulse is refined with a monotone cubic so that a sharp edge does not ring between its samples.
    """

    def __init__(self, blocks, amplitude=1.0, per_step=FINE):
        if not math.isfinite(amplitude):
            raise EyeError("amplitude must be finite")
        time = blocks.pulse_time_ps()
        shape = PchipInterpolator(time, amplitude * (blocks.pulse_mv - blocks.pulse_mv[0]) / 2)
        self.start_ps = float(time[0])
        self.step_ps = UI_PS / STEPS / per_step
        self.values = shape(self.start_ps + np.arange((len(time) - 1) * per_step + 1) * self.step_ps)
        self.end_ps = self.start_ps + (len(self.values) - 1) * self.step_ps

    def times_ps(self):
        return self.start_ps + np.arange(len(self.values)) * self.step_ps

    def at_index(self, index):
        index = np.asarray(index)
        inside = (index >= 0) & (index < len(self.values))
        return np.where(inside, self.values[np.clip(index, 0, len(self.values) - 1)], 0.0)

    def cursors(self, index):
        """Cursors h(t - k UI) for every bit k that reaches grid point index, main cursor (k = 0) first."""
        before = index // PHASES_PER_UI
        after = (len(self.values) - 1 - index) // PHASES_PER_UI
        others = index - PHASES_PER_UI * np.concatenate([np.arange(1, before + 1), -np.arange(1, after + 1)])
        return float(self.at_index(index)), self.at_index(others)


def peak_distortion(table):
    """Worst-case opening h0 - sum |h_k| at every grid point of the pulse."""
    residue = np.arange(len(table.values)) % PHASES_PER_UI
    magnitude = np.bincount(residue, weights=np.abs(table.values), minlength=PHASES_PER_UI)
    return table.values - (magnitude[residue] - np.abs(table.values))


def eye_centre_ps(blocks, amplitude=1.0):
    """Middle of the noiseless worst-case eye of bit 0 (its best point if that eye is shut)."""
    table = CursorTable(blocks, amplitude)
    opening = peak_distortion(table)
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return table.start_ps + best * table.step_ps
    left, right = best, best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < len(opening) - 1 and opening[right + 1] > 0:
        right += 1
    return table.start_ps + (left + right) / 2 * table.step_ps


def isi_distribution(cursors, step=VOLT_STEP_MV):
    """Voltages and probabilities of sum_k s_k c_k with every s_k an independent +-1.

    Each cursor's mass is split between the two nearest bins, which keeps every mean exact.
    """
    cursors = np.sort(np.abs(np.asarray(cursors, dtype=float)))[::-1]
    cursors = cursors[cursors > step * 1e-3]
    half = int(np.ceil(cursors.sum() / step)) + len(cursors) + 2
    pmf = np.zeros(2 * half + 1)
    pmf[half] = 1.0
    reach = 0
    for cursor in cursors:
        whole = int(cursor // step)
        part = cursor / step - whole
        reach = min(half, reach + whole + 1)
        low, high = half - reach, half + reach + 1
        old = pmf[low:high].copy()
        new = np.zeros_like(old)
        size = len(old)
        new[whole:] += (1 - part) * old[:size - whole]
        new[whole + 1:] += part * old[:size - whole - 1]
        new[:size - whole] += (1 - part) * old[whole:]
        new[:size - whole - 1] += part * old[whole + 1:]
        pmf[low:high] = new / 2
    keep = np.flatnonzero(pmf > KEEP)
    return (keep - half) * step, pmf[keep]


def lower_tail(distribution, limit, sigma):
    """P(isi + noise < limit) for each limit, noise Gaussian of sigma."""
    values, weights = distribution
    limit = np.atleast_1d(np.asarray(limit, dtype=float))
    return ndtr((limit[:, None] - values[None, :]) / max(sigma, 1e-9)) @ weights


def rj_weights(sigma_ps, step_ps=PHASE_STEP_PS):
    """Gaussian timing jitter as weights on grid offsets -span to span."""
    if sigma_ps <= 0:
        return np.zeros(1, dtype=int), np.ones(1)
    span = int(np.ceil(RJ_SIGMAS * sigma_ps / step_ps))
    offsets = np.arange(-span, span + 1)
    return offsets, ndtr((offsets + 0.5) * step_ps / sigma_ps) - ndtr((offsets - 0.5) * step_ps / sigma_ps)


class PhaseCurve:
    """log10 BER against the sampling phase of bit 0 (ps from the transmitter origin)."""

    def __init__(self, phases_ps, log_ber):
        self.phases_ps = np.asarray(phases_ps, dtype=float)
        self.log_ber = np.asarray(log_ber, dtype=float)
        if self.phases_ps.shape != self.log_ber.shape or len(self.phases_ps) < 3:
            raise EyeError("phases and BER must be 1-D arrays of one length")

    def ber(self, phase_ps):
        return 10 ** np.interp(phase_ps, self.phases_ps, self.log_ber)

    def mean_ber(self, histogram):
        """BER averaged over a histogram of absolute sampling phases."""
        phases, weights = histogram.points()
        return float(np.dot(self.ber(phases), weights))

    def span_ps(self, target):
        """Edges of the run of phases at or below the target BER around the best phase (None if shut)."""
        level = math.log10(target)
        passing = self.log_ber <= level
        best = int(np.argmin(self.log_ber))
        if not passing[best]:
            return None
        left, right = best, best
        while left > 0 and passing[left - 1]:
            left -= 1
        while right < len(passing) - 1 and passing[right + 1]:
            right += 1
        if left == 0 or right == len(passing) - 1:
            raise EyeError("the eye reaches the end of its phase window")
        edges = []
        for inside, outside in ((left, left - 1), (right, right + 1)):
            fraction = (level - self.log_ber[inside]) / (self.log_ber[outside] - self.log_ber[inside])
            edges.append(self.phases_ps[inside] + fraction * (self.phases_ps[outside] - self.phases_ps[inside]))
        return edges[0], edges[1]

    def width_ui(self, target=1e-12):
        span = self.span_ps(target)
        return 0.0 if span is None else (span[1] - span[0]) / UI_PS

    def best_phase_ps(self, target=1e-12):
        span = self.span_ps(target)
        if span is None:
            return float(self.phases_ps[np.argmin(self.log_ber)])
        return (span[0] + span[1]) / 2

    def convolved(self, errors):
        """BER(phase + e) averaged over a histogram of phase errors e."""
        shifts, weights = errors.points()
        total = self.ber(self.phases_ps[:, None] + shifts[None, :]) @ weights
        return PhaseCurve(self.phases_ps, np.log10(np.maximum(total, SMALLEST)))


class StatEye:
    """Statistical eye of bit 0 from the block measurements of one corner.

    Every cursor other than the main one is an independent +-1, so the eye does not depend on the
    pattern. Voltage noise is Gaussian (CTLE and slicer), random jitter is Gaussian in time
    (transmitter and clock path), and a decision within the sensitivity band counts as an error.
    The antipodal eye is symmetric, so the static offset costs the same in either direction.
    """

    def __init__(self, blocks, assumptions=None, *, amplitude=1.0):
        self.blocks = blocks
        self.assumptions = assumptions or Assumptions()
        self.sigma_mv = self.assumptions.noise_mv_rms(blocks)
        self.offset_mv = self.assumptions.slicer_offset_mv
        self.band_mv = self.assumptions.sensitivity_band_mv
        self.table = CursorTable(blocks, amplitude)
        self.centre_ps = eye_centre_ps(blocks, amplitude)
        self.jitter = rj_weights(self.assumptions.rj_ps_rms())

        # phase grid of two UIs about the centre
        middle = int(round((self.centre_ps - self.table.start_ps) / self.table.step_ps))
        self.indices = np.arange(middle - PHASES_PER_UI, middle + PHASES_PER_UI + 1)
        self.phases_ps = self.table.start_ps + self.indices * self.table.step_ps
        self._distributions = {}
        self.curve = self.phase_curve(0.0)

    def _distribution(self, index):
        if index not in self._distributions:
            main, others = self.table.cursors(index)
            self._distributions[index] = (main, isi_distribution(others))
        return self._distributions[index]

    def _ber_without_rj(self, index, threshold_mv):
        """Error probability for a bit of either value with the slicer at threshold + offset."""
        main, distribution = self._distribution(index)
        threshold = np.atleast_1d(threshold_mv) + self.offset_mv
        ones = lower_tail(distribution, threshold + self.band_mv / 2 - main, self.sigma_mv)
        zeros = lower_tail(distribution, -threshold + self.band_mv / 2 - main, self.sigma_mv)
        return (ones + zeros) / 2

    def _ber(self, index, threshold_mv):
        offsets, weights = self.jitter
        return sum(weight * self._ber_without_rj(index + offset, threshold_mv)
                   for offset, weight in zip(offsets, weights))

    def phase_curve(self, threshold_mv=0.0):
        offsets, weights = self.jitter
        extended = np.arange(self.indices[0] + offsets[0], self.indices[-1] + offsets[-1] + 1)
        without = np.array([self._ber_without_rj(index, threshold_mv)[0] for index in extended])
        total = np.convolve(without, weights[::-1], mode="valid")
        return PhaseCurve(self.phases_ps, np.log10(np.maximum(total, SMALLEST)))

    def ber(self, phase_ps, threshold_mv=0.0):
        if threshold_mv == 0.0:
            return self.curve.ber(phase_ps)
        position = (np.asarray(phase_ps, dtype=float) - self.table.start_ps) / self.table.step_ps
        below = np.floor(position).astype(int)
        result = []
        for index, fraction in zip(np.atleast_1d(below), np.atleast_1d(position - below)):
            low, high = (math.log10(max(float(self._ber(i, threshold_mv)[0]), SMALLEST)) for i in (index, index + 1))
            result.append(10 ** (low + fraction * (high - low)))
        return result[0] if np.ndim(phase_ps) == 0 else np.array(result)

    def phase_ber(self, phases_ps, threshold_mv=0.0):
        """BER at each phase with the slicer moved by threshold_mv, interpolated in log BER between grid
        points as the phase curve is, over only the grid points that the phases reach."""
        position = (np.atleast_1d(np.asarray(phases_ps, dtype=float)) - self.table.start_ps) / self.table.step_ps
        if len(position) == 0 or not np.all(np.isfinite(position)):
            raise EyeError("phases must be finite and at least one")
        below = np.floor(position).astype(int)
        first, last = int(below.min()), int(below.max()) + 1
        offsets, weights = self.jitter
        extended = np.arange(first + offsets[0], last + offsets[-1] + 1)
        without = np.array([self._ber_without_rj(index, threshold_mv)[0] for index in extended])
        log_ber = np.log10(np.maximum(np.convolve(without, weights[::-1], mode="valid"), SMALLEST))
        low, high = log_ber[below - first], log_ber[below + 1 - first]
        return 10 ** (low + (position - below) * (high - low))

    def width_ui(self, target=1e-12):
        return self.curve.width_ui(target)

    def best_phase_ps(self, target=1e-12):
        return self.curve.best_phase_ps(target)

    def height_mv(self, target=1e-12, phase_ps=None):
        """Height of the BER contour at a phase (default the middle of the eye's width).

        The offset moves the slicer inside the contour but does not change its height.
        """
        phase = self.best_phase_ps(target) if phase_ps is None else phase_ps
        index = int(round((phase - self.table.start_ps) / self.table.step_ps))

        def ber(threshold):
            return float(self._ber(index, threshold - self.offset_mv)[0])

        if ber(0.0) > target:
            return 0.0
        low, high = 0.0, abs(self._distribution(index)[0]) + self.band_mv + 10 * self.sigma_mv
        while high - low > 0.01:
            middle = (low + high) / 2
            low, high = (middle, high) if ber(middle) <= target else (low, middle)
        return 2 * low

    def convolved(self, errors):
        return self.curve.convolved(errors)

    def mean_ber(self, histogram):
        return self.curve.mean_ber(histogram)


def code_phases_ps(blocks, edge_code, offsets, centre_ps, delay_ps=0.0, data_skew_ps=0.0, anchor=None):
    """Sampling phases of D0 and D180 for each data offset, as phases of bit 0 near centre_ps.

    The data code is edge_code + offset. Phases are unwrapped along the offsets and moved by whole
    UIs so that their median lies within half a UI of the centre. anchor = (offset, phase_ps) pins
    D0 at that offset to a phase, such as the mean phase that a run recorded there.
    """
    offsets = np.asarray(offsets, dtype=int)
    if offsets.ndim != 1 or len(offsets) == 0 or np.any(np.diff(offsets) <= 0):
        raise BathtubError("offsets must be a rising list of codes")
    codes = (edge_code + offsets) % CODES
    rise = np.unwrap(blocks.data_rise_ps[codes], period=PERIOD_PS)
    high = (blocks.data_fall_ps[codes] - blocks.data_rise_ps[codes]) % PERIOD_PS
    d0 = rise + blocks.sampling_instant_ps + data_skew_ps - delay_ps
    if anchor is None:
        d0 -= UI_PS * np.round((np.median(d0) - centre_ps) / UI_PS)
    else:
        position = np.flatnonzero(offsets == anchor[0])
        if len(position) != 1:
            raise BathtubError(f"anchor offset {anchor[0]} is not among the offsets")
        d0 += anchor[1] - d0[position[0]]
    return d0, d0 + high - UI_PS


def bathtub(curve, blocks, edge_code, offsets, centre_ps, delay_ps=0.0, data_skew_ps=0.0, anchor=None):
    """log10 BER at each data offset, D0 and D180 decisions weighted alike."""
    d0, d180 = code_phases_ps(blocks, edge_code, offsets, centre_ps, delay_ps, data_skew_ps, anchor)
    return np.log10(np.maximum((curve.ber(d0) + curve.ber(d180)) / 2, SMALLEST))


def recorded_bathtub(curve, histograms, offsets):
    """log10 BER at each data offset, averaged over the sampling phases recorded at that offset
    (histograms maps an offset to its PhaseHistogram, as LaneModel.histogram(offset) gives)."""
    return np.log10(np.maximum([curve.mean_ber(histograms[offset]) for offset in offsets], SMALLEST))


def width_codes(offsets, log_ber, target=1e-4):
    """Width in codes of the passing run around the best offset, edges interpolated in log BER.

    An edge that does not pass the target inside the offsets given cannot be placed, so it fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    log_ber = np.asarray(log_ber, dtype=float)
    if offsets.shape != log_ber.shape or offsets.ndim != 1 or len(offsets) < 3 or not np.all(np.isfinite(log_ber)):
        raise BathtubError("a bathtub needs finite BERs at three offsets or more")
    level = math.log10(target)
    best = int(np.argmin(log_ber))
    if log_ber[best] > level:
        return 0.0
    left, right = best, best
    while left > 0 and log_ber[left - 1] <= level:
        left -= 1
    while right < len(log_ber) - 1 and log_ber[right + 1] <= level:
        right += 1
    if left == 0 or right == len(log_ber) - 1:
        side = "low" if left == 0 else "high"
        raise BathtubError(f"the {side} side of the bathtub stays below {target:g} to the last offset")
    edges = []
    for inside, outside in ((left, left - 1), (right, right + 1)):
        fraction = (level - log_ber[inside]) / (log_ber[outside] - log_ber[inside])
        edges.append(offsets[inside] + fraction * (offsets[outside] - offsets[inside]))
    return float(edges[1] - edges[0])


def ber_estimate(blocks, assumptions, phase_histogram, eye=None):
    """log10 of the BER averaged over the closed loop's histogram of data sampling phases,
    at least log10(RESOLVED_BER)."""
    if not isinstance(phase_histogram, PhaseHistogram):
        raise EyeError("the BER estimate needs a phase histogram")
    eye = eye or StatEye(blocks, assumptions)
    return math.log10(max(eye.mean_ber(phase_histogram), RESOLVED_BER))
