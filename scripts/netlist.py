#!/usr/bin/env python3
"""Netlist xschem schematics, give every FinFET its junction areas and every signal net its wire load."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "0", "gnd"}
TWO_TERMINAL = "rcl"

# junction geometry
# the ASAP7 cards leave CJS and CJSWS at the BSIM-CMG defaults, so a device has junction capacitance only
# through the ADEJ, ASEJ, PDEJ and PSEJ written here. Dimensions follow the ASAP7 design rule manual,
# sections 3.3 to 3.5: fin pitch 27 nm, contacted gate pitch 54 nm, gate length 20 nm.
# an inner region lies between two gates of the device and is 54 - 20 = 34 nm long. An end region runs
# 25 nm past the last gate, which is both the minimum extension of active past a gate and all that the
# 9 nm active-to-gate space leaves before the dummy gate one pitch away.
# fingers share their diffusion. A device is drawn with at most 3 fins a finger, the most that the kit's
# own 7.5-track cells put on a finger, so fingers = ceil(nfin / 3) with the fins spread evenly (a
# finger's width may then be a fractional mean). Once the finger count is even the drain has 27 nm of
# perimeter a fin whatever the limit, so the limit matters only for small devices and for sources.
# with an even finger count the drain takes the inner regions between alternate gates and the source
# the rest, both ends included. With an odd count each takes one end.
# a region's area is its width (fins x fin pitch) times its length. Its perimeter is two fin pitches a
# fin (the region's two long sides), and its ends are not counted.
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9
INNER_LENGTH = GATE_PITCH - GATE_LENGTH
END_LENGTH = 25e-9
FINS_A_FINGER = 3
JUNCTION_WORDS = ("adej", "asej", "pdej", "psej")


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


def fingers(nfin):
    return math.ceil(nfin / FINS_A_FINGER)


def junction_areas(nfin):
    count = fingers(nfin)
    width = nfin / count * FIN_PITCH
    drain_inner = count // 2
    drain_ends = count % 2
    source_inner = count - 1 - drain_inner
    source_ends = 2 - drain_ends
    drain_length = drain_inner * INNER_LENGTH + drain_ends * END_LENGTH
    source_length = source_inner * INNER_LENGTH + source_ends * END_LENGTH
    return {"adej": width * drain_length, "asej": width * source_length,
            "pdej": 2 * width * (drain_inner + drain_ends), "psej": 2 * width * (source_inner + source_ends)}


def with_junctions(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    settings = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    if len(positional) != 6 or not positional[5].lower().startswith(("nmos_", "pmos_")):
        raise SystemExit(f"netlist.py: cannot read FinFET line: {line}")
    given = [word for word in JUNCTION_WORDS if word in settings]

    # a device drawn with all four values keeps them
    if len(given) == len(JUNCTION_WORDS):
        return line
    if given:
        raise SystemExit(f"netlist.py: {positional[0]} gives {', '.join(given)} but not all four junction values")
    nfin = settings.get("nfin", "")
    if not nfin.isdigit() or int(nfin) < 1:
        raise SystemExit(f"netlist.py: {positional[0]} has no whole fin count: {line}")
    areas = junction_areas(int(nfin))
    return line + "".join(f" {word}={areas[word]:.5g}" for word in JUNCTION_WORDS)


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
    (folder / f"{cell}.spice").write_text(f"* {cell}: netlisted from {schematic.name} by scripts/netlist.py\n"
                                          + add_wire_load(raw.read_text(), cwire, cell))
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
