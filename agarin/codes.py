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

# Offsets the logic may set. Every capture keeps MARGIN_PS over the whole range at every corner
# once the edge slicers are captured on the edge divider (lane bench), and the margin scan's tt
# bathtub edges lie at 2.4 and 27.8 codes, so the clamp reaches the ends of the range.
CLAMP = (0, 32)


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


def check_delays(delays, names, what, limit=PERIOD_PS / 2):
    checked = {}
    for name in names:
        if name not in delays:
            raise ValueError(f"no {what} for {name}")
        fast, slow = (float(value) for value in delays[name])
        if not (np.isfinite(fast) and np.isfinite(slow)) or not 0 < fast <= slow < limit:
            raise ValueError(f"{what} of {name} must be 0 < fastest <= slowest < {limit:g} ps, not {fast}, {slow}")
        checked[name] = (fast, slow)
    return checked


def check_flop(flop, what):
    """(setup, hold) of a flop in ps; either may be negative, their sum may not."""
    try:
        setup, hold = (float(value) for value in flop)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be a (setup, hold) pair of numbers") from None
    if not (np.isfinite(setup) and np.isfinite(hold)) or setup + hold <= 0 or max(abs(setup), abs(hold)) > PERIOD_PS / 2:
        raise ValueError(f"{what} setup {setup} and hold {hold} ps are not a flop's aperture")
    return setup, hold


def offset_grid(offsets):
    offsets = np.asarray(list(offsets), dtype=int)
    if offsets.ndim != 1 or len(offsets) == 0 or offsets.min() < 0 or offsets.max() > MAX_OFFSET:
        raise ValueError(f"offsets must lie within 0 to {MAX_OFFSET}")
    edge = np.arange(CODES)[:, None]
    return offsets, edge, (edge + offsets[None, :]) % CODES


def edge_lead(clock_curves, offsets=range(MAX_OFFSET + 1)):
    """How long (ps) each cke rise comes before the ckd rise it serves, [edge code, offset position]."""
    offsets, edge, data = offset_grid(offsets)
    nominal = offsets[None, :] * PERIOD_PS / CODES
    return wrap(clock_curves.data_rise[data] - clock_curves.edge_rise[edge], nominal)


def capture_margins(clock_curves, ts, td, flop, offsets=range(MAX_OFFSET + 1)):
    """Early and late margins (ps) of the demux's first-rank captures, [edge code, offset position].

    ts maps each slicer to its (fastest, slowest) clock-to-output delay. td maps "rise" and "fall" to
    the data divider's delay from ckd rise to the ck4i phases and from ckdb rise to the ck4q phases,
    and "edge_rise" and "edge_fall" to the edge divider's delay from cke rise to ck4e and from ckeb
    rise to ck4eq. flop is the first-rank flop's (setup, hold). Each slicer is captured on the next
    edge of the other phase of its own clock, so the data captures depend on the data code and the
    edge captures on the edge code. The early margin runs from the slowest output change to the
    earliest capture less setup, the late margin from the latest capture plus hold to the fastest
    change of the next decision.
    """
    ts = check_delays(ts, SLICERS, "ts", limit=PERIOD_PS)
    td = check_delays(td, ("rise", "fall", "edge_rise", "edge_fall"), "td")
    setup, hold = check_flop(flop, "the first-rank flop's")
    offsets, edge, data = offset_grid(offsets)
    shape = np.broadcast(edge, data).shape

    # each slicer fires on one phase of its clock and is captured on the next edge of the other
    data_high = wrap(clock_curves.data_fall[data] - clock_curves.data_rise[data], PERIOD_PS / 2)
    edge_high = wrap(clock_curves.edge_fall[edge] - clock_curves.edge_rise[edge], PERIOD_PS / 2)
    gap = {"d0": data_high, "d180": PERIOD_PS - data_high, "e270": edge_high, "e90": PERIOD_PS - edge_high}
    phase = {"d0": "fall", "d180": "rise", "e270": "edge_fall", "e90": "edge_rise"}

    early, late = {}, {}
    for name in SLICERS:
        fast, slow = ts[name]
        capture = np.broadcast_to(gap[name], shape)
        early[name] = capture + td[phase[name]][0] - slow - setup
        late[name] = PERIOD_PS + fast - capture - td[phase[name]][1] - hold
    return early, late


def retime_margins(clock_curves, td_rise, flop, offsets=range(MAX_OFFSET + 1)):
    """Setup and hold margins (ps) of the edge divider's flops that take ck4i and ck4ib on cke rise.

    td_rise is the data divider's (fastest, slowest) delay from ckd rise to ck4i and ck4ib, and flop
    the (setup, hold) of the edge divider's flop at its input pin. The sample comes edge_lead before
    a ckd rise, after the change of the rise before it and before the change of that rise.
    """
    fast, slow = check_delays({"rise": td_rise}, ("rise",), "td")["rise"]
    setup, hold = check_flop(flop, "the edge divider flop's")
    lead = edge_lead(clock_curves, offsets)
    return PERIOD_PS - lead - slow - setup, lead + fast - hold


def rank2_margins(after, before, lead, trained_lead):
    """Margins (ps) of the ck2 rank's captures of an edge demux at each edge code and offset.

    after and before are the shortest times from a first-rank change to the next ck2 or ck2b rise
    and from that rise to the next change, measured at the trained codes, whose cke comes
    trained_lead before ckd. A cke that comes earlier by some time moves the first-rank changes of
    the edge demuxes earlier by as much, against ck2 and ck2b, which follow ckd.
    """
    values = np.asarray([after, before, trained_lead], dtype=float)
    if not np.all(np.isfinite(values)) or after <= 0 or before <= 0:
        raise ValueError(f"the ck2 rank's spans must be positive, not {after}, {before}")
    shift = np.asarray(lead, dtype=float) - trained_lead
    return after + shift, before - shift


def worst_by_offset(early, late):
    """Worst early and late margin at each offset over every edge code and capture."""
    return (np.min([value.min(axis=0) for value in early.values()], axis=0),
            np.min([value.min(axis=0) for value in late.values()], axis=0))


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
