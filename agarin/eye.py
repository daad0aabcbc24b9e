from typing import NamedTuple

import numpy as np

STEPS = 32


class EyeError(ValueError):
    pass


class Eye(NamedTuple):
    height_mv: float
    width_ui: float
    centre_ui: float
    best_ui: float
    origin: float
    ui: float

    @property
    def centre_time(self):
        return self.origin + self.centre_ui * self.ui


class Folded(NamedTuple):
    """Samples of one UI a row, column j at (j - lead) / steps UI after the row's start, and each row's bit."""
    samples: np.ndarray
    ones: np.ndarray
    origin: float
    ui: float
    lead: int

    @property
    def steps(self):
        return self.samples.shape[1] - 1 - 2 * self.lead


class Opening(NamedTuple):
    width_ui: float
    centre_time: float


def check_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise EyeError("time and voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time does not increase")
    return time, voltage


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise EyeError("bits must be a non-empty sequence of 0 and 1")
    return bits.astype(bool)


def fold(time, voltage, ui, origin, skip=0, steps=STEPS):
    """Samples v(origin + (skip + k + j / steps) ui) for j = 0 to steps, one row k a UI.

    The last column is the next UI's start, so an eye whose crossings are
    tighter than a step still closes inside the window.
    """
    time, voltage = check_waveform(time, voltage)
    if ui <= 0 or skip < 0:
        raise EyeError("UI must be positive and skip not negative")
    first = origin + skip * ui
    units = int(np.floor((time[-1] - first) / ui + 1e-9))
    if first < time[0] or units < 1:
        raise EyeError("waveform does not cover one UI after the skipped ones")
    phase = np.arange(steps + 1) / steps
    return np.interp(first + (np.arange(units)[:, None] + phase) * ui, time, voltage)


def openings(samples, ones):
    """Lowest '1' sample minus highest '0' sample at each phase."""
    if ones.all() or not ones.any():
        raise EyeError("the decisions need both ones and zeros")
    return samples[ones].min(axis=0) - samples[~ones].max(axis=0)


def open_span(opening, threshold, best=None):
    """Edges, in steps, of the open run around the best phase (None if closed)."""
    best = int(np.argmax(opening)) if best is None else best
    if opening[best] <= threshold:
        return None
    left, right = best, best
    while left > 0 and opening[left - 1] > threshold:
        left -= 1
    while right < len(opening) - 1 and opening[right + 1] > threshold:
        right += 1
    if left == 0 or right == len(opening) - 1:
        raise EyeError("the eye is open at the edge of the fold window; move the origin")
    left_edge = left - (opening[left] - threshold) / (opening[left] - opening[left - 1])
    right_edge = right + (opening[right] - threshold) / (opening[right] - opening[right + 1])
    return left_edge, right_edge


def eye_of(samples, ones, threshold, origin, ui, lead=0):
    """Eye of folded samples whose window starts lead samples before the origin and ends lead after it."""
    opening = openings(samples, ones)
    steps = samples.shape[1] - 1 - 2 * lead
    best = lead + int(np.argmax(opening[lead:lead + steps]))
    span = open_span(opening, threshold, best)
    if span is None:
        width, centre = 0.0, (best - lead) / steps
    else:
        width, centre = (span[1] - span[0]) / steps, ((span[0] + span[1]) / 2 - lead) / steps
    return Eye(1e3 * float(opening[best]), float(width), float(centre), (best - lead) / steps, float(origin), float(ui))


def measure(time, voltage, ui, origin, *, skip=0, bits=None, latency=0, threshold=0.0, steps=STEPS):
    """Eye of a differential waveform folded on UIs starting at origin.

    UI k after the origin carries bits[k - latency]; UIs outside the bits are
    left out. Without bits, each UI's decision is its sign at the middle of
    the fold window. The threshold (V) sets where the eye counts as open.
    """
    samples = fold(time, voltage, ui, origin, skip, steps)
    units = skip + np.arange(len(samples))
    if bits is None:
        ones = samples[:, steps // 2] > 0
    else:
        bits = check_bits(bits)
        index = units - latency
        known = (index >= 0) & (index < len(bits))
        if not known.any():
            raise EyeError("no UI of the waveform carries a known bit")
        samples, ones = samples[known], bits[index[known]]
    return eye_of(samples, ones, threshold, origin, ui)


def fold_bits(time, voltage, ui, origin, bits, *, skip=0, latency=0, lead=STEPS // 4, steps=STEPS):
    """Folded eye of a waveform whose UI k after the origin carries bits[k - latency].

    Each row reaches lead samples before its UI and lead samples after it, so an eye that sits
    off the origin by up to lead samples still closes inside the window.
    """
    time, voltage = check_waveform(time, voltage)
    bits = check_bits(bits)
    if ui <= 0 or skip < 0 or lead < 0 or steps < 2:
        raise EyeError("UI and steps must be positive, skip and lead not negative")
    before = lead * ui / steps
    first = origin + skip * ui
    units = int(np.floor((time[-1] - first - before) / ui + 1e-9))
    if first - before < time[0] or units < 1:
        raise EyeError("waveform does not cover one UI after the skipped ones")
    phase = (np.arange(steps + 1 + 2 * lead) - lead) / steps
    index = skip + np.arange(units) - latency
    known = (index >= 0) & (index < len(bits))
    if not known.any():
        raise EyeError("no UI of the waveform carries a known bit")
    rows = np.arange(units)[known]
    samples = np.interp(first + (rows[:, None] + phase) * ui, time, voltage)
    return Folded(samples, bits[index[known]], float(origin), float(ui), int(lead))


def decisions(folded):
    ones = np.asarray(folded.ones, dtype=bool)
    if ones.all() or not ones.any():
        raise EyeError("the decisions need both ones and zeros")
    return ones


def level_extremes(folded):
    """Lowest '1' and highest '0' at each column."""
    ones = decisions(folded)
    return folded.samples[ones].min(axis=0), folded.samples[~ones].max(axis=0)


def height_at(folded, time):
    """Height (mV) at one sampling time, folded onto the eye's UI; each row is interpolated first."""
    if not np.isfinite(time):
        raise EyeError("the sampling time must be finite")
    phase = ((time - folded.origin) / folded.ui) % 1.0
    column = folded.lead + phase * folded.steps
    low = min(int(np.floor(column)), folded.samples.shape[1] - 2)
    fraction = column - low
    values = folded.samples[:, low] * (1 - fraction) + folded.samples[:, low + 1] * fraction
    ones = decisions(folded)
    return 1e3 * float(values[ones].min() - values[~ones].max())


def opening_at(folded, level):
    """Width and centre of the span where every '1' is above +level and every '0' below -level.

    The span is the open run around the phase with the most margin in the eye's own UI. A closed
    eye has width 0 and no centre (nan).
    """
    if not level >= 0:
        raise EyeError("the level must not be negative")
    low_one, high_zero = level_extremes(folded)
    margin = np.minimum(low_one - level, -level - high_zero)
    best = folded.lead + int(np.argmax(margin[folded.lead:folded.lead + folded.steps + 1]))
    span = open_span(margin, 0.0, best)
    if span is None:
        return Opening(0.0, float("nan"))
    centre = ((span[0] + span[1]) / 2 - folded.lead) / folded.steps
    return Opening(float((span[1] - span[0]) / folded.steps), folded.origin + centre * folded.ui)


def eye_of_folded(folded, threshold=0.0):
    return eye_of(folded.samples, folded.ones, threshold, folded.origin, folded.ui, folded.lead)


def superposed(pulse, bits, steps=STEPS):
    """One period of sum_n s_n h(t - n UI) / 2, with s_n = 2 b_n - 1.

    h is the full-swing pulse response less its first sample, which must be
    the settled level before the pulse arrives. The bit pattern repeats, so
    the pulse's tail wraps around the period.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2 * steps or not np.all(np.isfinite(pulse)):
        raise EyeError("pulse must be a finite 1-D array of at least two UIs")
    signs = 2.0 * check_bits(bits) - 1.0
    length = len(signs) * steps

    response = np.zeros(length)
    np.add.at(response, np.arange(len(pulse)) % length, pulse - pulse[0])
    impulses = np.zeros(length)
    impulses[::steps] = signs
    return np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(response))) / 2


def crossing_time(time, voltage, ui, origin):
    """Circular mean of the zero crossings folded on one UI, as a time in [origin, origin + ui)."""
    time, voltage = check_waveform(time, voltage)
    above = voltage > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    if len(index) == 0:
        raise EyeError("the waveform never crosses zero")
    crossings = time[index] - voltage[index] * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])
    angle = 2 * np.pi * (crossings - origin) / ui
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 1e-6:
        raise EyeError("crossings spread over the whole UI")
    return origin + (np.angle(mean) / (2 * np.pi) % 1.0) * ui


def periodic_crossing(wave, steps):
    """Mean crossing of a periodic superposed waveform, in samples within [0, steps)."""
    samples = np.arange(len(wave) + 1, dtype=float)
    return crossing_time(samples, np.append(wave, wave[0]), steps, 0.0)


def superposition_fold(pulse, bits, ui, start, *, steps=STEPS):
    """Folded noiseless eye of the bits through the pulse response.

    pulse[m] is taken at start + m ui / steps for a pulse sent at time 0 of
    the same scale. The fold origin is the mean crossing just before the pulse
    peak, so row 0 is bit 0's and the origin is an absolute time.
    """
    wave = superposed(pulse, bits, steps)
    peak = int(np.argmax(np.asarray(pulse) - pulse[0]))
    first = int(round(peak - (peak - periodic_crossing(wave, steps)) % steps))
    units = len(wave) // steps

    # A clean eye closes within a sample of its crossing, and the sample nearest the crossing can then read
    # open, so the window reaches a quarter UI past each end.
    lead = steps // 4
    index = (first - lead + steps * np.arange(units)[:, None] + np.arange(steps + 1 + 2 * lead)) % len(wave)
    return Folded(wave[index], check_bits(bits), float(start + first * ui / steps), float(ui), lead)


def superposition_eye(pulse, bits, ui, start, *, threshold=0.0, steps=STEPS):
    """Noiseless eye of the bits through the pulse response, on the origin of superposition_fold."""
    return eye_of_folded(superposition_fold(pulse, bits, ui, start, steps=steps), threshold)


def superposition_crossing(pulse, bits, ui, start, steps=STEPS):
    """Mean transition crossing of the noiseless eye, as a time within [start, start + ui)."""
    return start + periodic_crossing(superposed(pulse, bits, steps), steps) * ui / steps


def signed_error_pct(model, transistor):
    """Model minus transistor, in percent of the transistor figure."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise EyeError(f"no agreement figure against a transistor figure of {transistor}")
    return (model - transistor) / transistor * 100


def error_pct(model, transistor):
    """Magnitude of the model's error in percent of the transistor figure."""
    return abs(signed_error_pct(model, transistor))


def centre_offset(model, transistor):
    """Transistor centre minus model centre (s); both eyes must be open."""
    if not (np.isfinite(model.centre_time) and np.isfinite(transistor.centre_time)):
        raise EyeError("an eye is closed, so it has no centre")
    return transistor.centre_time - model.centre_time


def agreement(model, transistor):
    """Height and width errors (%) of the model eye against the transistor eye."""
    return error_pct(model.height_mv, transistor.height_mv), error_pct(model.width_ui, transistor.width_ui)
