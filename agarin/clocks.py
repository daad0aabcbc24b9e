"""Bench quadrature clocks at 8 GHz for the phase interpolators.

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

# a CML driver like the interpolator core at tt: 0.35 V peak-to-peak a side about vdd - 0.175 V.
# The common mode is held at every corner, high enough to keep the pair tails out of triode at 0.665 V.
COMMON_MODE = 0.525
SWING = 0.35
RISE_10_90 = 20e-12
SOURCE_RESISTANCE = 50.0

# PWL breakpoints after an ideal edge, in time constants. Each one costs the simulator a time point, so they are few.
EDGE_SAMPLES = np.array([0, 0.3, 0.6, 0.9, 1.25, 1.7, 2.2, 2.9, 3.8, 5, 6.5])

CLOCK_NETS = ("ckip", "ckin", "ckqp", "ckqn")


def time_constant(rise):
    if not 15e-12 <= rise <= 25e-12:
        raise ValueError(f"clock 10-90 % rise {rise * 1e12:.1f} ps is outside 15 to 25 ps")
    return rise / math.log(9.0)


def waveform(time, delay=0.0, rise=RISE_10_90, period=CLOCK_PERIOD):
    """Periodic steady-state RC response of a +-1 square wave, crossing 0 rising at delay + n * period."""
    tau = time_constant(rise)
    half = period / 2
    decay = math.exp(-half / tau)
    start = (1 - decay) / (1 + decay)
    crossing = tau * math.log(2 / (1 + decay))

    phase = np.mod(np.asarray(time, dtype=float) - delay + crossing, period)
    high = phase < half
    settle = 1 + start
    return np.where(high, 1 - settle * np.exp(-phase / tau), -1 + settle * np.exp(-(phase - half) / tau))


def sample_times(stop, delay, rise=RISE_10_90, period=CLOCK_PERIOD):
    """PWL breakpoints: dense after each ideal edge, the exact crossing included, sparse on the flat."""
    tau = time_constant(rise)
    half = period / 2
    crossing = tau * math.log(2 / (1 + math.exp(-half / tau)))
    offsets = np.concatenate([EDGE_SAMPLES * tau, [crossing]])
    offsets = np.unique(offsets[offsets < half])

    first = delay - crossing - period * math.ceil((delay - crossing) / period)
    edges = np.arange(first, stop + period, half)
    times = (edges[:, None] + offsets[None, :]).ravel()
    times = times[(times > 0) & (times < stop)]
    return np.unique(np.concatenate([[0.0], times, [stop]]))


def pwl(times, values, per_line=6):
    pairs = [f"{t * 1e12:.4f}p {v:.6f}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def clock_sources(stop, common_mode=COMMON_MODE, swing=SWING, rise=RISE_10_90,
                  origin=CLOCK_ORIGIN, nets=CLOCK_NETS, period=CLOCK_PERIOD):
    """ngspice lines for the four clock sources, each behind its 50 ohm source resistance.

    swing is the single-ended peak-to-peak value, so the differential swing is 2 * swing.
    """
    if stop <= 0:
        raise ValueError("stop time must be positive")
    if swing <= 0 or common_mode <= swing / 2:
        raise ValueError(f"clock swing {swing} V does not fit about {common_mode} V")
    if len(nets) != 4:
        raise ValueError("four clock nets are needed: I+, I-, Q+, Q-")

    lines = [f"* bench clocks: {1e-9 / period:.1f} GHz, common mode {common_mode} V, "
             f"{swing} V peak-to-peak a side, {rise * 1e12:.1f} ps 10-90 %, origin {origin * 1e12:g} ps"]
    phases = ((nets[0], origin, 1), (nets[1], origin, -1),
              (nets[2], origin + period / 4, 1), (nets[3], origin + period / 4, -1))
    for net, delay, sign in phases:
        times = sample_times(stop, delay, rise, period)
        values = common_mode + sign * swing / 2 * waveform(times, delay, rise, period)
        lines.append(f"V{net}_source {net}_source 0 {pwl(times, values)}")
        lines.append(f"R{net}_source {net}_source {net} {SOURCE_RESISTANCE:g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="ngspice lines for the bench quadrature clocks")
    parser.add_argument("stop", type=float, help="stop time, s")
    parser.add_argument("--common-mode", type=float, default=COMMON_MODE)
    parser.add_argument("--swing", type=float, default=SWING, help="single-ended peak-to-peak, V")
    parser.add_argument("--rise", type=float, default=RISE_10_90, help="10-90 %% rise, s")
    args = parser.parse_args()
    print("\n".join(clock_sources(args.stop, args.common_mode, args.swing, args.rise)))


if __name__ == "__main__":
    main()
