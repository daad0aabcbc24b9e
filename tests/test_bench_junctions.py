import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from agarin import bench_pi, bench_slicer, codes, finfet, lane, measure, offset_bench, pulse
from agarin.measure import Corner

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("deck_junctions", ROOT / "scripts" / "deck_junctions.py")
deck_junctions = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deck_junctions)

# the drain capacitance deck runs one device bare on purpose and has its own test
BARE = ROOT / "benches" / "junction" / "drain_cap.sp"
PLAIN_DECKS = sorted(path for folder in ("benches", "studies") for pattern in ("*.sp", "*.spice")
                     for path in (ROOT / folder).rglob(pattern) if path != BARE)
MODEL_WORD = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
SETTING = re.compile(r"(\w+)=(\S+)")
DEVICE_LITERAL = re.compile(r"f?\"[Nn]\w*(\{\w+\})?( \S+){4} [np]mos_\w+")


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def audit(text):
    """FinFET lines of a deck and what is wrong with their junction values."""
    devices, wrong, control = [], [], False
    for line in joined(text.splitlines())[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        if control or head.startswith("."):
            if not control and head != ".model" and any(MODEL_WORD.match(word) for word in words):
                wrong.append(f"FinFET model on a dot line: {line}")
            continue
        if not head.startswith("n"):
            if any(MODEL_WORD.match(word.split("=")[-1]) for word in words):
                wrong.append(f"FinFET model on a line that is not an N device: {line}")
            continue
        devices.append(words[0])
        positional = [word for word in words if "=" not in word]
        given = {key.lower(): value for key, value in SETTING.findall(line)}
        if len(positional) != 6 or not MODEL_WORD.match(positional[5]) or not given.get("nfin", "").isdigit():
            wrong.append(f"unreadable FinFET line: {line}")
            continue
        expected = finfet.junction_areas(int(given["nfin"]))
        for word in finfet.JUNCTION_WORDS:
            if word not in given:
                wrong.append(f"{words[0]} has no {word}")
                continue
            try:
                value = float(given[word])
            except ValueError:
                wrong.append(f"{words[0]} {word}={given[word]} is not a number")
                continue
            if not math.isclose(value, expected[word], rel_tol=1e-4, abs_tol=0):
                wrong.append(f"{words[0]} {word}={given[word]}, {expected[word]:.5g} for {given['nfin']} fins")
    return devices, wrong


# the audit itself

GOOD = finfet.with_junctions("Nckan ckb ckrc 0 0 nmos_lvt nfin=6 l=20n")


def test_audit_passes_a_complete_line_and_skips_control_lines():
    text = f"title\n{GOOD}\n.control\nnoise v(out) vin dec 10 1 1g\n.endc\n.end\n"
    assert audit(text) == (["Nckan"], [])


def test_audit_joins_continued_lines():
    first, rest = GOOD.split(" adej=")
    assert audit(f"title\n{first}\n+ adej={rest}\n") == (["Nckan"], [])


@pytest.mark.parametrize("line, complaint", [
    ("Nbad a b 0 0 nmos_lvt nfin=4 l=20n", "Nbad has no adej"),
    (GOOD.replace(" psej=", " xsej="), "Nckan has no psej"),
    (GOOD.replace("adej=2.754e-15", "adej=5.508e-15"), "Nckan adej=5.508e-15"),
    (GOOD.replace("adej=2.754e-15 asej=4.05e-15", "adej=4.05e-15 asej=2.754e-15"), "Nckan adej=4.05e-15"),
    (GOOD.replace("nfin=6", "nfin=12"), "for 12 fins"),
    (GOOD.replace("adej=2.754e-15", "adej=2.754f"), "is not a number"),
    (GOOD.replace(" nfin=6", ""), "unreadable"),
    (GOOD.replace("nmos_lvt", "nmos"), "unreadable"),
    ("Mold a b 0 0 nmos_lvt w=54n l=20n", "not an N device"),
])
def test_audit_fails_a_made_up_bad_line(line, complaint):
    _, wrong = audit(f"title\n{GOOD}\n{line}\n.end\n")
    assert any(complaint in entry for entry in wrong), wrong
    assert not any("Nckan" in entry for entry in audit(f"title\n{GOOD}\n.end\n")[1])


def test_title_line_is_not_read():
    assert audit("Nthe title names no device\n.end\n") == ([], [])


# plain decks

def test_plain_decks_are_found():
    names = {path.relative_to(ROOT).as_posix() for path in PLAIN_DECKS}
    assert {"benches/slicer/slicer_resolve.sp", "benches/rl/rl.sp", "benches/pi/pi_operating_point.sp",
            "benches/frontend/ctle_ac.sp", "benches/divdemux/setup_hold.sp"} <= names


@pytest.mark.parametrize("deck", PLAIN_DECKS, ids=lambda path: path.relative_to(ROOT).as_posix())
def test_plain_deck_devices_carry_their_junctions(deck):
    _, wrong = audit(deck.read_text())
    assert not wrong


def test_generator_writes_the_committed_values():
    assert [path for path in deck_junctions.plain_decks() if path not in PLAIN_DECKS] == []
    for deck in PLAIN_DECKS:
        text = deck.read_text()
        assert deck_junctions.rewritten(text, deck.name) == text, deck


def test_generator_replaces_wrong_values_and_refuses_what_it_cannot_read():
    text = f"title\n{GOOD.replace('adej=2.754e-15', 'adej=1e-12')}\nNnew a b 0 0 pmos_lvt nfin=4 l=20n\n.end\n"
    assert audit(deck_junctions.rewritten(text)) == (["Nckan", "Nnew"], [])
    with pytest.raises(SystemExit, match="continued"):
        deck_junctions.rewritten("title\nNnew a b 0 0 pmos_lvt\n+ nfin=4 l=20n\n.end\n")
    with pytest.raises(SystemExit, match="line 2"):
        deck_junctions.rewritten("title\nNnew a b 0 0 pmos_lvt nfin=four l=20n\n.end\n")


# decks that the Python benches write

@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7\n")
    # the lane and curve decks work out their TSPC start from the cells, so the built netlists stand in
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "build" / "netlist").glob("agarin_*.spice"))))
    return Corner("tt", 0.7, header, netlist, tmp_path)


def slicer_cell():
    return [".subckt agarin_slicer inp inn clk q qb vdd vss",
            finfet.with_junctions("Ninp xn inp tail vss nmos_rvt nfin=64 l=20n"),
            finfet.with_junctions("Ntail tail clk vss vss nmos_lvt nfin=7 l=20n"),
            ".ends"]


def python_decks(corner):
    changes, ends = bench_pi.schedule(2)
    _, edge_load = bench_pi.pi_loads(None)
    choice = codes.Choice(10, 32, 42, 20.0, 82.5)
    levels = np.array([[-0.064, 0.0, 0.01], [0.064, 0.002, 0.004]])
    shifts = [[0.001, -0.001], [0.002, -0.002]]
    return {
        "slicer timing": bench_slicer.timing_deck(corner.header, corner.netlist, 0.45, 0.7, [-0.02, 0.02, -0.02],
                                                  [None, None, None], 500e-12),
        "front end gain": bench_slicer.gain_deck(corner.header, corner.netlist),
        "offset copies": offset_bench.offset_deck(corner.header, corner.netlist, slicer_cell(), shifts,
                                                  [offset_bench.IDLE, 16], levels, 0.5)[0],
        "pi curve": bench_pi.code_deck(corner.header, [corner.netlist], edge_load, [0, 1], changes,
                                       ends[-1] + 5e-12, "pi_curve.data"),
        "pi curves": bench_pi.curves_deck(corner.header, [corner.netlist], [0, 1], changes, ends[-1] + 5e-12,
                                          "pi_curves.data"),
        "lane": "\n".join(lane.lane_deck(corner, np.zeros(8, dtype=np.uint8), choice, 1e-9, corner.netlist)[0]),
        "pulse": "\n".join(pulse.pulse_deck(corner)[0]),
        "ctle noise": "\n".join(measure.noise_deck(corner, "noise.data")),
    }


@pytest.mark.parametrize("name", ["slicer timing", "front end gain", "offset copies", "pi curve", "pi curves", "lane",
                                  "pulse", "ctle noise"])
def test_python_deck_devices_carry_their_junctions(corner, name):
    devices, wrong = audit(python_decks(corner)[name])
    assert devices
    assert not wrong


def test_every_python_device_line_is_given_its_junctions():
    sources = [path for folder in ("agarin", "benches", "studies", "scripts") for path in (ROOT / folder).rglob("*.py")
               if not path.name.startswith("test_")]
    bare = [f"{path.relative_to(ROOT)}:{number}" for path in sources
            for number, line in enumerate(path.read_text().splitlines(), 1)
            if DEVICE_LITERAL.search(line) and "with_junctions(" not in line]
    assert bare == []
    assert DEVICE_LITERAL.search('        "Nckp clk ckin vdd_bench vdd_bench pmos_lvt nfin=2 l=20n",')
    assert DEVICE_LITERAL.search('f"Nlp{index} yq{index} q{index} vdd vdd pmos_lvt nfin=8 l=20n",')
