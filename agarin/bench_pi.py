"""Phase interpolator curve: clock arrival at every code, INL and monotonicity."""
import argparse
import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import clocks, pi_code

PERIOD = clocks.CLOCK_PERIOD
DEGREES_PER_CODE = 360.0 / pi_code.CODES
CODE_RESISTANCE = 1e3
DONE_MARKER = "agarin pi run complete"
SPICEINIT = "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"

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


class SpiceError(RuntimeError):
    pass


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


def write_spiceinit(folder):
    """The sign-off tool sets SPICE_USERINIT_DIR to its own init file, which then wins."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(SPICEINIT)


def run_ngspice(deck_path, log_path):
    deck_path, log_path = Path(deck_path), Path(log_path)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck_path}, see {log_path}")
    check_log(text, str(log_path))
    return text


def check_log(text, where="ngspice log"):
    # ngspice can give up on a time step and still exit 0, so the deck echoes a marker at its end
    if DONE_MARKER not in text:
        raise SpiceError(f"{where}: the run did not reach its end")
    for line in text.splitlines():
        lowered = line.lower()
        if "timestep too small" in lowered or lowered.startswith("error"):
            raise SpiceError(f"{where}: {line.strip()}")


def code_sources(code):
    setting = pi_code.decode(code)
    levels = [(f"w[{k}]", bit) for k, bit in zip(range(15, -1, -1), setting.bits())]
    levels += [("si", setting.si), ("sq", setting.sq)]
    lines = [f"* code {code}: w = {setting.w:016b}, si = {setting.si}, sq = {setting.sq}"]
    for net, bit in levels:
        name = net.replace("[", "").replace("]", "")
        lines.append(f"Vcode_{name} code_{name} 0 {'{vdd}' if bit else '0'}")
        lines.append(f"Rcode_{name} code_{name} {net} {CODE_RESISTANCE:g}")
    return lines


def code_deck(header, netlists, load, code, stop, data_file, cell="agarin_pi", step=0.5e-12):
    ports = " ".join(["ckip ckin ckqp ckqn"] + [f"w[{k}]" for k in range(15, -1, -1)]
                     + ["si sq ibias ckp ckn vdd 0"])
    lines = [f"agarin_pi curve point, code {code}", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += ["", "* supplies and bias", "Vdd vdd 0 {vdd}", "Vddload vddload 0 {vdd}",
              "Ibias 0 ibias {vdd/(7k*rscale)}", ""]
    lines += clocks.clock_sources(stop)
    lines += [""] + code_sources(code)
    lines += ["", f"Xpi {ports} {cell}", "", "* clock loads", load.strip(), ""]
    lines += [f".tran {step * 1e12:g}p {stop * 1e12:.3f}p", ".option method=gear", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} v(ckp) v(ckn) v(vdd) i(vdd)",
              f"echo {DONE_MARKER}", ".endc", ".end", ""]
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


def arrival(time, value, threshold, start, cycles, period=PERIOD, origin=clocks.CLOCK_ORIGIN,
            tolerance=1e-12):
    """Rising 50 % crossing modulo the period, relative to the clock origin, over the last cycles."""
    crossings = rising_crossings(time, value, threshold)
    crossings = crossings[crossings >= start]
    if len(crossings) < cycles:
        raise SpiceError(f"{len(crossings)} rising crossings after {start * 1e12:.1f} ps, {cycles} needed")
    crossings = crossings[-cycles:]
    spacing = np.diff(crossings)
    if np.any(np.abs(spacing - period) > 0.05 * period):
        raise SpiceError(f"rising crossings are not one a period: {np.round(spacing * 1e12, 2)} ps")

    phases = np.mod(crossings - origin, period)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / period)))
    mean = np.mod(angle / (2 * np.pi) * period, period)
    spread = np.max(np.abs(np.angle(np.exp(2j * np.pi * (phases - mean) / period)))) * period / (2 * np.pi)
    if spread > tolerance:
        raise SpiceError(f"arrival moves by {spread * 1e12:.2f} ps over the last cycles: not settled")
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


def pi_curve(header, netlists, folder, load, outputs=("ckp",), codes=None, settle_cycles=5, cycles=3,
             cell="agarin_pi", step=0.5e-12):
    """Simulate the interpolator at each code (one transient a code) and time the outputs.

    Arrival times are in seconds, modulo one clock period from the clock origin. INL and
    reversals are computed only when all 64 codes are run.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    codes = list(range(pi_code.CODES)) if codes is None else list(codes)
    start = clocks.CLOCK_ORIGIN + settle_cycles * PERIOD
    stop = start + (cycles + 0.5) * PERIOD

    arrivals = {output: [] for output in outputs}
    supply = []
    for code in codes:
        deck = folder / f"pi_code{code:02d}.cir"
        data = folder / f"pi_code{code:02d}.data"
        data.unlink(missing_ok=True)
        deck.write_text(code_deck(header, netlists, load, code, stop, data.name, cell, step))
        run_ngspice(deck, folder / f"pi_code{code:02d}.log")
        waves = read_waveforms(data, stop)

        time = waves["time"]
        threshold = 0.5 * float(np.mean(waves["v(vdd)"]))
        for output in outputs:
            key = f"v({output})"
            if key not in waves:
                raise SpiceError(f"{data}: no vector {key}")
            arrivals[output].append(arrival(time, waves[key], threshold, start, cycles))

        window = time >= stop - cycles * PERIOD
        current = -np.trapezoid(waves["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
        supply.append(current)

    arrivals = {output: np.array(values) for output, values in arrivals.items()}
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
