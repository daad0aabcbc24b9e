from typing import NamedTuple

import numpy as np

from agarin import eye

PERIOD_PS = 125.0
UI_PS = 62.5
CODES = 64
MAX_OFFSET = 32


class Choice(NamedTuple):
    edge_code: int
    data_offset: int
    data_code: int
    edge_time_ps: float
    data_time_ps: float


def check_curve(curve, name):
    """PI curve: clock arrival at the slicer for codes 0 to 63, ps within one 125 ps period."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (CODES,) or not np.all(np.isfinite(curve)):
        raise ValueError(f"{name} PI curve must hold 64 finite arrival times")
    if np.any(curve < 0) or np.any(curve >= PERIOD_PS):
        raise ValueError(f"{name} PI curve must lie within 0 to 125 ps")
    return curve


def distance(a, b, period=UI_PS):
    """Circular distance between times modulo the period."""
    return np.abs((np.asarray(a) - b + period / 2) % period - period / 2)


def sampling_times(curve, instant):
    return (curve + instant) % PERIOD_PS


def edge_code(edge_curve, instant, crossing):
    """Edge code whose sampling time is nearest the transition crossing.

    E270 samples after cke rise and E90 after cke fall, 62.5 ps later, so the
    distance is taken modulo one UI.
    """
    times = sampling_times(check_curve(edge_curve, "edge"), instant)
    return int(np.argmin(distance(times, crossing)))


def data_offset(data_curve, edge, instant, centre):
    """Offset from 0 to 32 codes whose data sampling time is nearest the eye centre."""
    times = sampling_times(check_curve(data_curve, "data"), instant)
    offsets = np.arange(MAX_OFFSET + 1)
    return int(offsets[np.argmin(distance(times[(edge + offsets) % CODES], centre))])


def choose(data_curve, edge_curve, instant, crossing, centre):
    """First-cut codes from the PI curves, the slicer's sampling instant after its
    clock edge, and the noiseless eye's crossing and centre (all ps from T0)."""
    if not all(np.isfinite([instant, crossing, centre])):
        raise ValueError("instant, crossing and centre must be finite")
    edge = edge_code(edge_curve, instant, crossing)
    offset = data_offset(data_curve, edge, instant, centre)
    data = (edge + offset) % CODES
    return Choice(edge, offset, data,
                  float(sampling_times(np.asarray(edge_curve, dtype=float)[edge], instant)),
                  float(sampling_times(np.asarray(data_curve, dtype=float)[data], instant)))


def eye_times(pulse, bits, start_ps, steps=eye.STEPS):
    """Crossing and centre (ps from T0) of the noiseless eye of the bits through
    the pulse response, whose first sample is at start_ps."""
    crossing = eye.superposition_crossing(pulse, bits, UI_PS, start_ps, steps)
    noiseless = eye.superposition_eye(pulse, bits, UI_PS, start_ps, steps=steps)
    if noiseless.width_ui <= 0:
        raise ValueError("the noiseless eye is closed")
    return crossing, noiseless.centre_time
