import argparse
import fcntl
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import bench_pi, bench_slicer, cpu, pulse, spice, transmitter
from model import blocks as model_blocks
from model.blocks import Blocks

NOISE_LOW = 1e6
NOISE_HIGH = 32e9
NOISE_SWEEP_HIGH = 40e9
NOISE_POINTS_PER_DECADE = 40
SLICER_LEVEL = 0.02


class MeasureError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    try:
        return Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                      Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                      Path(environment["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise MeasureError(f"measure: {missing} is not set; run it through signoff") from None
    except ValueError as error:
        raise MeasureError(f"measure: SIGNOFF_VDD is not a number ({error})") from None


def check_corner(corner):
    for what in ("name", "vdd", "header", "netlist", "folder"):
        if getattr(corner, what, None) in (None, ""):
            raise MeasureError(f"measure: the corner has no {what}")
    for what in ("header", "netlist"):
        path = Path(getattr(corner, what))
        if not path.is_file():
            raise MeasureError(f"measure: no {what} file {path}")
    if not 0.5 < float(corner.vdd) < 0.9:
        raise MeasureError(f"measure: vdd {corner.vdd} V is not an ASAP7 core supply")


# CTLE output noise

def noise_deck(corner, data):
    lines = [f"agarin front end, output noise at the slicer inputs, corner {corner.name}"]
    lines += pulse.front_end_lines(corner)
    lines += [f"Vtxp txp_s 0 dc {pulse.TX_COMMON_MODE} ac 0.5",
              f"Rtxp txp_s txp {transmitter.SOURCE_RESISTANCE:g}",
              f"Vtxn txn_s 0 dc {pulse.TX_COMMON_MODE} ac 0.5 180",
              f"Rtxn txn_s txn {transmitter.SOURCE_RESISTANCE:g}", ""]

    # .noise gives wrong densities under KLU, so the deck asks for the Sparse solver
    lines += [".option sparse", ".control",
              f"noise v(slp,sln) Vtxp dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW:g} {NOISE_SWEEP_HIGH:g}",
              "setplot noise1", f"wrdata {data} onoise_spectrum",
              "setplot noise2", "print onoise_total",
              f"echo {spice.DONE}", ".endc", ".end", ""]
    return lines


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise spectrum {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled noise spectrum ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected rows of frequency and density")
    return data[:, 0], data[:, 1]


def integrated_noise(frequency, density, low, high):
    """rms (V) of a density given in V/sqrt(Hz), integrated over low to high Hz."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("frequency and density must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise spectrum holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise frequencies must increase and densities must not be negative")
    if not low < high or frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover "
                           f"{low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.unique(np.concatenate([[low, high], frequency[inside]]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def ctle_noise(corner):
    folder = Path(corner.folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "noise.txt"
    data.unlink(missing_ok=True)
    spice.run("\n".join(noise_deck(corner, data.name)), folder, "noise")
    frequency, density = read_spectrum(data)
    return integrated_noise(frequency, density, NOISE_LOW, NOISE_HIGH)


# interpolator curves

def curve_store(corner):
    """The folder beside the run's benches where their interpolator transients are kept."""
    return Path(corner.folder).resolve().parent.parent / "curves"


def earlier_curve_stores(corner):
    """The main run's store, for a fault's run that sign-off keeps under faults/NAME/run beside it.

    A fault's patch changes the key of every transient whose cells it touches, so only the others
    are read from there.
    """
    spec = Path(corner.folder).resolve().parent.parent
    if spec.name == "spec" and spec.parent.name == "run" and spec.parent.parent.parent.name == "faults":
        main = spec.parent.parent.parent.parent / "spec" / "curves"
        if main.is_dir():
            return [main]
    return []


def pi_curves(corner):
    """Both interpolators' curves from one transient, each with its own slicers (and the divider for data) as load."""
    curves = bench_pi.pi_curves_in_parts(corner.header, [corner.netlist], Path(corner.folder) / "pi_curves",
                                         store=curve_store(corner), earlier=earlier_curve_stores(corner))
    stored = curves["data"].stored
    if stored:
        print(f"blocks: the interpolators' transients {', '.join(str(path) for path in stored)}, simulated by "
              f"another bench of this run")
    return curves


# everything the model takes from one corner

def front_end(corner):
    step = pulse.measure_step(corner)
    timing = bench_slicer.sampling_instant(corner.header, corner.netlist, Path(corner.folder) / "slicer",
                                           step.output_cm_v, SLICER_LEVEL)
    noise = ctle_noise(corner)
    return step, timing, noise


def measure_blocks(corner, workers=3):
    """Block measurements of one corner, one ngspice process for each of up to `workers` parts at a time."""
    check_corner(corner)
    Path(corner.folder).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        parts = {"front": pool.submit(front_end, corner), "curves": pool.submit(pi_curves, corner)}
        results = {name: part.result() for name, part in parts.items()}

    step, timing, noise = results["front"]
    curves = results["curves"]
    return Blocks(
        corner=corner.name,
        pulse_start_ps=float(transmitter.T0 * 1e12),
        pulse_mv=step.pulse * 1e3,
        **bench_pi.model_curves(curves["data"], curves["edge"]),
        sampling_instant_ps=float(timing.instant * 1e12),
        ctle_noise_mv_rms=noise * 1e3,
        source=f"transistor runs at {corner.name}: full-swing step, both PI curves with their slicer loads, "
               f"slicer instant at {SLICER_LEVEL * 1e3:g} mV, CTLE .noise over {NOISE_LOW:g} to {NOISE_HIGH:g} Hz",
        extra={"output_cm_v": step.output_cm_v, "step_swing_mv": step.swing_mv, "step_drift_mv": step.drift_mv,
               "step_tail_vds_min_mv": step.tail_vds_min_mv, "tail_vdsat_mv": step.tail_vdsat_mv,
               "slicer_clock_to_q_ps": timing.clock_to_q * 1e12, "noise_band_hz": [NOISE_LOW, NOISE_HIGH]},
    )


# shared measurements

ROOT = Path(__file__).resolve().parent.parent
STORE = "blocks"


def netlist_text(path):
    """The netlist without its comment lines, which name the bench that wrote it."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*"))


def blocks_key(corner):
    digest = hashlib.sha256()
    digest.update(f"{corner.name} {float(corner.vdd)!r}\n".encode())
    digest.update(Path(corner.header).read_bytes())
    digest.update(netlist_text(corner.netlist).encode())
    for source in sorted((ROOT / "agarin").glob("*.py")) + sorted((ROOT / "model").glob("*.py")):
        digest.update(source.name.encode() + b"\0" + source.read_bytes())
    return digest.hexdigest()[:20]


def shared_blocks(corner, workers=3, store=None):
    """Block measurements of a corner, made once for all the benches of one sign-off run.

    The benches of a run sit side by side under one folder, so the first bench at a corner
    measures and the others wait on its lock and read its file. The key covers the header, the
    cells and the measurement code. Returns the blocks and the file they were read from, or
    None when this call measured them.
    """
    check_corner(corner)
    folder = Path(store) if store is not None else Path(corner.folder).resolve().parent.parent / STORE
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{corner.name}_{blocks_key(corner)}"
    path = folder / f"{stem}.json"
    with open(folder / f"{stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            measured = model_blocks.load(path)
            if measured.corner != corner.name:
                raise MeasureError(f"{path} holds blocks of {measured.corner}, not {corner.name}")
            return measured, path
        measured = measure_blocks(corner, workers=workers)
        partial = folder / f"{stem}.partial"
        measured.save(partial)
        partial.rename(path)
        return measured, None


def figures(blocks):
    pulse_mv = blocks.pulse_mv - blocks.pulse_mv[0]
    return {
        "pulse_peak_mv": float(pulse_mv.max()),
        "pulse_peak_ps": float(blocks.pulse_time_ps()[np.argmax(pulse_mv)]),
        "step_swing_mv": blocks.extra["step_swing_mv"],
        "ctle_output_cm_v": blocks.extra["output_cm_v"],
        "ctle_tail_vds_min_mv": blocks.extra["step_tail_vds_min_mv"],
        "sampling_instant_ps": blocks.sampling_instant_ps,
        "ctle_noise_mv_rms": blocks.ctle_noise_mv_rms,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="block measurements of one corner for the model")
    parser.add_argument("--out", type=Path, required=True, help="JSON file of the measurements")
    parser.add_argument("--workers", type=int, default=3, help="ngspice processes at a time")
    args = parser.parse_args(argv)

    corner = corner_from_environment()
    blocks = measure_blocks(corner, workers=args.workers)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    blocks.save(args.out)
    for name, value in figures(blocks).items():
        print(f"{name} = {value:.6g}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
