#!/usr/bin/env python3
"""Interpolator settling at the pi bench's curves, with wire load taken back off chosen nets or a candidate block."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import bench_pi, cpu, spice  # noqa: E402

# the study's runs and screens hold each code three cycles, as the sign-off does
DWELL_CYCLES = 3
STUDY_WIRE = "0.30f"
BASE_WIRE = "0.15f"
CONVERTER = {"ap", "bp", "cp", "dp", "an", "bn", "cn", "dn", "ckp", "ckn"}

# the load variants step through the first codes, which hold the quadrant change from code 0 to 1
FIRST_CODES = list(range(5))

# nets of agarin_pi put back to the base wire load; None is every net of every cell
VARIANTS = {
    "all_015": None,
    "all_030": set(),
    "pi_015": lambda net: True,
    "pi_converter_015": lambda net: net in CONVERTER,
    "pi_switch_gates_015": lambda net: re.fullmatch(r"g[iq]\[\d+\]", net) is not None,
    "pi_code_nets_015": lambda net: re.fullmatch(r"wb?\[\d+\]", net) is not None,
}
WIRE = re.compile(r"^(Cwire_\d+\s+(\S+)\s+0\s+\{)(\S+)(\s*\*cscale\}.*)$")

# screen windows: the worst codes follow the quadrant changes at codes 0 and 32, and each window is
# entered from code 0 and jumps, so its first codes only settle that jump
WINDOWS = {"wrap": [0] + list(range(52, 64)) + [0, 1, 2, 3], "middle": [0] + list(range(22, 36))}
JUMP_CODES = 4


def cells_with(text, keep):
    """Cells text with the base wire load on the agarin_pi nets that keep selects."""
    if keep is None:
        return text.replace(f"{{{STUDY_WIRE} *cscale}}", f"{{{BASE_WIRE} *cscale}}")
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "agarin_pi"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        match = WIRE.match(line)
        if inside and match and keep and keep(match.group(2)):
            if match.group(3) != STUDY_WIRE:
                raise ValueError(f"pi_settle: {line!r} does not carry {STUDY_WIRE}")
            line = match.group(1) + BASE_WIRE + match.group(4)
        out.append(line)
    return "\n".join(out) + "\n"


def swap_cell(cells, replacement, name="agarin_pi"):
    """cells text with subckt name replaced by the one in replacement."""
    def span(lines):
        starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
        if len(starts) != 1:
            raise ValueError(f"pi_settle: {len(starts)} definitions of {name}, one needed")
        for index in range(starts[0] + 1, len(lines)):
            words = lines[index].split()
            if words[:1] == [".subckt"]:
                break
            if words[:1] == [".ends"]:
                return starts[0], index + 1
        raise ValueError(f"pi_settle: {name} has no .ends")

    lines, new = cells.splitlines(), replacement.splitlines()
    begin, end = span(lines)
    new_begin, new_end = span(new)
    return "\n".join(lines[:begin] + new[new_begin:new_end] + lines[end:]) + "\n"


def settling(path, codes, dwell_cycles=DWELL_CYCLES):
    """Distance (s) of each code's farthest timed crossing from its mean, by interpolator and edge
    (data_ckp_rise), from a curves transient that stepped both interpolators through codes."""
    _, ends = bench_pi.schedule(len(codes), dwell_cycles=dwell_cycles)
    waves = bench_pi.read_waveforms(path, ends[-1] + 5e-12)
    found = {}
    for name in bench_pi.LANE:
        curve = bench_pi.read_curve(waves, path, list(codes), ends, bench_pi.MEASURE_CYCLES,
                                    *bench_pi.curve_vectors(name), label=f"{name} interpolator, ", tolerance=None)
        for edge, spreads in curve.spreads.items():
            found[f"{name}_{edge.replace(' ', '_')}"] = np.asarray(spreads, dtype=float)
    return found


def worst(found, codes, skip=0):
    """(s, code) of the largest settle of each edge over the codes after the first skip."""
    codes = list(codes)
    results = {}
    for edge, spreads in found.items():
        timed = spreads[skip:]
        if len(timed) == 0 or len(spreads) != len(codes):
            raise ValueError(f"pi_settle: {edge} has {len(spreads)} codes, {len(codes)} expected and more than {skip}")
        index = skip + int(np.argmax(timed))
        results[edge] = (float(spreads[index]), codes[index])
    return results


def run_settling(run, codes=None, parts=bench_pi.PARTS):
    """Settling of every code of a pi bench run (its corner folder), from its curve transients side by side."""
    codes = list(range(bench_pi.pi_code.CODES)) if codes is None else list(codes)
    ranges = [list(map(int, chunk)) for chunk in np.array_split(codes, parts)]
    pieces = [settling(folder / "pi_curves.data", chunk)
              for folder, chunk in zip(bench_pi.part_folders(Path(run) / "pi_curves", parts), ranges)]
    return {edge: np.concatenate([piece[edge] for piece in pieces]) for edge in pieces[0]}


def stepped(header, cells, folder, codes, name):
    """The pi bench's curves deck over codes on the given cells text, and its settling."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    changes, ends = bench_pi.schedule(len(codes), dwell_cycles=DWELL_CYCLES)
    deck = bench_pi.curves_deck(header, [folder / "cells.spice"], codes, changes, ends[-1] + 5e-12, f"{name}.data")
    spice.run(deck, folder, name)
    return settling(folder / f"{name}.data", codes)


def screen(run, out, pi=None, codes=None):
    """Worst settle of each edge in each screen window, with agarin_pi taken from pi if given.

    Given codes, they are the one window, entered from their first code as the bench enters a part,
    so that only the first is left out.
    """
    cells = (run / "cells.spice").read_text()
    if pi is not None:
        cells = swap_cell(cells, pi.read_text())
    windows = {window: (window_codes, JUMP_CODES) for window, window_codes in WINDOWS.items()}
    if codes:
        windows = {"codes": (list(codes), 1)}
    results = {}
    for window, (window_codes, skip) in windows.items():
        found = stepped(run / "header.spice", cells, out / window, window_codes, "screen")
        for edge, value in worst(found, window_codes, skip).items():
            results[f"{window}_{edge}"] = value
    return results


def print_worst(prefix, results):
    for edge, (value, code) in results.items():
        print(f"{prefix}_{edge}_settle_ps = {value * 1e12:.3f}")
        print(f"{prefix}_{edge}_code = {code}")
    print(f"{prefix}_settle_worst_ps = {max(value for value, _ in results.values()) * 1e12:.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="pi_settle.py")
    parser.add_argument("run", type=Path, nargs="?", help="pi bench corner folder (cells.spice, header.spice)")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--curves", type=Path, nargs="*", default=[], help="pi bench corner folders to scan whole")
    parser.add_argument("--screen", action="store_true", help="run the screen windows rather than the load variants")
    parser.add_argument("--pi", type=Path, help="agarin_pi netlist for the screen in place of the run's")
    parser.add_argument("--codes", type=int, nargs="+", help="one screen window of these codes in place of the two")
    args = parser.parse_args(arguments)
    if args.run and not args.out:
        parser.error("a run needs --out")
    if not (args.run or args.curves):
        parser.error("give a run, curves or both")
    if (args.screen or args.pi) and not args.run:
        parser.error("the screen needs a run")
    if (args.pi or args.codes) and not args.screen:
        parser.error("--pi and --codes are used by the screen only")
    if args.codes and (len(args.codes) < 2 or not all(0 <= code < bench_pi.pi_code.CODES for code in args.codes)):
        parser.error(f"--codes needs two or more codes from 0 to {bench_pi.pi_code.CODES - 1}")

    status = 0
    for index, path in enumerate(args.curves):
        print(f"curve {index}: {path}")
        try:
            found = run_settling(path)
            results = worst(found, range(bench_pi.pi_code.CODES))
        except (spice.SpiceError, OSError, ValueError, KeyError) as error:
            print(f"curve {index}: {error}", file=sys.stderr)
            status = 1
            continue
        print_worst(f"curve{index}", results)
    if not args.run:
        cpu.report()
        return status

    if args.screen:
        try:
            results = screen(args.run, args.out, args.pi, args.codes)
        except (spice.SpiceError, OSError, ValueError) as error:
            print(f"screen: {error}", file=sys.stderr)
            cpu.report()
            return 1
        print_worst("screen", results)
        cpu.report()
        return status

    cells = (args.run / "cells.spice").read_text()
    for name, keep in VARIANTS.items():
        try:
            found = stepped(args.run / "header.spice", cells_with(cells, keep), args.out / name, FIRST_CODES, "settle")
            results = worst(found, FIRST_CODES, 1)
        except (spice.SpiceError, OSError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        for code in FIRST_CODES[1:]:
            print(f"{name}_code{code}_settle_ps = {max(spreads[code] for spreads in found.values()) * 1e12:.3f}")
        print_worst(name, results)
    cpu.report()
    return status


if __name__ == "__main__":
    sys.exit(main())
