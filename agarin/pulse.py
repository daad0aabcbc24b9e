import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from agarin import eye, spice, transmitter, waveform
from agarin.finfet import with_junctions

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "agarin_channel.spice"

UI = transmitter.UI
STEPS = eye.STEPS
T0 = transmitter.T0
TX_COMMON_MODE = 0.35
PULSE_UIS = 48
SETTLE_UIS = 40

# slicer inputs and CTLE tails
OUTPUTS = ("v(slp)", "v(sln)")
TAILS = ("v(xctle.sp)", "v(xctle.sn)")
VDSAT_LINES = ("op", "let tail_vdsat = 1e3 * @n.xctle.n3[vdssat]", 'echo "tail_vdsat_mv = $&tail_vdsat"')


class PulseError(ValueError):
    pass


def logged_value(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
    if len(values) != 1:
        raise PulseError(f"the log gives {len(values)} values of {name}, not one")
    try:
        return float(values[0])
    except ValueError:
        raise PulseError(f"{name} = {values[0]} is not a number") from None


def includes(corner, *more):
    files = [corner.header, corner.netlist, *more]
    for path in files:
        if not Path(path).is_file():
            raise FileNotFoundError(f"front end: no file {path}")
    return [f".include {Path(path).resolve()}" for path in files]


def front_end_lines(corner):
    """Channel, termination, CTLE and bias, with the four slicers held in precharge as the CTLE's load."""
    lines = includes(corner, CHANNEL)
    lines += ["Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]
    lines += ["Xchannel txp txn padp padn agarin_channel",
              "Xterm padp padn vcm vdd 0 agarin_term",
              "Xctle padp padn slp sln ibias_ctle vdd 0 agarin_ctle",
              "Xbias ibias_ctle ibias_pid ibias_pie ibias_ckb vdd 0 agarin_bias", ""]

    # interpolator bias inputs as their 32-fin diodes
    lines += [with_junctions("Npid ibias_pid ibias_pid 0 0 nmos_lvt nfin=32 l=20n"),
              with_junctions("Npie ibias_pie ibias_pie 0 0 nmos_lvt nfin=32 l=20n"),
              with_junctions("Nckb ibias_ckb ibias_ckb 0 0 nmos_lvt nfin=32 l=20n"), ""]

    # slicers with clk held low through the buffer's on-resistance
    lines += ["Rclk clk 0 100"]
    lines += [f"Xslicer{k} slp sln clk q{k} qb{k} vdd 0 agarin_slicer" for k in range(4)]
    return lines + [""]


def transient(stop, data, vectors, step=1e-12, before=()):
    # no rshunt here: 10 Mohm on each of the channel's several hundred nodes a line pulls the pad
    # common mode from 0.466 V to 0.26 V at ss_cold, and the CTLE tails with it
    return [f".tran {step * 1e12:g}p {stop * 1e12:.3f}p 0 {step * 1e12:g}p", ".option method=gear",
            ".control", *before, "run", f"wrdata {data} {' '.join(vectors)}",
            f"echo {spice.DONE}", ".endc", ".end", ""]


def step_bits(settle=SETTLE_UIS, length=PULSE_UIS):
    """Zeros long enough for the front end to settle low, then ones past the pulse window."""
    return np.concatenate([np.zeros(settle, dtype=np.uint8), np.ones(length + 1, dtype=np.uint8)])


def pulse_deck(corner, settle=SETTLE_UIS, length=PULSE_UIS):
    """Full-swing rising step at the slicer inputs, from a level held for settle UIs."""
    bits = step_bits(settle, length)
    stop = T0 + len(bits) * UI
    lines = [f"agarin front end, full-swing step after {settle} UI low, corner {corner.name}"]
    lines += front_end_lines(corner)
    lines += transmitter.source_lines(bits, common_mode=TX_COMMON_MODE)
    return lines + transient(stop, "step.txt", OUTPUTS + TAILS, before=VDSAT_LINES), stop


def pulse_from_step(time, step, edge, ui=UI, length=PULSE_UIS, steps=STEPS):
    """p(t) = s(t) - s(t - UI) for a bit sent at time 0, from a step s launched at `edge`.

    The samples are at m ui / steps for m = 0 to length * steps - 1. s must be settled
    at its low level from one UI before the edge.
    """
    time, step = np.asarray(time, dtype=float), np.asarray(step, dtype=float)
    if time.ndim != 1 or time.shape != step.shape or len(time) < 2:
        raise PulseError("time and step must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(step))) or np.any(np.diff(time) <= 0):
        raise PulseError("the step waveform must be finite with increasing time")
    grid = np.arange(length * steps) * ui / steps
    if edge - ui < time[0] or edge + grid[-1] > time[-1]:
        raise PulseError("the step waveform does not cover one UI before the edge to the end of the pulse")
    return np.interp(edge + grid, time, step) - np.interp(edge + grid - ui, time, step)


def settled_swing(time, step, edge, ui=UI, tolerance=0.01):
    """Swing of the step from its level at the edge to its last sample, and how far the level moved
    over the 4 UIs before the edge. A level that moves more than tolerance of the swing fails."""
    before = (time > edge - 4 * ui) & (time <= edge)
    if not before.any() or time[-1] <= edge:
        raise PulseError("the step waveform does not cover the edge")
    drift = float(np.ptp(step[before]))
    swing = float(step[-1] - step[before][-1])
    if swing <= 0 or drift > tolerance * swing:
        raise PulseError(f"the low level moves {drift * 1e3:.2f} mV before the edge against a swing of "
                         f"{swing * 1e3:.1f} mV")
    return swing, drift


class Step(NamedTuple):
    pulse: np.ndarray
    swing_mv: float
    drift_mv: float
    output_cm_v: float
    tail_vds_min_mv: float
    tail_vdsat_mv: float


def measure_step(corner, settle=SETTLE_UIS, length=PULSE_UIS):
    """Full-swing pulse at the slicer inputs (V), 1/32 UI steps from T0, and what the step run showed.

    The pulse is built from the large-signal step between settled levels, so a long run in the
    superposition reaches the levels that the CTLE really settles to.
    """
    folder = Path(corner.folder) / "pulse"
    folder.mkdir(parents=True, exist_ok=True)
    deck, stop = pulse_deck(corner, settle, length)
    log = spice.run("\n".join(deck), folder, "step")
    time, values = waveform.read_wrdata(folder / "step.txt", stop, vectors=len(OUTPUTS + TAILS))
    differential = values[:, 0] - values[:, 1]
    edge = T0 + settle * UI
    pulse = pulse_from_step(time, differential, edge, UI, length)
    swing, drift = settled_swing(time, differential, edge)
    settled = time > T0 + 4 * UI
    return Step(pulse, swing * 1e3, drift * 1e3, float((values[0, 0] + values[0, 1]) / 2),
                float(values[settled][:, 2:].min()) * 1e3, logged_value(log, "tail_vdsat_mv"))


def pulse_response(corner):
    return measure_step(corner).pulse
