"""Phase interpolator curve: clock arrival at every code, INL and monotonicity."""
import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import clocks, pi_code, spice
from agarin.spice import SpiceError

PERIOD = clocks.CLOCK_PERIOD
DEGREES_PER_CODE = 360.0 / pi_code.CODES
CODE_RESISTANCE = 1e3

# clock loads: a slicer clk input is taken as an inverter of 24 + 16 fins and the divider input as 4 + 4
SLICER_CLOCK_LOAD = """.subckt pi_slicer_clock_load a vdd vss
Nn y a vss vss nmos_lvt nfin=24 l=20n
Np y a vdd vdd pmos_lvt nfin=16 l=20n
Cwire y 0 {0.15f*cscale}
.ends
"""
DIVIDER_CLOCK_LOAD = """.subckt pi_divider_clock_load a vdd vss
Nn y a vss vss nmos_lvt nfin=4 l=20n
Np y a vdd vdd pmos_lvt nfin=4 l=20n
Cwire y 0 {0.15f*cscale}
.ends
"""
DATA_LOAD = (SLICER_CLOCK_LOAD + DIVIDER_CLOCK_LOAD
             + "Xslicer_d0 ckp vddload 0 pi_slicer_clock_load\n"
             + "Xslicer_d180 ckn vddload 0 pi_slicer_clock_load\n"
             + "Xdivider_p ckp vddload 0 pi_divider_clock_load\n"
             + "Xdivider_n ckn vddload 0 pi_divider_clock_load\n")
EDGE_LOAD = (SLICER_CLOCK_LOAD
             + "Xslicer_e270 ckp vddload 0 pi_slicer_clock_load\n"
             + "Xslicer_e90 ckn vddload 0 pi_slicer_clock_load\n")


@dataclass
class PiCurve:
    arrivals: dict
    inl_deg: dict
    reversals: dict
    steps: dict
    supply_current: np.ndarray

    @property
    def mean_supply_current(self):
        return float(np.mean(self.supply_current))


def code_sources(codes, change_times, rise=10e-12):
    """Bench sources for w[15:0], si and sq, stepping through codes at change_times, each behind its resistor."""
    settings = [pi_code.decode(code) for code in codes]
    nets = [f"w[{k}]" for k in range(15, -1, -1)] + ["si", "sq"]
    bits = [setting.bits() + [setting.si, setting.sq] for setting in settings]
    lines = [f"* codes {codes[0]} to {codes[-1]}, {len(codes)} steps"]
    for index, net in enumerate(nets):
        level = [row[index] for row in bits]
        points = [f"0 {'{vdd}' if level[0] else '0'}"]
        for previous, now, time in zip(level, level[1:], change_times):
            if now != previous:
                points.append(f"{time * 1e12:.3f}p {'{vdd}' if previous else '0'}")
                points.append(f"{(time + rise) * 1e12:.3f}p {'{vdd}' if now else '0'}")
        name = net.replace("[", "").replace("]", "")
        body = "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))
        lines.append(f"Vcode_{name} code_{name} 0 PWL({body})")
        lines.append(f"Rcode_{name} code_{name} {net} {CODE_RESISTANCE:g}")
    return lines


def code_deck(header, netlists, load, codes, change_times, stop, data_file, outputs, cell="agarin_pi", step=1e-12):
    ports = " ".join(["ckip ckin ckqp ckqn"] + [f"w[{k}]" for k in range(15, -1, -1)]
                     + ["si sq ibias ckp ckn vdd 0"])
    lines = ["agarin_pi curve, codes stepped in one transient", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += ["", "* supplies and bias", "Vdd vdd 0 {vdd}", "Vddload vddload 0 {vdd}",
              "Ibias 0 ibias {vdd/(7k*rscale)}", ""]
    lines += clocks.clock_sources(stop)
    lines += [""] + code_sources(codes, change_times)
    lines += ["", f"Xpi {ports} {cell}", "", "* clock loads", load.strip(), ""]
    vectors = " ".join(f"v({output})" for output in outputs)
    lines += [f".tran {step * 1e12:g}p {stop * 1e12:.3f}p", ".option method=gear rshunt=1e7", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} {vectors} v(vdd) i(vdd)",
              f"echo {spice.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveforms(path, stop):
    """Columns of an ngspice wrdata file by vector name; a short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no waveform file")
    text = path.read_text(errors="replace").splitlines()
    if len(text) < 3:
        raise SpiceError(f"{path}: waveform file is empty")
    names = text[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path}: garbled waveform file ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time":
        raise SpiceError(f"{path}: columns do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: waveform file holds values that are not finite")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise SpiceError(f"{path}: run ends at {data[-1, 0] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_crossings(time, value, threshold):
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def arrival(time, value, threshold, start, stop, period=PERIOD, origin=clocks.CLOCK_ORIGIN, tolerance=0.5e-12):
    """Rising 50 % crossing in [start, stop), modulo the period from the clock origin, averaged over the window.

    The window must span whole periods and hold exactly one crossing in each.
    """
    cycles = int(round((stop - start) / period))
    if cycles < 1 or abs(stop - start - cycles * period) > 1e-15:
        raise ValueError("the timing window must span whole clock periods")
    crossings = rising_crossings(time, value, threshold)
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    if len(crossings) != cycles:
        raise SpiceError(f"{len(crossings)} rising crossings between {start * 1e12:.1f} and {stop * 1e12:.1f} ps, "
                         f"{cycles} expected")

    phases = np.mod(crossings - origin, period)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / period)))
    mean = np.mod(angle / (2 * np.pi) * period, period)
    spread = np.max(np.abs(np.angle(np.exp(2j * np.pi * (phases - mean) / period)))) * period / (2 * np.pi)
    if spread > tolerance:
        raise SpiceError(f"arrival moves by {spread * 1e12:.2f} ps within {start * 1e12:.1f} to "
                         f"{stop * 1e12:.1f} ps: not settled")
    return mean


def curve_metrics(arrivals, period=PERIOD):
    """INL (deg, worst magnitude after the best-fit line of slope 360/64 deg a code) and steps not positive."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.shape != (pi_code.CODES,) or not np.all(np.isfinite(arrivals)):
        raise ValueError(f"a curve needs {pi_code.CODES} finite arrival times")

    # each step, the wrap from code 63 to 0 included, folded into (-T/2, T/2]
    steps = np.mod(np.roll(arrivals, -1) - arrivals + period / 2, period) - period / 2
    steps[steps == -period / 2] = period / 2
    reversals = int(np.count_nonzero(steps <= 0))

    phase = np.concatenate([[0.0], np.cumsum(steps[:-1])]) * 360.0 / period
    residual = phase - DEGREES_PER_CODE * np.arange(pi_code.CODES)
    residual -= np.mean(residual)
    return float(np.max(np.abs(residual))), reversals, steps


def schedule(count, settle_cycles, dwell_cycles, period=PERIOD, origin=clocks.CLOCK_ORIGIN):
    """Code change times and the end of each code's dwell.

    Codes change half a period after a rising crossing of ckip, and the first code gets
    settle_cycles more than the others.
    """
    ends = origin + period / 2 + (settle_cycles + dwell_cycles * np.arange(1, count + 1)) * period
    return ends[:-1], ends


def pi_curve(header, netlists, folder, load, outputs=("ckp",), codes=None, settle_cycles=8, dwell_cycles=3,
             measure_cycles=2, cell="agarin_pi", step=1e-12):
    """Arrival of each output's rising edge at every code, from one transient that steps through the codes.

    Arrival times are in seconds, modulo one clock period from the clock origin, taken over the last
    measure_cycles of each code's dwell. INL and reversals are computed when the codes are 0 to 63.
    The supply current is the mean of the vdd pin over the same windows.

    load is SPICE text on the nets ckp, ckn, vddload (its own supply, so that the cell's
    current excludes it) and 0. A deck that needs other outputs names them in outputs.
    """
    folder = Path(folder)
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    codes = list(range(pi_code.CODES)) if codes is None else [int(code) for code in codes]
    if not 1 <= measure_cycles < dwell_cycles:
        raise ValueError("each code needs at least one cycle to settle before it is timed")
    changes, ends = schedule(len(codes), settle_cycles, dwell_cycles)
    stop = ends[-1] + 5e-12

    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "pi_curve.data"
    data.unlink(missing_ok=True)
    spice.run(code_deck(header, netlists, load, codes, changes, stop, data.name, outputs, cell, step), folder, "pi_curve")
    waves = read_waveforms(data, stop)

    time = waves["time"]
    threshold = 0.5 * float(np.mean(waves["v(vdd)"]))
    arrivals = {}
    for output in outputs:
        key = f"v({output})"
        if key not in waves:
            raise SpiceError(f"{data}: no vector {key}")
        arrivals[output] = np.array([arrival(time, waves[key], threshold, end - measure_cycles * PERIOD, end)
                                     for end in ends])

    supply = []
    for end in ends:
        window = (time >= end - measure_cycles * PERIOD) & (time <= end)
        supply.append(-np.trapezoid(waves["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0]))

    inl, reversals, steps = {}, {}, {}
    if codes == list(range(pi_code.CODES)):
        for output, values in arrivals.items():
            inl[output], reversals[output], steps[output] = curve_metrics(values)
    return PiCurve(arrivals, inl, reversals, steps, np.array(supply))


def main():
    parser = argparse.ArgumentParser(description="interpolator curve at one corner")
    parser.add_argument("header", type=Path, help="corner header (models, .temp, vdd, rscale, cscale)")
    parser.add_argument("netlists", type=Path, nargs="+")
    parser.add_argument("--folder", type=Path, default=Path("build/pi"))
    parser.add_argument("--load", choices=("data", "edge"), default="data")
    args = parser.parse_args()

    load = DATA_LOAD if args.load == "data" else EDGE_LOAD
    curve = pi_curve(args.header, args.netlists, args.folder, load, outputs=("ckp", "ckn"))
    for code in range(pi_code.CODES):
        print(f"code {code:2d}  ckp {curve.arrivals['ckp'][code] * 1e12:7.2f} ps"
              f"  ckn {curve.arrivals['ckn'][code] * 1e12:7.2f} ps"
              f"  step {curve.steps['ckp'][code] * 1e12:6.2f} ps  supply {curve.supply_current[code] * 1e3:.3f} mA")
    print(f"inl_deg = {curve.inl_deg['ckp']:.3f}")
    print(f"reversals = {curve.reversals['ckp']}")
    print(f"supply_ma = {curve.mean_supply_current * 1e3:.4f}")


if __name__ == "__main__":
    main()
