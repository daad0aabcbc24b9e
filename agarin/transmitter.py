import numpy as np

from agarin.clocks import CLOCK_ORIGIN as T0

UI = 62.5e-12
SWING = 0.8
SOURCE_RESISTANCE = 50.0
RISE_FRACTION = 0.10

# The open-circuit source switches in RAMP, centred on the bit boundary. An edge at the time
# origin can't start before it, so that one edge is late by up to half a ramp (0.05 ps).
RAMP = 0.1e-12


def time_constant(ui=UI, rise_fraction=RISE_FRACTION):
    """RC time constant whose 10-90 % rise is rise_fraction of a UI."""
    if ui <= 0 or not 0.05 <= rise_fraction <= 0.10:
        raise ValueError(f"transmitter edges of {rise_fraction} UI are outside 0.05 to 0.10 UI")
    return rise_fraction * ui / np.log(9.0)


def shunt_capacitance(ui=UI, rise_fraction=RISE_FRACTION):
    """Capacitor on each output that gives the RC edge into 50 ohm a side (25 ohm behind it)."""
    return time_constant(ui, rise_fraction) / (SOURCE_RESISTANCE / 2)


def crossing_delay(ui=UI, rise_fraction=RISE_FRACTION):
    """Delay from a bit boundary to the 50 % point of a full edge."""
    return time_constant(ui, rise_fraction) * np.log(2.0)


def edges(bits, ui=UI, t0=T0, idle_level=0.0, ramp=RAMP):
    """Normalised open-circuit drive (+-1 for bits 1 and 0) at its PWL points.

    Bit n is driven from t0 + n ui. Before t0 the drive sits at idle_level and
    after the last bit it holds that bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return level_edges(2.0 * bits - 1.0, ui, t0, idle_level, ramp)


def level_edges(levels, ui=UI, t0=T0, idle_level=0.0, ramp=RAMP):
    """Drive for any sequence of levels, one a UI from t0, with two PWL points an edge."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.abs(levels) <= 1):
        raise ValueError("levels must be a non-empty sequence within -1 to 1")
    if ui <= 0 or t0 < 0 or not 0 < ramp < ui / 4:
        raise ValueError("bad UI, time origin or ramp")

    previous = np.concatenate([[idle_level], levels[:-1]])
    change = np.flatnonzero(levels != previous)
    starts = np.maximum(t0 + change * ui - ramp / 2, 0.0)
    time = np.column_stack([starts, starts + ramp]).ravel()
    level = np.column_stack([previous[change], levels[change]]).ravel()

    stop = t0 + ui * len(levels)
    time = np.concatenate([[0.0], time, [stop]])
    level = np.concatenate([[idle_level], level, [levels[-1]]])
    if time[1] == 0.0:
        time, level = time[1:], level[1:]
    return time, level


def pwl(name, node, time, volts):
    pairs = [f"{t:.9e} {v:.7f}" for t, v in zip(time, volts)]
    lines = [f"{name} {node} 0 PWL("]
    lines += ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines.append("+ )")
    return lines


def source_lines(bits, *, common_mode, ui=UI, t0=T0, swing=SWING, rise_fraction=RISE_FRACTION, idle_level=0.0):
    """ngspice lines of the bench transmitter driving txp and txn.

    swing is the differential peak-to-peak into a 100 ohm load. Data rests at
    zero differential before t0, because the channel's AC-coupling capacitors
    charge to the operating point and must hold the centre of the eye.
    """
    time, level = edges(bits, ui, t0, idle_level)
    return drive_lines(time, level, common_mode, swing, shunt_capacitance(ui, rise_fraction))


def drive_lines(time, level, common_mode, swing, capacitance):
    """Both sides' sharp sources behind their 50 ohm, each output with its shunt capacitor.

    The open-circuit source moves swing/2 a side, so that the 100 ohm load sees swing.
    """
    amplitude = swing / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += pwl(f"Vtx{side}", f"tx{side}_s", time, common_mode + sign * amplitude * level)
        lines.append(f"Rtx{side} tx{side}_s tx{side} {SOURCE_RESISTANCE:g}")
        lines.append(f"Ctx{side} tx{side} 0 {capacitance * 1e15:.3f}f")
    return lines


def half_pulse_lines(sign, *, common_mode, ui=UI, t0=T0, swing=SWING, rise_fraction=RISE_FRACTION):
    """One UI at +1 (sign 1) or -1 (sign -1) from zero differential and back.

    The receiver then moves about its balanced operating point, as it does with
    data, and the difference of the two signs is the response to a full-swing
    pulse without the offset that a pulse from a resting level would carry.
    """
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    time, level = level_edges([float(sign), 0.0], ui, t0, 0.0)
    return drive_lines(time, level, common_mode, swing, shunt_capacitance(ui, rise_fraction))
