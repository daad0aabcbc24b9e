import numpy as np


def energy_per_bit(time, current, vdd, start, bits, ui, *, sign):
    """Supply energy per bit in pJ over [start, start + bits ui].

    sign is +1 when the current is positive while the supply delivers and -1
    for the current through an ngspice voltage source, which is negative then.
    """
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    time = np.asarray(time, dtype=float)
    current = sign * np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase and every sample be finite")
    if bits < 1 or ui <= 0 or vdd <= 0:
        raise ValueError("bits, UI and vdd must be positive")
    stop = start + bits * ui
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} lies outside the waveform")

    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    supplied = np.interp(window, time, current)
    joules = vdd * np.trapezoid(supplied, window)
    if joules <= 0:
        raise ValueError("the supply took energy in; check the current's sign")
    return joules / bits * 1e12
