"""Bench quadrature clocks at 8 GHz for the clock buffer in front of the phase interpolators.

Every bench that needs absolute timing shares CLOCK_ORIGIN: ckip crosses its
common mode rising at CLOCK_ORIGIN + n * CLOCK_PERIOD, and the transmitter's
data source counts its bit times from the same instant.
"""
import argparse
import math

import numpy as np

CLOCK_ORIGIN = 0.0
CLOCK_PERIOD = 125e-12
QUADRATURE_LAG = CLOCK_PERIOD / 4

# The levels are those of a CML driver on the lane's own supply, high at vdd and 0.5 vdd a side like the
# interpolator core's loads, so they follow the corner's vdd (0.525 V common mode at tt). A fixed level
# would sit above vdd at the slow corners, which no driver on that supply can give.
SWING = 0.5
SUPPLY = "vdd"
RISE_10_90 = 20e-12
SOURCE_RESISTANCE = 50.0

# Each net's shunt capacitor is sized with the clock buffer's input counted in, so the edge at the
# buffer pins is RISE_10_90 rather than the unloaded source's (19.9 to 20.0 ps at the five corners).
INPUT_LOAD = 3e-15

# The source itself switches in RAMP. Its two corners are the only breakpoints of an edge, and
# ckip/ckin (ckqp/ckqn) share theirs, so the clocks cost four breakpoints a UI.
RAMP = 2e-12

CLOCK_NETS = ("ckip", "ckin", "ckqp", "ckqn")


def time_constant(rise):
    if not 15e-12 <= rise <= 25e-12:
        raise ValueError(f"clock 10-90 % rise {rise * 1e12:.1f} ps is outside 15 to 25 ps")
    return rise / math.log(9.0)


def shunt_capacitance(rise=RISE_10_90, load=INPUT_LOAD):
    capacitance = time_constant(rise) / SOURCE_RESISTANCE - load
    if load < 0 or capacitance <= 0:
        raise ValueError(f"a load of {load * 1e15:.1f} fF leaves no room for the shunt capacitor")
    return capacitance


def crossing_delay(rise=RISE_10_90, period=CLOCK_PERIOD, ramp=RAMP):
    """Delay from the middle of a source ramp to the 50 % crossing of the periodic RC response."""
    tau = time_constant(rise)
    decay = math.exp(-period / (2 * tau))
    ramp_term = math.log(2 * tau / ramp * math.sinh(ramp / (2 * tau))) if ramp > 0 else 0.0
    return tau * (math.log(2 / (1 + decay)) + ramp_term)


def waveform(time, delay=0.0, rise=RISE_10_90, period=CLOCK_PERIOD):
    """Steady-state RC response of a +-1 square wave with ideal steps, crossing 0 rising at delay + n * period."""
    tau = time_constant(rise)
    half = period / 2
    decay = math.exp(-half / tau)
    start = (1 - decay) / (1 + decay)
    crossing = tau * math.log(2 / (1 + decay))

    phase = np.mod(np.asarray(time, dtype=float) - delay + crossing, period)
    high = phase < half
    settle = 1 + start
    return np.where(high, 1 - settle * np.exp(-phase / tau), -1 + settle * np.exp(-(phase - half) / tau))


def level(value):
    return value if isinstance(value, str) else f"{value:.6f}"


def pulse(low, high, rising_at, period=CLOCK_PERIOD, ramp=RAMP):
    """ngspice PULSE whose ramps are centred on rising_at + n * period and half a period later.

    The source starts at the level it holds before its first ramp, so that the operating point
    sees a settled clock. A level is a number in volts or a SPICE expression such as {vdd}.
    """
    half = period / 2
    first = (rising_at - ramp / 2) % half
    rises_first = round(((rising_at - ramp / 2) - first) / half) % 2 == 0
    start, end = (low, high) if rises_first else (high, low)
    return (f"PULSE({level(start)} {level(end)} {first * 1e12:.4f}p {ramp * 1e12:g}p {ramp * 1e12:g}p "
            f"{(half - ramp) * 1e12:.4f}p {period * 1e12:.4f}p)")


def clock_sources(stop, swing=SWING, rise=RISE_10_90, origin=CLOCK_ORIGIN, nets=CLOCK_NETS,
                  period=CLOCK_PERIOD, load=INPUT_LOAD, supply=SUPPLY):
    """ngspice lines of the four clocks, each a sharp source behind 50 ohm with a shunt capacitor.

    Each side swings from supply down to (1 - swing) x supply, where supply names the deck's
    parameter, so the differential swing is twice swing x supply.
    """
    if stop <= 0:
        raise ValueError("stop time must be positive")
    if not 0 < swing < 1:
        raise ValueError(f"a clock swing of {swing} of the supply does not fit between it and ground")
    if len(nets) != 4:
        raise ValueError("four clock nets are needed: I+, I-, Q+, Q-")

    capacitance = shunt_capacitance(rise, load)
    shift = crossing_delay(rise, period)
    high, low = f"{{{supply}}}", f"{{{1 - swing:g}*{supply}}}"
    lines = [f"* bench clocks: {1e-9 / period:.1f} GHz from {supply} down to {1 - swing:g} {supply} a side, "
             f"{rise * 1e12:.1f} ps 10-90 % with {load * 1e15:g} fF of load, origin {origin * 1e12:g} ps"]
    phases = ((nets[0], origin, 1), (nets[1], origin, -1),
              (nets[2], origin + period / 4, 1), (nets[3], origin + period / 4, -1))
    for net, delay, sign in phases:
        rising_at = delay - shift if sign > 0 else delay - shift + period / 2
        lines.append(f"V{net}_source {net}_source 0 {pulse(low, high, rising_at, period)}")
        lines.append(f"R{net}_source {net}_source {net} {SOURCE_RESISTANCE:g}")
        lines.append(f"C{net}_source {net} 0 {capacitance * 1e15:.3f}f")
    return lines


def main():
    parser = argparse.ArgumentParser(description="ngspice lines for the bench quadrature clocks")
    parser.add_argument("stop", type=float, help="stop time, s")
    parser.add_argument("--swing", type=float, default=SWING, help="peak-to-peak a side, as a fraction of vdd")
    parser.add_argument("--rise", type=float, default=RISE_10_90, help="10-90 %% rise, s")
    args = parser.parse_args()
    print("\n".join(clock_sources(args.stop, args.swing, args.rise)))


if __name__ == "__main__":
    main()
