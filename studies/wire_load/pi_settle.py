#!/usr/bin/env python3
"""Interpolator settling after one-code steps, with the doubled wire load taken back off chosen nets,
and the curve bench's timing on two code windows for a candidate interpolator netlist."""
import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import bench_pi, cpu, spice  # noqa: E402

CODES = 5
# the study's curves and screens held each code three cycles, the curve bench's dwell at the time
DWELL_CYCLES = 3
STUDY_WIRE = "0.30f"
BASE_WIRE = "0.15f"
CONVERTER = {"ap", "bp", "cp", "dp", "an", "bn", "cn", "dn", "ckp", "ckn"}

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

# screen windows: the worst timed moves sit just after the quadrant changes at codes 0 and 32, and
# each window is entered from code 0 and jumps, so its first codes only settle that jump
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


def short_deck(deck, stop):
    """The curve deck cut to the first codes, saving ckp only."""
    lines = []
    for line in deck.splitlines():
        if line.startswith(".include") and line.endswith("header.spice"):
            line = ".include header.spice"
        elif line.startswith(".include") and line.endswith("cells.spice"):
            line = ".include cells.spice"
        elif line.startswith(".save"):
            line = ".save v(ckp)"
        elif line.startswith(".tran"):
            line = f".tran 1p {stop * 1e12:.1f}p 0 1p"
        elif line.startswith("wrdata"):
            line = "wrdata settle.data v(ckp)"
        elif line.startswith("echo"):
            line = f"echo {spice.DONE}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def timed_moves(path, stop, vdd, codes=CODES):
    """Move of the ckp rise between the two timed cycles of each code, and its last arrival in the period (ps)."""
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or names[:2] != ["time", "v(ckp)"] or data[-1, 0] < stop - 10e-12:
        raise spice.SpiceError(f"pi_settle: {path} does not hold ckp up to {stop * 1e12:.0f} ps")
    rises = bench_pi.crossings(data[:, 0], data[:, 1], vdd / 2, True)
    _, ends = bench_pi.schedule(bench_pi.pi_code.CODES, dwell_cycles=DWELL_CYCLES)
    moves, arrivals, start = [], [], -np.inf
    for end in ends[:codes]:
        held = rises[(rises > start) & (rises <= end)]
        if len(held) < 2:
            raise spice.SpiceError(f"pi_settle: fewer than two ckp rises before {end * 1e12:.1f} ps")
        moves.append(float(bench_pi.wrapped(held[-1] - held[-2]) * 1e12))
        arrivals.append(float(np.mod(held[-1], bench_pi.PERIOD) * 1e12))
        start = end
    return moves, arrivals


def edge_moves(path, vdd, count, skip=0):
    """Worst move (ps) between the two timed rises or falls of any code after the first skip, and its index,
    for each output edge of a curve deck that stepped through count codes."""
    _, ends = bench_pi.schedule(count, dwell_cycles=DWELL_CYCLES)
    waves = bench_pi.read_waveforms(path, ends[-1] + 5e-12)
    worst = {}
    for output in bench_pi.OUTPUTS:
        for rising in (True, False):
            events = np.sort(bench_pi.crossings(waves["time"], waves[f"v({output})"], vdd / 2, rising))
            moves, start = [], -np.inf
            for end in ends:
                held = events[(events > start) & (events <= end)]
                if len(held) < 2:
                    raise spice.SpiceError(f"pi_settle: {path}: fewer than two {output} edges before {end * 1e12:.1f} ps")
                moves.append(abs(float(bench_pi.wrapped(held[-1] - held[-2]))) * 1e12)
                start = end
            timed = moves[skip:]
            worst[f"{output}_{'rise' if rising else 'fall'}"] = (max(timed), skip + int(np.argmax(timed)))
    return worst


def curve_moves(path, vdd):
    """Worst move (ps) between the two timed rises or falls of any code, for each output edge of a whole curve."""
    return edge_moves(path, vdd, bench_pi.pi_code.CODES)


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


def screen(run, out, vdd, pi=None):
    """The curve deck on each screen window at the bench's dwell, with agarin_pi taken from pi if given."""
    cells = (run / "cells.spice").read_text()
    if pi is not None:
        cells = swap_cell(cells, pi.read_text())
    load, _ = bench_pi.pi_loads(None)
    results = {}
    for window, codes in WINDOWS.items():
        folder = out / window
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(cells)
        changes, ends = bench_pi.schedule(len(codes), dwell_cycles=DWELL_CYCLES)
        deck = bench_pi.code_deck(run / "header.spice", [folder / "cells.spice"], load, codes, changes,
                                  ends[-1] + 5e-12, "screen.data")
        spice.run(deck, folder, "screen")
        for edge, (move, index) in edge_moves(folder / "screen.data", vdd, len(codes), JUMP_CODES).items():
            results[f"{window}_{edge}"] = (move, codes[index])
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="pi_settle.py")
    parser.add_argument("run", type=Path, nargs="?", help="block folder of a study run (holding pi_data, cells.spice)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--curves", type=Path, nargs="*", default=[], help="pi_curve.data files to scan whole")
    parser.add_argument("--screen", action="store_true", help="run the screen windows rather than the load variants")
    parser.add_argument("--pi", type=Path, help="agarin_pi netlist for the screen in place of the run's")
    args = parser.parse_args(arguments)
    if args.run and not args.out:
        parser.error("a run needs --out")
    if not (args.run or args.curves):
        parser.error("give a run, curves or both")
    if (args.screen or args.pi) and not args.run:
        parser.error("the screen needs a run")
    if args.pi and not args.screen:
        parser.error("--pi is used by the screen only")

    status = 0
    for index, path in enumerate(args.curves):
        print(f"curve {index}: {path}")
        try:
            worst = curve_moves(path, args.vdd)
        except (spice.SpiceError, OSError, ValueError, KeyError) as error:
            print(f"curve {index}: {error}", file=sys.stderr)
            status = 1
            continue
        for edge, (move, code) in worst.items():
            print(f"curve{index}_{edge}_worst_move_ps = {move:.3f}")
            print(f"curve{index}_{edge}_worst_code = {code}")
    if not args.run:
        cpu.report()
        return status

    if args.screen:
        try:
            results = screen(args.run, args.out, args.vdd, args.pi)
        except (spice.SpiceError, OSError, ValueError) as error:
            print(f"screen: {error}", file=sys.stderr)
            cpu.report()
            return 1
        for name, (move, code) in results.items():
            print(f"screen_{name}_worst_move_ps = {move:.3f}")
            print(f"screen_{name}_worst_code = {code}")
        print(f"screen_worst_move_ps = {max(move for move, _ in results.values()):.3f}")
        cpu.report()
        return status

    deck = (args.run / "pi_data" / "pi_curve.sp").read_text()
    cells = (args.run / "cells.spice").read_text()
    _, ends = bench_pi.schedule(bench_pi.pi_code.CODES, dwell_cycles=DWELL_CYCLES)
    stop = ends[CODES - 1] + 60e-12

    for name, keep in VARIANTS.items():
        folder = args.out / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(args.run / "header.spice", folder / "header.spice")
        (folder / "cells.spice").write_text(cells_with(cells, keep))
        try:
            spice.run(short_deck(deck, stop), folder, "settle")
            moves, arrivals = timed_moves(folder / "settle.data", stop, args.vdd)
        except (spice.SpiceError, OSError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        for code, (move, arrival) in enumerate(zip(moves, arrivals)):
            print(f"{name}_code{code}_move_ps = {move:.3f}")
            print(f"{name}_code{code}_rise_ps = {arrival:.2f}")
        print(f"{name}_worst_step_move_ps = {max(abs(move) for move in moves[1:]):.3f}")
    cpu.report()
    return status


if __name__ == "__main__":
    sys.exit(main())
