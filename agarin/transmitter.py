import numpy as np

from agarin.clocks import CLOCK_ORIGIN as T0

UI = 62.5e-12
SWING = 0.8
SOURCE_RESISTANCE = 50.0
RISE_FRACTION = 0.10

# points per edge, in time constants; every point is a simulator breakpoint, so they are few
EDGE_GRID = np.array([0, 0.25, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 4, 5, 6.5, 8, 10, 12.0])


def time_constant(ui=UI, rise_fraction=RISE_FRACTION):
    """RC time constant whose 10-90 % rise is rise_fraction of a UI."""
    return rise_fraction * ui / np.log(9.0)


def crossing_delay(ui=UI, rise_fraction=RISE_FRACTION):
    """Delay from a bit boundary to the 50 % point of a full edge."""
    return time_constant(ui, rise_fraction) * np.log(2.0)


def edges(bits, ui=UI, t0=T0, rise_fraction=RISE_FRACTION, idle_level=0.0):
    """Normalised differential drive (+-1 for bits 1 and 0) at the PWL points.

    Bit n is driven from t0 + n ui. Before t0 the drive sits at idle_level and
    after the last bit it holds that bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return level_edges(2.0 * bits - 1.0, ui, t0, rise_fraction, idle_level)


def level_edges(levels, ui=UI, t0=T0, rise_fraction=RISE_FRACTION, idle_level=0.0):
    """Normalised drive for any sequence of levels, one a UI from t0."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.abs(levels) <= 1):
        raise ValueError("levels must be a non-empty sequence within -1 to 1")
    if ui <= 0 or t0 < 0 or not 0 < rise_fraction < 0.2:
        raise ValueError("bad UI, time origin or rise fraction")

    steps = np.diff(np.concatenate([[idle_level], levels]))
    starts = t0 + ui * np.arange(len(levels))
    starts, steps = starts[steps != 0], steps[steps != 0]
    tau = time_constant(ui, rise_fraction)

    # first-order response to each step, summed
    time = np.unique(np.concatenate([[0.0, t0 + ui * len(levels)], (starts[:, None] + tau * EDGE_GRID).ravel()]))
    elapsed = np.clip(time[None, :] - starts[:, None], 0.0, None)
    level = idle_level + (steps[:, None] * (1.0 - np.exp(-elapsed / tau))).sum(axis=0)
    return time, level


def pwl(name, node, time, volts):
    pairs = [f"{t:.9e} {v:.7f}" for t, v in zip(time, volts)]
    lines = [f"{name} {node} 0 PWL("]
    lines += ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines.append("+ )")
    return lines


def source_lines(bits, *, common_mode, ui=UI, t0=T0, swing=SWING, rise_fraction=RISE_FRACTION, idle_level=0.0):
    """ngspice lines of the bench transmitter driving txp and txn through 50 ohm.

    swing is the differential peak-to-peak into a 100 ohm load, so each side's
    open-circuit voltage moves swing/2 about the common mode. Data rests at zero
    differential before t0, because the channel's AC-coupling capacitors charge
    to the operating point and must hold the centre of the eye.
    """
    time, level = edges(bits, ui, t0, rise_fraction, idle_level)
    return drive_lines(time, level, common_mode, swing)


def drive_lines(time, level, common_mode, swing):
    """Both sides' PWL sources behind their 50 ohm, for a normalised drive."""
    amplitude = swing / 2
    lines = pwl("Vtxp", "txp_s", time, common_mode + amplitude * level)
    lines.append(f"Rtxp txp_s txp {SOURCE_RESISTANCE:g}")
    lines += pwl("Vtxn", "txn_s", time, common_mode - amplitude * level)
    lines.append(f"Rtxn txn_s txn {SOURCE_RESISTANCE:g}")
    return lines


def half_pulse_lines(sign, *, common_mode, ui=UI, t0=T0, swing=SWING, rise_fraction=RISE_FRACTION):
    """One UI at +1 (sign 1) or -1 (sign -1) from zero differential and back.

    The receiver then moves about its balanced operating point, as it does with
    data, and the difference of the two signs is the response to a full-swing
    pulse without the offset that a pulse from a resting level would carry.
    """
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    time, level = level_edges([float(sign), 0.0], ui, t0, rise_fraction, 0.0)
    return drive_lines(time, level, common_mode, swing)
