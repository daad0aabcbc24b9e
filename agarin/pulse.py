import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from agarin import bench_slicer, clocks, eye, prbs, spice, transmitter, waveform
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

# Each slicer clock of the pulse deck is a sharp source behind the buffer's on-resistance and a shunt
# capacitor, sized for the edge of the interpolator outputs in the lane (about 9 ps 10-90 % at tt).
# CLOCK_LOAD stands for the slicer's clock pin and wire, and with it the tt deck gives 9.0 ps.
CLOCK_PERIOD = clocks.CLOCK_PERIOD
CLOCK_OHMS = 100.0
CLOCK_RISE = 9e-12
CLOCK_RAMP = clocks.RAMP
CLOCK_LOAD = 2e-15
WIRE = "{0.15f*cscale}"

# each slicer's clock net and its rise after ckd's
SLICER_CLOCKS = {"d0": ("ckd", 0.0), "e90": ("ckeb", UI / 2), "d180": ("ckdb", UI), "e270": ("cke", -UI / 2)}
CLOCK_VECTORS = tuple(f"v({net})" for net, _ in SLICER_CLOCKS.values())

# D0 is placed at the noiseless eye centre of a first run with the slicers held, using the slicer's
# own sampling instant; two rounds of its sweep find the instant within half a picosecond
PLACEMENT_LEVEL = 0.02
PLACEMENT_ROUNDS = 2
PLACEMENT_TOLERANCE = 1e-12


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


def front_end_lines(corner, data_rise=None):
    """Channel, termination, CTLE and bias, with the four slicers as the CTLE's load.

    Without data_rise the slicers are held in precharge. With it they are clocked on their own
    phases, ckd rising at the slicer pin at data_rise modulo a clock period.
    """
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

    if data_rise is None:
        # slicers with clk held low through the buffer's on-resistance
        lines += ["Rclk clk 0 100"]
        lines += [f"Xslicer{k} slp sln clk q{k} qb{k} vdd 0 agarin_slicer" for k in range(4)]
        return lines + [""]
    return lines + clocked_slicer_lines(data_rise) + [""]


def clock_capacitance(rise=CLOCK_RISE, ohms=CLOCK_OHMS, load=CLOCK_LOAD):
    capacitance = rise / np.log(9.0) / ohms - load
    if capacitance <= 0:
        raise PulseError(f"a {rise * 1e12:.1f} ps edge behind {ohms:g} ohm leaves no room for the shunt capacitor")
    return capacitance


def clock_delay(rise=CLOCK_RISE, ramp=CLOCK_RAMP):
    """Delay from the middle of a source ramp to the pin's 50 % crossing, for an RC settled between edges."""
    tau = rise / np.log(9.0)
    return tau * (np.log(2.0) + np.log(2 * tau / ramp * np.sinh(ramp / (2 * tau))))


def clock_source(rising_at, period=CLOCK_PERIOD, ramp=CLOCK_RAMP):
    """PULSE from 0 to vdd whose ramps are centred on rising_at + n period and half a period later.

    The source is low until its first ramp, so the operating point holds every slicer in precharge.
    """
    start = (rising_at - ramp / 2) % period
    return (f"PULSE(0 {{vdd}} {start * 1e12:.4f}p {ramp * 1e12:g}p {ramp * 1e12:g}p "
            f"{(period / 2 - ramp) * 1e12:.4f}p {period * 1e12:.4f}p)")


def clocked_slicer_lines(data_rise):
    if not np.isfinite(data_rise):
        raise PulseError("the data clock's rise must be a finite time")
    capacitance, delay = clock_capacitance(), clock_delay()
    lines = [f"* slicer clocks at {1e-9 / CLOCK_PERIOD:.0f} GHz, {CLOCK_RISE * 1e12:g} ps 10-90 %, ckd rising at "
             f"{data_rise % CLOCK_PERIOD * 1e12:.3f} ps modulo {CLOCK_PERIOD * 1e12:g} ps"]
    for slicer, (net, lag) in SLICER_CLOCKS.items():
        lines += [f"V{net} {net}_source 0 {clock_source(data_rise + lag - delay)}",
                  f"R{net} {net}_source {net} {CLOCK_OHMS:g}",
                  f"C{net} {net} 0 {capacitance * 1e15:.3f}f",
                  f"Cwire_{net} {net} 0 {WIRE}",
                  f"Xslicer_{slicer} slp sln {net} q_{slicer} qb_{slicer} vdd 0 agarin_slicer"]

        # the demux's first flop on q
        lines += bench_slicer.inverter(f"dmx_{slicer}", f"qload_{slicer}", f"q_{slicer}", bench_slicer.DEMUX_FINS)
        lines += [f"Cwire_qload_{slicer} qload_{slicer} 0 {WIRE}"]
    return lines


def transient(stop, data, vectors, step=1e-12, before=()):
    # no rshunt here: 10 Mohm on each of the channel's several hundred nodes a line pulls the pad
    # common mode from 0.466 V to 0.26 V at ss_cold, and the CTLE tails with it
    return [f".tran {step * 1e12:g}p {stop * 1e12:.3f}p 0 {step * 1e12:g}p", ".option method=gear",
            ".control", *before, "run", f"wrdata {data} {' '.join(vectors)}",
            f"echo {spice.DONE}", ".endc", ".end", ""]


def step_bits(settle=SETTLE_UIS, length=PULSE_UIS):
    """Zeros long enough for the front end to settle low, then ones past the pulse window."""
    return np.concatenate([np.zeros(settle, dtype=np.uint8), np.ones(length + 1, dtype=np.uint8)])


def pulse_deck(corner, settle=SETTLE_UIS, length=PULSE_UIS, data_rise=None, data="step.txt"):
    """Full-swing rising step at the slicer inputs, from a level held for settle UIs.

    The slicers are held in precharge without data_rise and clocked with it (front_end_lines).
    """
    bits = step_bits(settle, length)
    stop = T0 + len(bits) * UI
    held = data_rise is None
    title = "slicers held in precharge" if held else "slicers clocked"
    lines = [f"agarin front end, full-swing step after {settle} UI low, {title}, corner {corner.name}"]
    lines += front_end_lines(corner, data_rise)
    lines += transmitter.source_lines(bits, common_mode=TX_COMMON_MODE)
    vectors = OUTPUTS + TAILS + (() if held else CLOCK_VECTORS)
    return lines + transient(stop, data, vectors, before=VDSAT_LINES), stop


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


def strobed_drift(time, step, stop, ui=UI, units=4):
    """How far the level moves over the units UIs before stop, seen at one phase of the UI.

    Each instant of the last UI is compared with the same phase of the units UIs before it, and the
    worst peak-to-peak of those samples is returned. The slicers' kickback repeats every UI, so it is
    no movement here, and it also drops out of s(t) - s(t - UI).
    """
    time, step = np.asarray(time, dtype=float), np.asarray(step, dtype=float)
    last = time[(time > stop - ui) & (time <= stop)]
    if not len(last) or stop - (units + 1) * ui < time[0] or stop > time[-1]:
        raise PulseError("the step waveform does not cover the UIs before the edge")
    strobes = np.interp(last[:, None] - np.arange(units + 1) * ui, time, step)
    return float(np.max(np.ptp(strobes, axis=1)))


def settled_swing(time, step, edge, ui=UI, tolerance=0.01, clocked=False):
    """Swing of the step from its level at the edge to the same phase of its last whole UI, and how far
    the low level moved over the 4 UIs before the edge. A level that moves more than tolerance of the
    swing fails.

    With the slicers held the movement is the level's whole spread over those UIs. With them clocked
    it is strobed_drift, because their kickback repeats every UI and is no movement of the level.
    """
    time, step = np.asarray(time, dtype=float), np.asarray(step, dtype=float)
    if time[-1] < edge + ui:
        raise PulseError("the step waveform does not cover the edge")
    if clocked:
        drift = strobed_drift(time, step, edge, ui)
    else:
        before = (time > edge - 4 * ui) & (time <= edge)
        if not before.any():
            raise PulseError("the step waveform does not cover the UIs before the edge")
        drift = float(np.ptp(step[before]))
    units = int(np.floor((time[-1] - edge) / ui + 1e-9))
    swing = float(np.interp(edge + units * ui, time, step) - np.interp(edge, time, step))
    if swing <= 0 or drift > tolerance * swing:
        raise PulseError(f"the low level moves {drift * 1e3:.2f} mV before the edge against a swing of "
                         f"{swing * 1e3:.1f} mV")
    return swing, drift


def rises(time, wave, level, start):
    """Rising crossings of level after start."""
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    crossings = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return crossings[crossings > start]


def rise_10_90(time, wave, vdd, start):
    """Mean 10-90 % time of the rising edges of a rail-to-rail clock after start."""
    low, high = rises(time, wave, 0.1 * vdd, start), rises(time, wave, 0.9 * vdd, start)
    spans = [high[high > begin][0] - begin for begin in low if np.any(high > begin)]
    if not spans:
        raise PulseError("the slicer clock has no whole rising edge")
    return float(np.mean(spans))


def placement_error(rises, target, period=CLOCK_PERIOD):
    """Mean offset of the clock's rises from target + n period, wrapped to within half a period."""
    rises = np.asarray(rises, dtype=float)
    if not len(rises) or not np.all(np.isfinite(rises)) or not np.isfinite(target):
        raise PulseError("no clock rise to place")
    offsets = (rises - target + period / 2) % period - period / 2
    if np.ptp(offsets) > period / 4:
        raise PulseError("the clock's rises are not periodic")
    return float(np.mean(offsets))


def eye_centre(pulse, start=T0):
    """Centre (s) of the noiseless PRBS7 eye of bit 0 through the pulse, in the lane's time, and whether
    the eye is open. A shut eye gives its best point, so a front end that closes the eye (a circuit
    fault) still has a pulse whose BER the model can show."""
    noiseless = eye.superposition_eye(pulse, prbs.prbs7(), UI, start)
    if not np.isfinite(noiseless.centre_time):
        raise PulseError("the noiseless eye of the held step has no centre")
    return noiseless.centre_time, noiseless.width_ui > 0


class Step(NamedTuple):
    pulse: np.ndarray
    swing_mv: float
    drift_mv: float
    output_cm_v: float
    tail_vds_min_mv: float
    tail_vdsat_mv: float
    d0_sampling_ps: float = float("nan")
    clock_rise_ps: float = float("nan")
    ripple_mv: float = float("nan")


def run_step(corner, folder, name, settle, length, data_rise=None):
    deck, stop = pulse_deck(corner, settle, length, data_rise, f"{name}.txt")
    vectors = OUTPUTS + TAILS + (() if data_rise is None else CLOCK_VECTORS)
    log = spice.run("\n".join(deck), folder, name)
    time, values = waveform.read_wrdata(folder / f"{name}.txt", stop, vectors=len(vectors))
    return time, values, log


def measure_step(corner, settle=SETTLE_UIS, length=PULSE_UIS):
    """Full-swing pulse at the slicer inputs (V), 1/32 UI steps from T0, and what the step run showed.

    The pulse is built from the large-signal step between settled levels, so a long run in the
    superposition reaches the levels that the CTLE really settles to. It is taken with the four
    slicers clocking, so their kickback is in it, and D0 samples at the noiseless eye centre of a
    first step with the slicers held.
    """
    folder = Path(corner.folder) / "pulse"
    folder.mkdir(parents=True, exist_ok=True)
    edge = T0 + settle * UI

    # held step, then D0's place
    time, values, _ = run_step(corner, folder, "held", settle, length)
    held = pulse_from_step(time, values[:, 0] - values[:, 1], edge, UI, length)
    settled_swing(time, values[:, 0] - values[:, 1], edge)
    output_cm = float((values[0, 0] + values[0, 1]) / 2)
    timing = bench_slicer.sampling_instant(corner.header, corner.netlist, folder / "instant", output_cm,
                                           PLACEMENT_LEVEL, rounds=PLACEMENT_ROUNDS)
    centre, is_open = eye_centre(held)
    if not is_open:
        print(f"pulse {corner.name}: the held step's noiseless eye is shut, so D0 is placed at its best point")
    data_rise = centre - timing.instant

    # clocked step
    time, values, log = run_step(corner, folder, "step", settle, length, data_rise)
    differential = values[:, 0] - values[:, 1]
    clock = values[:, len(OUTPUTS + TAILS)]
    vdd = float(corner.vdd)
    late = T0 + 4 * UI
    error = placement_error(rises(time, clock, vdd / 2, late), data_rise)
    if abs(error) > PLACEMENT_TOLERANCE:
        raise PulseError(f"ckd rises {error * 1e12:.2f} ps from its place at the slicer pin")
    rise = rise_10_90(time, clock, vdd, late)

    pulse = pulse_from_step(time, differential, edge, UI, length)
    swing, drift = settled_swing(time, differential, edge, clocked=True)
    ripple = float(np.ptp(differential[(time > edge - 4 * UI) & (time <= edge)]))
    end = strobed_drift(time, differential, time[-1])
    sampling = (data_rise + timing.instant + error) % CLOCK_PERIOD
    print(f"pulse at {corner.name}: slicers clocked, D0 sampling at {sampling * 1e12:.2f} ps modulo "
          f"{CLOCK_PERIOD * 1e12:g} ps ({error * 1e12:+.2f} ps from the held eye's centre, instant "
          f"{timing.instant * 1e12:.2f} ps), ckd 10-90 % {rise * 1e12:.2f} ps, kickback ripple {ripple * 1e3:.2f} mV "
          f"peak to peak, level drift {drift * 1e3:.3f} mV before the step and {end * 1e3:.3f} mV at its end, "
          f"swing {swing * 1e3:.1f} mV, pulse peak {pulse.max() * 1e3:.1f} mV (held {held.max() * 1e3:.1f} mV)")
    settled = time > late
    return Step(pulse, swing * 1e3, drift * 1e3, output_cm, float(values[settled][:, 2:4].min()) * 1e3,
                logged_value(log, "tail_vdsat_mv"), sampling * 1e12, rise * 1e12, ripple * 1e3)


def pulse_response(corner):
    return measure_step(corner).pulse
