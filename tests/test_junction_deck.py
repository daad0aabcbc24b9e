import importlib.util
import os
import re
from pathlib import Path

import pytest

from agarin import spice
from agarin.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "junction" / "drain_cap.sp"
CARD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
SPEC = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

# bsim-cmg's default drain junction, which the cards keep
CJ, CJSW, MJ, MJSW, PB = 5e-4, 5e-10, 0.5, 0.33, 1.0


def run_deck(folder, card=CARD, deck=None):
    body = (deck or DECK.read_text()).splitlines()[1:]
    text = ["drain junction deck", f".include {card}", ".temp 25", *body, ""]
    return spice.run("\n".join(text), folder, "drain_cap")


def deck_parameters():
    found = {}
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update((key, float(value)) for key, value in re.findall(r"(\w+)=([-+.\deE]+)", line))
    return found


def test_deck_uses_the_netlister_areas():
    given = deck_parameters()
    for word, value in netlist.junction_areas(10).items():
        assert given[word] == pytest.approx(value, rel=1e-6), word


def test_drain_capacitance_rises_by_the_junction(tmp_path):
    log = run_deck(tmp_path)
    areas = netlist.junction_areas(10)
    area, perimeter = areas["adej"], areas["pdej"]
    assert spice.figure(log, "drain_bare_0v_f") == pytest.approx(0.113e-15, rel=0.05)
    assert spice.figure(log, "rise_0v_f") == pytest.approx(CJ * area + CJSW * perimeter, rel=0.03)
    graded = CJ * area * (1 + 0.35 / PB) ** -MJ + CJSW * perimeter * (1 + 0.35 / PB) ** -MJSW
    assert spice.figure(log, "rise_035v_f") == pytest.approx(graded, rel=0.03)
    assert spice.figure(log, "rise_035v_f") < 0.95 * spice.figure(log, "rise_0v_f")


def test_hand_worked_rise():
    # 4.59e-15 m2 and 270 nm: 2.295 aF of area and 135 fF/um x 270 nm of sidewall
    areas = netlist.junction_areas(10)
    assert CJ * areas["adej"] + CJSW * areas["pdej"] == pytest.approx(137.295e-18, rel=1e-4)


def test_missing_card_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(tmp_path, card=tmp_path / "nokit.pm")


def test_rise_is_nil_without_the_areas(tmp_path):
    deck = DECK.read_text().replace(" adej={adej} asej={asej} pdej={pdej} psej={psej}", "")
    log = run_deck(tmp_path, deck=deck)
    assert abs(spice.figure(log, "rise_0v_f")) < 1e-20
    assert abs(spice.figure(log, "rise_035v_f")) < 1e-20


def test_deck_without_its_parameters_fails(tmp_path):
    deck = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith(".csparam"))
    with pytest.raises(SpiceError):
        run_deck(tmp_path, deck=deck)
