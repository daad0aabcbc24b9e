import json
import sys
from pathlib import Path

import numpy as np

from agarin import bench_pi, cpu, spice
from agarin.measure import MeasureError, check_corner, curve_store, earlier_curve_stores
from agarin.measure import corner_from_environment as signoff_corner
from agarin.spice import SpiceError

# the clock each output drives, as the lane names it
CLOCK_NAMES = {("data", "ckp"): "ckd", ("data", "ckn"): "ckdb", ("edge", "ckp"): "cke", ("edge", "ckn"): "ckeb"}


def corner_from_environment():
    try:
        corner = signoff_corner()
        check_corner(corner)
    except MeasureError as error:
        raise SystemExit(f"pi bench: {error}") from None
    return corner


def worst(values):
    """The signed value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def figures(curves):
    """Worst INL and reversals over the four edges of each interpolator, and the duty-cycle errors."""
    results = {}
    for name in ("data", "edge"):
        metrics = {edge: bench_pi.curve_metrics(arrivals) for edge, arrivals in curves[name].edges()}
        results[f"{name}_inl_deg"] = max(inl for inl, _, _ in metrics.values())
        results[f"{name}_reversals"] = max(reversals for _, reversals, _ in metrics.values())
        for edge, (inl, reversals, steps) in metrics.items():
            label = edge.replace(" ", "_")
            results[f"{name}_{label}_inl_deg"] = inl
            results[f"{name}_{label}_reversals"] = reversals
            results[f"{name}_{label}_step_min_ps"] = float(np.min(steps)) * 1e12
    for (name, output), clock in CLOCK_NAMES.items():
        error = curves[name].duty_error(output) * 1e12
        results[f"{clock}_duty_error_ps"] = worst(error)
        results[f"{clock}_duty_error_mean_ps"] = float(np.mean(error))
    for name, clock in (("data", "ckd"), ("edge", "cke")):
        curve = curves[name]
        skew = bench_pi.wrapped(curve.arrivals["ckn"] - curve.falls["ckp"]) * 1e12
        results[f"{clock}_complement_skew_ps"] = worst(skew)
        results[f"{name}_supply_ma"] = curve.mean_supply_current * 1e3

        # input tails behind the clock buffer, lowest over every code's timed cycles
        headroom = curve.tail_headroom
        if headroom is None or len(headroom) != len(curve.codes) or not np.all(np.isfinite(headroom)):
            raise SpiceError(f"the {name} curve has no tail headroom for each of its codes")
        lowest = int(np.argmin(headroom))
        results[f"{name}_tail_headroom_mv"] = float(headroom[lowest]) * 1e3
        results[f"{name}_tail_headroom_code"] = int(curve.codes[lowest])

        # timed crossing farthest from its code's mean, against the curve's settling check
        spread, edge, code = curve.worst_settle()
        results[f"{name}_settle_worst_ps"] = spread * 1e12
        results[f"{name}_settle_worst_code"] = int(code)
    return results


def save(curves, corner, path):
    table = {"corner": corner.name}
    for name, curve in curves.items():
        table[name] = {f"{edge.replace(' ', '_')}_ps": [float(value) for value in bench_pi.picoseconds(arrivals)]
                       for edge, arrivals in curve.edges()}
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def measure(corner):
    """Both curves from their one transient, and that run's CPU seconds."""
    folder = corner.folder / "pi_curves"
    # settling is this bench's own row, so an unsettled code is printed rather than stopping the bench
    curves = bench_pi.pi_curves_in_parts(corner.header, [corner.netlist], folder, store=curve_store(corner),
                                         earlier=earlier_curve_stores(corner), tolerance=None)
    stored = [path for curve in curves.values() for path in (curve.stored or [])]
    if stored:
        print(f"interpolators: transients {', '.join(sorted({str(path) for path in stored}))}, simulated by "
              f"another bench of this run, so their CPU seconds are not in this bench")
        return curves, 0.0
    return curves, sum(spice.run_cpu_seconds(part, "pi_curves") for part in bench_pi.part_folders(folder))


def main():
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        curves, seconds = measure(corner)
    except (SpiceError, OSError) as error:
        print(f"pi bench: {error}", file=sys.stderr)
        cpu.report()
        return 1

    for name, curve in curves.items():
        print(f"{name} interpolator, ps from the clock origin (code: ckp rise, ckp fall, ckn rise, ckn fall)")
        for code in curve.codes:
            print(f"  {code:2d}: " + "  ".join(f"{arrivals[code] * 1e12:7.2f}" for _, arrivals in curve.edges()))
    try:
        results = figures(curves)
    except SpiceError as error:
        print(f"pi bench: {error}", file=sys.stderr)
        cpu.report()
        return 1
    for name, curve in curves.items():
        spread, edge, code = curve.worst_settle()
        print(f"{name} interpolator: worst settle {spread * 1e12:.3f} ps on {edge} at code {code}")
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"curves_cpu_seconds = {seconds:.1f}")
    save(curves, corner, corner.folder / "pi_curves.json")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
