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


# capture margins of the demux

SLICERS = ("d0", "e90", "d180", "e270")
CENTRE_OFFSET = 16
MARGIN_PS = 10.0

# Offsets the logic may set. The lane's late margin falls below MARGIN_PS above offset 28 at both
# fast corners (9.9 ps at 29, ff_hot), and the early margin stays above 20 ps down to offset 0.
CLAMP = (0, 28)


class Curves(NamedTuple):
    """Arrival (ps, modulo 125 ps) of each clock at its slicers for codes 0 to 63.

    data_fall and edge_fall are the instants that fire D180 and E90 and clock the divider's
    ck4q phases (ckdb and ckeb rising).
    """
    data_rise: np.ndarray
    data_fall: np.ndarray
    edge_rise: np.ndarray
    edge_fall: np.ndarray


def curves(data_rise, data_fall, edge_rise, edge_fall):
    return Curves(check_curve(data_rise, "data rise"), check_curve(data_fall, "data fall"),
                  check_curve(edge_rise, "edge rise"), check_curve(edge_fall, "edge fall"))


def wrap(value, about, period=PERIOD_PS):
    """value moved by whole periods to within half a period of about."""
    return about + (np.asarray(value, dtype=float) - about + period / 2) % period - period / 2


def check_delays(delays, names, what):
    checked = {}
    for name in names:
        if name not in delays:
            raise ValueError(f"no {what} for {name}")
        fast, slow = (float(value) for value in delays[name])
        if not (np.isfinite(fast) and np.isfinite(slow)) or not 0 < fast <= slow < PERIOD_PS / 2:
            raise ValueError(f"{what} of {name} must be 0 < fastest <= slowest < 62.5 ps, not {fast}, {slow}")
        checked[name] = (fast, slow)
    return checked


def capture_margins(clock_curves, ts, td, offsets=range(MAX_OFFSET + 1)):
    """Early and late margins (ps) of every demux capture, for each edge code and data offset.

    ts maps each slicer to its (fastest, slowest) clock-to-output delay and td maps "rise" and
    "fall" to the divider's delay from ckd rise to the ck4i phases and from ckdb rise to the ck4q
    phases. The early margin runs from the slowest output change to the earliest capture, the late
    margin from the latest capture to the fastest change of the next decision. Returns dicts of
    arrays indexed [edge code, offset position].
    """
    ts = check_delays(ts, SLICERS, "ts")
    td = check_delays(td, ("rise", "fall"), "td")
    offsets = np.asarray(list(offsets), dtype=int)
    if offsets.ndim != 1 or len(offsets) == 0 or offsets.min() < 0 or offsets.max() > MAX_OFFSET:
        raise ValueError(f"offsets must lie within 0 to {MAX_OFFSET}")

    edge = np.arange(CODES)[:, None]
    data = (edge + offsets[None, :]) % CODES
    lag = offsets[None, :] * PERIOD_PS / CODES

    # times from the ckd rise that fires D0
    start = clock_curves.data_rise[data]
    half = wrap(clock_curves.data_fall[data] - start, PERIOD_PS / 2)
    fire = {"d0": np.zeros_like(half), "d180": half,
            "e90": wrap(clock_curves.edge_fall[edge] - start, PERIOD_PS / 2 - lag),
            "e270": PERIOD_PS + wrap(clock_curves.edge_rise[edge] - start, -lag)}
    capture = {"d0": (half, "fall"), "e90": (PERIOD_PS, "rise"), "d180": (PERIOD_PS, "rise"),
               "e270": (PERIOD_PS + half, "fall")}

    early, late = {}, {}
    for name in SLICERS:
        base, phase = capture[name]
        fast, slow = ts[name]
        early[name] = base + td[phase][0] - (fire[name] + slow)
        late[name] = fire[name] + PERIOD_PS + fast - (base + td[phase][1])
    return early, late


def worst_by_offset(early, late):
    """Worst early and late margin at each offset over every edge code and slicer."""
    return (np.min([early[name].min(axis=0) for name in SLICERS], axis=0),
            np.min([late[name].min(axis=0) for name in SLICERS], axis=0))


def clamp(early, late, offsets=range(MAX_OFFSET + 1), margin=MARGIN_PS, centre=CENTRE_OFFSET):
    """Lowest and highest offset of the run about the centre in which every capture keeps margin."""
    offsets = list(offsets)
    if centre not in offsets:
        raise ValueError(f"the offsets must include {centre}")
    worst_early, worst_late = worst_by_offset(early, late)
    good = np.minimum(worst_early, worst_late) >= margin
    middle = offsets.index(centre)
    if not good[middle]:
        raise ValueError(f"offset {centre} itself keeps less than {margin} ps")
    low = high = middle
    while low > 0 and good[low - 1] and offsets[low - 1] == offsets[low] - 1:
        low -= 1
    while high < len(offsets) - 1 and good[high + 1] and offsets[high + 1] == offsets[high] + 1:
        high += 1
    return offsets[low], offsets[high]
