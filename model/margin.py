import math

import numpy as np

from model.blocks import UI_PS
from model.histogram import PhaseHistogram
from model.stateye import SMALLEST, code_phases_ps

TARGET_BER = 1e-4


class MarginError(ValueError):
    pass


def scan_ber(counts, bits, errors_per_line_error, limit):
    """Offsets and line BER of a scan from its counts (offset to count) over bits a code, with
    errors_per_line_error counts for each wrong line bit and every count saturating at limit."""
    if not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise MarginError(f"bits a code must be a whole number above 0, not {bits!r}")
    if (not isinstance(errors_per_line_error, (int, np.integer)) or isinstance(errors_per_line_error, bool)
            or errors_per_line_error <= 0):
        raise MarginError(f"scan counts a line error must be a whole number above 0, not {errors_per_line_error!r}")
    check_limit(limit)
    if not counts:
        raise MarginError("the scan has no counts")
    offsets = sorted(counts)
    if any(not isinstance(offset, (int, np.integer)) for offset in offsets):
        raise MarginError("scan offsets must be whole numbers")
    if np.any(np.diff(offsets) != 1):
        raise MarginError(f"scan offsets {offsets[0]} to {offsets[-1]} are not consecutive")
    values = [counts[offset] for offset in offsets]
    for offset, value in zip(offsets, values):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < 0:
            raise MarginError(f"the count of offset {offset} is not a count: {value!r}")
        if value > limit:
            raise MarginError(f"the count of offset {offset} ({value}) lies above the counter's limit of {limit}")
    lines = np.array(values, dtype=float) / errors_per_line_error
    return np.array(offsets, dtype=int), lines / bits


def check_limit(limit):
    if not isinstance(limit, (int, np.integer)) or isinstance(limit, bool) or limit <= 0:
        raise MarginError(f"a count limit must be a whole number above 0, not {limit!r}")


def saturated(counts, limit):
    """Offsets whose count stands at the limit, where the count is only a lower bound."""
    check_limit(limit)
    return sorted(offset for offset, value in counts.items() if value >= limit)


def ceiling_log10(bits, errors_per_line_error, limit, target=TARGET_BER):
    """log10 of the line rate at which a count saturates, the highest rate a scan code can show.

    Both bathtubs are cut there before their edges are taken. A saturated count says only that the
    rate is at least this, so a model code above it is brought down to the same anchor.
    """
    if not isinstance(bits, (int, np.integer)) or isinstance(bits, bool) or bits <= 0:
        raise MarginError(f"bits a code must be a whole number above 0, not {bits!r}")
    if (not isinstance(errors_per_line_error, (int, np.integer)) or isinstance(errors_per_line_error, bool)
            or errors_per_line_error <= 0):
        raise MarginError(f"scan counts a line error must be a whole number above 0, not {errors_per_line_error!r}")
    check_limit(limit)
    rate = limit / errors_per_line_error / bits
    if rate <= target:
        raise MarginError(f"a count saturates at a line rate of {rate:.3g}, not above the target of {target:g}, "
                          f"so no edge can be placed")
    return math.log10(rate)


def capped(log_ber, ceiling):
    """A bathtub (log10 BER) held at or below the saturation ceiling, scan and model alike."""
    log_ber = np.asarray(log_ber, dtype=float)
    if log_ber.ndim != 1 or not np.all(np.isfinite(log_ber)):
        raise MarginError("a bathtub must be a list of finite log10 BERs")
    if not math.isfinite(ceiling):
        raise MarginError(f"the ceiling must be a finite log10 BER, not {ceiling!r}")
    return np.minimum(log_ber, ceiling)


def floor_log10(bits):
    """log10 of half a line error over bits, the rate given to a code that shows no error."""
    if not isinstance(bits, (int, np.integer)) or isinstance(bits, bool) or bits <= 0:
        raise MarginError(f"bits a code must be a whole number above 0, not {bits!r}")
    return math.log10(0.5 / bits)


def floored_log_ber(ber, bits):
    """log10 BER with a code that shows no error taken at half a line error over its bits.

    A zero count has no logarithm, and half an error sits below the rate of a single error,
    so the passing codes stay under every code that saw one.
    """
    ber = np.asarray(ber, dtype=float)
    if np.any(ber < 0) or not np.all(np.isfinite(ber)):
        raise MarginError("a BER must be finite and at least 0")
    floor_log10(bits)
    return np.log10(np.maximum(ber, 0.5 / bits))


def floored_model(log_ber, bits):
    """A model bathtub (log10 BER) held at or above the scan's floor for the same bits a code.

    The edge is interpolated between the last code under the target and the first above it.
    A scan's last passing code usually shows no error and sits at the floor, so the model's
    code is raised to the same floor; otherwise the two edges would come from unlike anchors.
    """
    log_ber = np.asarray(log_ber, dtype=float)
    if log_ber.ndim != 1 or np.any(np.isnan(log_ber)) or np.any(log_ber > 0):
        raise MarginError("a model bathtub must be a list of log10 BERs at or below 0")
    return np.maximum(log_ber, floor_log10(bits))


def bathtub_edges(offsets, log_ber, target=TARGET_BER):
    """Offsets where a bathtub passes the target on each side of its best code, interpolated in log BER.

    A side that stays at or below the target up to the last offset given is unresolved and
    gives None, because the edge cannot be placed without extrapolating.
    """
    offsets = np.asarray(offsets, dtype=float)
    log_ber = np.asarray(log_ber, dtype=float)
    if offsets.ndim != 1 or offsets.shape != log_ber.shape or len(offsets) < 2:
        raise MarginError("a bathtub needs one BER for each of two offsets or more")
    if not np.all(np.isfinite(log_ber)) or not np.all(np.isfinite(offsets)):
        raise MarginError("a bathtub needs finite offsets and BERs")
    if np.any(np.diff(offsets) <= 0):
        raise MarginError("bathtub offsets must rise")
    level = math.log10(target)
    best = int(np.argmin(log_ber))
    if log_ber[best] > level:
        raise MarginError(f"no offset reaches {target:g}")

    left, right = best, best
    while left > 0 and log_ber[left - 1] <= level:
        left -= 1
    while right < len(log_ber) - 1 and log_ber[right + 1] <= level:
        right += 1

    def crossing(inside, outside):
        fraction = (level - log_ber[inside]) / (log_ber[outside] - log_ber[inside])
        return float(offsets[inside] + fraction * (offsets[outside] - offsets[inside]))

    low = None if left == 0 else crossing(left, left - 1)
    high = None if right == len(log_ber) - 1 else crossing(right, right + 1)
    return low, high


def width(edges):
    """Width between two edges, or None when either is unresolved."""
    low, high = edges
    if low is None or high is None:
        return None
    return high - low


def width_error(scan_edges, model_edges):
    """Magnitude of the difference of the two widths, or None when an edge is unresolved."""
    scan, model = width(scan_edges), width(model_edges)
    if scan is None or model is None:
        return None
    return abs(scan - model)


def reference_phases(blocks, edge_code, offsets, anchor):
    """D0 and D180 sampling phases (ps) of each data offset with the edge held at edge_code,
    pinned so that D0 at anchor[0] lies at anchor[1]."""
    return code_phases_ps(blocks, edge_code, offsets, 0.0, anchor=anchor)


def phase_errors(record, offsets, d0_ps, d180_ps, bin_ps=0.05):
    """Histogram of the recorded sampling phases less the reference phase of their offset and slicer.

    record maps a data offset to its OffsetRecord. Each error is folded into one UI about zero,
    since a phase of bit 0 and its reference may lie a bit apart.
    """
    reference = {int(offset): (d0, d180) for offset, d0, d180 in zip(offsets, d0_ps, d180_ps)}
    errors = PhaseHistogram(bin_ps)
    for offset, entry in record.items():
        if offset not in reference:
            raise MarginError(f"offset {offset} was recorded but has no reference phase")
        for histogram, phase in zip((entry.d0, entry.d180), reference[offset]):
            if histogram.total == 0:
                continue
            occupied = histogram.counts > 0
            shifted = histogram.centres_ps()[occupied] - phase
            errors.add((shifted + UI_PS / 2) % UI_PS - UI_PS / 2, histogram.counts[occupied])
    if errors.total == 0:
        raise MarginError("no phase was recorded during the scan")
    return errors


def recorded_bathtub(curve, record, offsets):
    """log10 BER of each offset: the eye convolved with the phase errors recorded at that offset and
    read at its phase, D0 and D180 decisions weighted alike.

    An error is a recorded phase less the phase of the offset, so the convolution read at that phase is
    the eye's BER averaged over the recorded phases themselves, which is how it is computed here.
    The model gives each phase against the bit whose eye holds it, so a phase that has slipped by a
    bit is read where the checker, which follows the stream, sees it.
    """
    rates = []
    for offset in offsets:
        if offset not in record:
            raise MarginError(f"no phase was recorded at offset {offset}")
        entry = record[offset]
        if entry.d0.total == 0 or entry.d180.total == 0:
            raise MarginError(f"offset {offset} has no D0 or no D180 phase")
        rates.append((curve.mean_ber(entry.d0) + curve.mean_ber(entry.d180)) / 2)
    return np.log10(np.maximum(rates, SMALLEST))


def statistical_bathtub(curve, d0_ps, d180_ps):
    """log10 BER of each offset from a phase curve, D0 and D180 decisions weighted alike."""
    return np.log10(np.maximum((curve.ber(np.asarray(d0_ps)) + curve.ber(np.asarray(d180_ps))) / 2, SMALLEST))
