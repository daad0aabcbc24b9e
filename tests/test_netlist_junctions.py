import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from agarin import finfet

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

CELL = """** sch_path: agarin_test.sch
.subckt agarin_test a b vdd vss
*.PININFO a:I b:O vdd:B vss:B
Nin b a mid vss nmos_rvt nfin=10 l=20n
Nup b a vdd vdd pmos_lvt nfin=64
+ l=20n
Rload b vdd {1k *rscale}
Cload b vss {2f *cscale}
xbuf b c vdd vss agarin_buf
.ends
"""

# hand-worked from 27 nm fin pitch, 34 nm inner and 25 nm end regions, at most 3 fins a finger
HAND = {
    # 4 fingers of 2.5 fins (67.5 nm): drain 2 inner, source 1 inner and 2 ends
    10: {"adej": 67.5 * 68e-18, "asej": 67.5 * 84e-18, "pdej": 270e-9, "psej": 405e-9},
    # 22 fingers of 64/22 fins: drain 11 inner (1728 nm of fin width), source 10 inner and 2 ends
    64: {"adej": 2.9376e-14, "asej": 3.06327e-14, "pdej": 1.728e-6, "psej": 1.88509e-6},
    # one finger, an end each
    1: {"adej": 675e-18, "asej": 675e-18, "pdej": 54e-9, "psej": 54e-9},
    # 2 fingers of 2.5 fins: drain the one inner region, source both ends
    5: {"adej": 67.5 * 34e-18, "asej": 67.5 * 50e-18, "pdej": 135e-9, "psej": 270e-9},
    # 3 fingers of 2.33 fins (63 nm): an inner region and an end each
    7: {"adej": 63 * 59e-18, "asej": 63 * 59e-18, "pdej": 252e-9, "psej": 252e-9},
}


def values(line):
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([-+.\deE]+)(?=\s|$)", line)
            if key.lower() in finfet.JUNCTION_WORDS}


@pytest.mark.parametrize("nfin", sorted(HAND))
def test_areas_match_hand_worked_values(nfin):
    found = finfet.junction_areas(nfin)
    for word, expected in HAND[nfin].items():
        assert found[word] == pytest.approx(expected, rel=1e-4, abs=0), word


def test_written_line_carries_the_four_values():
    line = netlist.with_junctions("Nin b a mid vss nmos_rvt nfin=10 l=20n")
    assert line.startswith("Nin b a mid vss nmos_rvt nfin=10 l=20n ")
    found = values(line)
    assert sorted(found) == sorted(finfet.JUNCTION_WORDS)
    for word, expected in HAND[10].items():
        assert found[word] == pytest.approx(expected, rel=1e-4, abs=0), word


def test_cell_gets_junctions_and_keeps_its_other_lines():
    lines = netlist.add_wire_load(CELL, "0.15f", "agarin_test").splitlines()
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 2
    assert values(devices[0]) == pytest.approx(HAND[10], rel=1e-4, abs=0)
    assert devices[1].startswith("Nup b a vdd vdd pmos_lvt nfin=64 l=20n ")
    assert values(devices[1]) == pytest.approx(HAND[64], rel=1e-4, abs=0)
    for line in ("Rload b vdd {1k *rscale}", "Cload b vss {2f *cscale}", "xbuf b c vdd vss agarin_buf"):
        assert line in lines
    assert "Cwire_0 a 0 {0.15f *cscale}" in lines
    assert len([line for line in lines if line.startswith("Cwire_")]) == 4


def test_drawn_values_are_kept_once():
    drawn = "Nin b a mid vss nmos_rvt nfin=10 l=20n ADEJ=1e-15 asej=2e-15 pdej=1e-7 PSEJ=2e-7"
    assert netlist.with_junctions(drawn) == drawn
    text = netlist.add_wire_load(CELL.replace("nfin=10 l=20n", drawn.split(" ", 6)[6]), "0.15f", "agarin_test")
    assert len(re.findall("adej", text, re.I)) == 2


def test_some_drawn_values_fail():
    with pytest.raises(SystemExit, match="not all four"):
        netlist.with_junctions("Nin b a mid vss nmos_rvt nfin=10 l=20n adej=1e-15")


@pytest.mark.parametrize("line", [
    "Nin b a mid vss nmos_rvt l=20n",
    "Nin b a mid vss nmos_rvt nfin=2.5 l=20n",
    "Nin b a mid vss nmos_rvt nfin={fins} l=20n",
    "Nin b a mid vss nmos_rvt nfin=0 l=20n",
    "Nin b a mid vss nmos_rvt nfin = 4 l=20n",
    "Nin b a mid nmos_rvt nfin=4 l=20n",
    "Nin b a mid vss vss nmos_rvt nfin=4 l=20n",
    "Nin b a mid vss hbt_npn nfin=4 l=20n",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(SystemExit):
        netlist.with_junctions(line)


def test_garbled_device_in_a_cell_fails():
    with pytest.raises(SystemExit, match="Nin"):
        netlist.add_wire_load(CELL.replace("nfin=10", "nfin=ten"), "0.15f", "agarin_test")


def test_schematic_netlists_with_every_device_complete(tmp_path):
    schematic = ROOT / "xschem" / "agarin_slicer.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist.py"), str(schematic), "--out", str(tmp_path)],
                   check=True)
    devices = [line for line in (tmp_path / "agarin_slicer.spice").read_text().splitlines() if line.startswith("N")]
    assert devices
    for line in devices:
        assert sorted(values(line)) == sorted(finfet.JUNCTION_WORDS), line
    header = (tmp_path / "agarin_slicer.spice").read_text().splitlines()[:3]
    assert "fin pitch 27 nm, gate pitch 54 nm, gate 20 nm" in header[1]
    assert "34 nm of diffusion between gates and 25 nm past the last" in header[1]
    assert header[2].startswith("* wire load 0.15f")
