import math
from dataclasses import dataclass

import numpy as np

from model.blocks import UI_PS
from model.histogram import PhaseHistogram
from model.stateye import PHASE_STEP_PS, PHASES_PER_UI, EyeError, PhaseCurve, StatEye

TARGET = 1e-12
BISECTIONS = 30
REACH_PS = UI_PS
SHUT_PS = UI_PS / 2
# a sampled phase outside the curve's window lies in another bit's eye, so it counts as a coin toss
OUTSIDE_BER = 0.5
ISI_SIGMAS = 12


class MarginError(EyeError):
    pass


@dataclass
class Margin:
    """Largest extra shift each way that keeps the BER at or below the target.

    A shut eye, one that misses the target at every shift, gives a negative margin on both sides of
    half a UI in time or of the assumed offset in voltage.
    """
    low: float
    high: float
    shut: bool = False

    @property
    def worst(self):
        return min(self.low, self.high)


def check_target(target):
    if not (isinstance(target, (int, float)) and 0 < target < 1):
        raise MarginError(f"target BER {target!r} is not a probability")


def phase_points(histogram):
    if not isinstance(histogram, PhaseHistogram):
        raise MarginError("a margin needs the loop's phase histogram")
    if histogram.total == 0:
        raise MarginError("the phase histogram is empty")
    return histogram.points()


def bisect(passes, inside, outside, steps):
    """Last passing point between a passing inside and a failing outside, after a fixed count of halvings."""
    for _ in range(steps):
        middle = (inside + outside) / 2
        inside, outside = (middle, outside) if passes(middle) else (inside, middle)
    return inside


def timing_margin(curve, histogram, target=TARGET, steps=BISECTIONS, reach_ps=REACH_PS):
    """Early (low) and late (high) margin in ps of a loop's phases against a BER curve.

    The whole histogram is moved early and late, and each side's largest shift that keeps the mean
    BER at or below the target is found by bisection. A histogram that fails at its own phases is
    first moved to the best shift on a grid, so one side comes out negative.
    """
    if not isinstance(curve, PhaseCurve):
        raise MarginError("a timing margin needs a BER curve")
    if not np.all(np.isfinite(curve.log_ber)) or np.any(np.diff(curve.phases_ps) <= 0):
        raise MarginError("the BER curve must be finite on rising phases")
    check_target(target)
    phases, weights = phase_points(histogram)
    window = curve.phases_ps[0], curve.phases_ps[-1]

    def mean_ber(shift):
        moved = phases + shift
        inside = (moved >= window[0]) & (moved <= window[1])
        return float(np.dot(np.where(inside, curve.ber(moved), OUTSIDE_BER), weights))

    def passes(shift):
        return mean_ber(shift) <= target

    start = 0.0
    if not passes(start):
        grid = np.arange(-reach_ps, reach_ps + PHASE_STEP_PS / 2, PHASE_STEP_PS)
        bers = [mean_ber(shift) for shift in grid]
        best = int(np.argmin(bers))
        if bers[best] > target:
            return Margin(-SHUT_PS, -SHUT_PS, shut=True)
        start = float(grid[best])

    sides = []
    for direction, name in ((-1, "early"), (1, "late")):
        outside = start + direction * reach_ps
        if passes(outside):
            raise MarginError(f"the {name} side still passes {target:g} {reach_ps:g} ps from the start")
        sides.append(direction * bisect(passes, start, outside, steps))
    return Margin(*sides)


def voltage_margin(eye, histogram, target=TARGET, steps=BISECTIONS):
    """Margin in mV beyond the eye's assumed offset and band, with the slicer's threshold moved down (low)
    and up (high), each BER taken over the loop's phases.

    The offset adds to an upward move, so the upward side is the smaller one. An eye that misses the
    target even with the offset cancelled is shut, and both sides are the offset, negative.
    """
    if not isinstance(eye, StatEye):
        raise MarginError("a voltage margin needs a statistical eye")
    check_target(target)
    phases, weights = phase_points(histogram)

    def passes(threshold):
        return float(np.dot(eye.phase_ber(phases, threshold), weights)) <= target

    offset = eye.offset_mv
    if not passes(-offset):
        return Margin(-offset, -offset, shut=True)
    residue = np.arange(len(eye.table.values)) % PHASES_PER_UI
    swing = float(np.max(np.bincount(residue, weights=np.abs(eye.table.values))))
    reach = swing + eye.band_mv + ISI_SIGMAS * eye.sigma_mv + 2 * offset

    sides = []
    for sign, name in ((-1, "down"), (1, "up")):
        if passes(sign * reach):
            raise MarginError(f"the threshold still passes {target:g} moved {name} by {reach:.1f} mV")
        sides.append(bisect(lambda shift: passes(sign * shift), -sign * offset, reach, steps))
    return Margin(*sides)


def with_settling(histogram, errors_ps):
    """The histogram with every phase taking each settling error in turn, all errors weighted alike."""
    phase_points(histogram)
    errors = np.asarray(errors_ps, dtype=float).ravel()
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise MarginError("settling errors must be finite and at least one")
    centres = histogram.centres_ps()
    keep = histogram.counts > 0
    moved = PhaseHistogram(histogram.bin_ps, shift_ps=histogram.shift_ps)
    moved.add((centres[keep][:, None] + errors[None, :]).ravel(),
              np.repeat(histogram.counts[keep], len(errors)))
    return moved


def worst(margins):
    """Smallest of several margins."""
    values = list(margins)
    if not values or not all(math.isfinite(value) for value in values):
        raise MarginError("no finite margin to pick from")
    return min(values)
