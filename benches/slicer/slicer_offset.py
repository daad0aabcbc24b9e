#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from agarin.bench_slicer import (DONE, FIRST_EDGE, PERIOD, READ_DELAY, SOURCE_OHMS, SimulationError, clock_source,
                                 corner_vdd, narrow, pwl, rising_crossings, run_ngspice, sweep_points)
from agarin.waveform import read_wrdata

A_VT = 1.2e-9
LENGTH = 20e-9
CELL = "agarin_slicer"
INPUT_DEVICES = {"ninp", "ninn"}


def card_fin(header, model):
    """Fin height and thickness of `model` from the model card that the header includes."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".include":
            continue
        text = Path(words[1].strip("'\"")).read_text().lower()
        match = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", text, re.M | re.S)
        if not match:
            continue
        values = dict(re.findall(r"\b(hfin|tfin)\s*=\s*([-+0-9.e]+)", match.group(0)))
        if set(values) == {"hfin", "tfin"}:
            return float(values["hfin"]), float(values["tfin"])
    raise SimulationError(f"{header}: no model card with hfin and tfin for {model}")


def subckt(netlist):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise SimulationError(f"{netlist}: no complete .subckt {CELL}")


def devices(lines):
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "n":
            nfin = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
            if not nfin:
                raise SimulationError(f"no nfin on {line!r}")
            found.append((words[0].lower(), words[5].lower(), int(nfin.group(1))))
    if not found:
        raise SimulationError(f"{CELL} holds no devices")
    return found


def sigmas(header, found):
    result = []
    for name, model, nfin in found:
        hfin, tfin = card_fin(header, model)
        result.append(A_VT / math.sqrt(nfin * (2 * hfin + tfin) * LENGTH))
    return np.array(result)


def shifted_copy(lines, suffix, shifts):
    """The cell renamed with `suffix`, with every device given its threshold shift through delvtrand."""
    out, index = [], 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], words[1] + suffix, 1)
        elif words and words[0][0].lower() == "n":
            line = f"{line} delvtrand={shifts[index]:.6e}"
            index += 1
        out.append(line)
    return out


def deck(header, lines, shifts, common_mode, vdd, levels, stop):
    text = ["agarin_slicer offset over seeds", f".include {Path(header).resolve()}", "",
            "Vdd vdd 0 {vdd}", f"Vck ckin 0 {pwl(clock_source(levels.shape[1] + 1, vdd))}", ""]
    for index, (shift, row) in enumerate(zip(shifts, levels)):
        text += shifted_copy(lines, f"_{index}", shift)
        points = [(0.0, row[0])]
        for k, level in enumerate(row[1:], 1):
            start = FIRST_EDGE + k * PERIOD - PERIOD / 4
            points += [(start - 1e-12, points[-1][1]), (start + 1e-12, level)]
        text += [
            f"Vd{index} d{index} 0 {pwl(points)}",
            f"Bp{index} sp{index} 0 V={{{common_mode} + v(d{index})/2}}",
            f"Bn{index} sn{index} 0 V={{{common_mode} - v(d{index})/2}}",
            f"Rp{index} sp{index} inp{index} {{{SOURCE_OHMS}*rscale}}",
            f"Rn{index} sn{index} inn{index} {{{SOURCE_OHMS}*rscale}}",
            f"Nckp{index} clk{index} ckin vdd vdd pmos_lvt nfin=2 l=20n",
            f"Nckn{index} clk{index} ckin 0 0 nmos_lvt nfin=2 l=20n",
            f"X{index} inp{index} inn{index} clk{index} q{index} qb{index} vdd 0 {CELL}_{index}",
            f"Nlqp{index} yq{index} q{index} vdd vdd pmos_lvt nfin=2 l=20n",
            f"Nlqn{index} yq{index} q{index} 0 0 nmos_lvt nfin=2 l=20n",
            f"Nlbp{index} yqb{index} qb{index} vdd vdd pmos_lvt nfin=2 l=20n",
            f"Nlbn{index} yqb{index} qb{index} 0 0 nmos_lvt nfin=2 l=20n",
            "",
        ]
    vectors = " ".join(f"v(clk{index}) v(q{index})" for index in range(len(shifts)))
    text += [".control", f"tran 0.5p {stop * 1e12:.3f}p", f"wrdata offset.txt {vectors}", f"echo {DONE}", ".endc",
             ".end", ""]
    return "\n".join(text)


def decisions(header, lines, shifts, common_mode, levels, folder, name):
    """Decision (q high) of each slicer copy for each level of its row, levels in volts."""
    vdd = corner_vdd(header)
    levels = np.asarray(levels, float)
    cycles = levels.shape[1]
    stop = FIRST_EDGE + cycles * PERIOD
    run_ngspice(deck(header, lines, shifts, common_mode, vdd, levels, stop), folder, name)
    time, values = read_wrdata(Path(folder) / "offset.txt", stop, vectors=2 * len(shifts))
    result = []
    for index in range(len(shifts)):
        edges = rising_crossings(time, values[:, 2 * index], vdd / 2)
        if len(edges) < cycles:
            raise SimulationError(f"{name}: copy {index} saw {len(edges)} clock edges, expected {cycles}")
        result.append(np.interp(edges[:cycles] + READ_DELAY, time, values[:, 2 * index + 1]) > vdd / 2)
    return np.array(result)


def thresholds(header, lines, shifts, common_mode, folder, span, count, rounds):
    """Differential input at which each copy's decision flips, by `rounds` shared sweeps."""
    copies = len(shifts)
    low, high = np.full(copies, span[0]), np.full(copies, span[1])
    for round_index in range(rounds):
        first = round_index == 0
        rows = [sweep_points(a, b, count, ends=first) for a, b in zip(low, high)]
        points = [row if first else np.concatenate(([a], row, [b])) for row, a, b in zip(rows, low, high)]

        # a clearing cycle at the low end before every point, so each decision follows a low one
        levels = np.array([np.ravel([(span[0], point) for point in row]) for row in points])
        decided = decisions(header, lines, shifts, common_mode, levels, folder, f"offset{round_index}")
        if np.any(decided[:, 0::2]):
            raise SimulationError(f"a copy decided high at {span[0] * 1e3:.0f} mV")
        for index in range(copies):
            low[index], high[index] = narrow(points[index], decided[index, 1::2])
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser(description="agarin_slicer input offset over fixed mismatch seeds")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--batch", type=int, default=50)
    parser.add_argument("--common-mode", type=float, default=0.47)
    parser.add_argument("--devices", choices=["all", "input", "others"], default="all")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    lines = subckt(args.netlist)
    found = devices(lines)
    sigma = sigmas(args.header, found)
    is_input = np.array([name in INPUT_DEVICES for name, _, _ in found])
    if is_input.sum() != 2:
        raise SimulationError("the input pair devices Ninp and Ninn were not found")
    keep = {"all": np.ones_like(is_input), "input": is_input, "others": ~is_input}[args.devices]

    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    shifts = np.array([np.random.default_rng(seed).standard_normal(len(found)) * sigma * keep for seed in seeds])

    offsets = []
    for start in range(0, len(seeds), args.batch):
        folder = Path(args.folder) / f"seeds{seeds[start]}"
        offsets += list(thresholds(args.header, lines, shifts[start:start + args.batch], args.common_mode, folder,
                                   span=(-0.064, 0.064), count=8, rounds=3))
    offsets = np.array(offsets)

    mean, spread = offsets.mean(), offsets.std(ddof=1)
    print(f"seeds = {len(seeds)}")
    print(f"mean_mv = {mean * 1e3:.3f}")
    print(f"sigma_mv = {spread * 1e3:.3f}")
    print(f"sigma3_mv = {(abs(mean) + 3 * spread) * 1e3:.3f}")
    print(f"worst_mv = {np.abs(offsets).max() * 1e3:.3f}")


if __name__ == "__main__":
    main()
