#!/usr/bin/env python3
"""Netlist xschem schematics, give every FinFET its junction areas and every signal net its wire load."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import finfet  # noqa: E402
from agarin.finfet import FinfetError  # noqa: E402

SUPPLIES = {"vdd", "vss", "0", "gnd"}
TWO_TERMINAL = "rcl"


def subckt_nets(lines):
    nets, ports = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
            nets += ports
            continue
        if head.startswith("."):
            continue
        words = [word for word in words if "=" not in word]
        if head[0] == "n":
            nets += words[1:5]
        elif head[0] in TWO_TERMINAL:
            nets += words[1:3]
        elif head[0] == "x":
            nets += words[1:-1]
        elif head[0] in "vie":
            nets += words[1:3]
        else:
            raise SystemExit(f"netlist.py: no rule for element {words[0]}")
    return [net for net in dict.fromkeys(nets) if net.lower() not in SUPPLIES]


def with_junctions(line):
    try:
        return finfet.with_junctions(line)
    except FinfetError as error:
        raise SystemExit(f"netlist.py: {error}") from None


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def add_wire_load(text, cwire, keep):
    out, block, name = [], [], None
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, block = words[1], [line]
            continue
        if name is None:
            continue
        if words and words[0][0].lower() == "n":
            line = with_junctions(line)
        if words and words[0].lower() == ".ends":
            if name == keep:
                out += block
                out += [f"Cwire_{index} {net} 0 {{{cwire} *cscale}}" for index, net in enumerate(subckt_nets(block))]
                out.append(line)
            name = None
            continue
        block.append(line)
    if not any(line.lower().startswith(".subckt " + keep.lower()) for line in out):
        raise SystemExit(f"netlist.py: xschem wrote no .subckt {keep}")
    return "\n".join(out) + "\n"


def netlist(schematic, folder, cwire):
    cell = schematic.stem
    raw = folder / f"{cell}.xschem.spice"
    raw.unlink(missing_ok=True)
    Path(os.environ.get("HOME", "/root"), ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-o", str(folder), "-N", raw.name, str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not raw.exists():
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"netlist.py: xschem failed on {schematic}")
    header = (f"* {cell}: netlisted from {schematic.name} by scripts/netlist.py\n"
              f"* junction areas from the ASAP7 design rules: {finfet.geometry_text()}\n"
              f"* wire load {cwire} x cscale on every signal net\n")
    (folder / f"{cell}.spice").write_text(header + add_wire_load(raw.read_text(), cwire, cell))
    raw.unlink()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "netlist")
    parser.add_argument("--cwire", default="0.15f")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for schematic in args.schematics:
        netlist(schematic.resolve(), args.out, args.cwire)


if __name__ == "__main__":
    main()
