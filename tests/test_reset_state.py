from pathlib import Path

import numpy as np
import pytest

from agarin import codes, lane, reset_state
from agarin.reset_state import ResetStateError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "reset_state_cells.spice"
TOP = "xtop ck rstb d s r q1 q2 q3 q qb vdd top"
NETLIST = ROOT / "build" / "netlist"


def state(clock, data=1, text=None, levels=None):
    levels = {"vdd": 1, "rstb": 0, "d": data, "s": 1, "r": 1, "ck": clock} if levels is None else levels
    return reset_state.start_state(CELLS.read_text() if text is None else text, [TOP], levels, [("ck", None)])


def local(values):
    return {net.split(".")[-1]: value for net, value in values.items()}


def test_clock_low_at_t0():
    found = state(clock=0)
    assert local(found.ic) == {"t_qn": 1, "p_c": 0, "p_qn": 0, "n_qn": 1, "q": 0, "qb": 1}
    assert local(found.nodeset) == {"t_a": 1, "t_b": 1, "t_c": 1, "t_e": 0, "t_x": 1, "t_y": 1,
                                    "p_a": 0, "p_e": 0, "p_x": 0, "p_y": 1,
                                    "n_a": 1, "n_c": 1, "n_e": 0, "n_x": 1, "n_y": 1}


def test_clock_high_at_t0():
    found = state(clock=1)
    assert local(found.ic) == {"t_x": 1, "t_b": 1, "p_a": 0, "p_y": 1, "n_x": 1, "q": 0, "qb": 1}
    assert local(found.nodeset) == {"t_a": 1, "t_c": 0, "t_e": 1, "t_qn": 1, "t_y": 0,
                                    "p_c": 0, "p_e": 0, "p_qn": 0, "p_x": 0,
                                    "n_a": 1, "n_c": 0, "n_e": 1, "n_qn": 1, "n_y": 0}


def test_data_low_flips_the_captured_flop():
    found = state(clock=0, data=0)
    assert found.ic["xtop.xf.p_qn"] == 1
    assert found.nodeset["xtop.xf.p_x"] == 1


def test_lines_give_high_as_the_supply_and_continue():
    lines = state(clock=0).lines(per_line=4)
    assert lines[0] == ".ic v(q)=0 v(qb)={vdd} v(xtop.xf.n_qn)={vdd} v(xtop.xf.p_c)=0"
    assert lines[1].startswith("+ ")
    assert sum(line.startswith(".nodeset") for line in lines) == 1


def test_missing_level_fails():
    with pytest.raises(ResetStateError, match="nets without a level: .*d"):
        state(clock=0, levels={"vdd": 1, "rstb": 0, "s": 1, "r": 1, "ck": 0})


def test_clock_without_level_fails():
    with pytest.raises(ResetStateError, match="clock ck"):
        state(clock=0, levels={"vdd": 1, "rstb": 0, "d": 1, "s": 1, "r": 1})


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".ends\n\n.subckt latch", "\n.subckt latch", 1), "garbled subcircuit"),
    (lambda text: text.rsplit(".ends", 1)[0], "has no .ends"),
    (lambda text: text.replace("Np3 p_x d vss vss", "Np3 p_x d vss"), "not a four-terminal transistor"),
    (lambda text: text.replace("xl s r q qb vdd 0 latch", "xl s r q qb vdd 0 nolatch"), "no subcircuit nolatch"),
    (lambda text: text.replace("xl s r q qb vdd 0 latch", "xl s r q qb 0 latch"), "5 nets for the 6 ports"),
    (lambda text: "", "defines no subcircuit"),
])
def test_garbled_netlist_fails(garble, message):
    with pytest.raises(ResetStateError, match=message):
        state(clock=0, text=garble(CELLS.read_text()))


def test_no_flop_fails():
    text = CELLS.read_text().replace("xf ck rstb d q1 q2 q3 vdd 0 flops", "").replace("xl s r q qb vdd 0 latch", "")
    with pytest.raises(ResetStateError, match="no TSPC flop and no SR latch"):
        state(clock=0, text=text)


class Corner:
    name, vdd = "tt", 0.7

    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.folder = folder


def lane_corner(tmp_path):
    corner = Corner(tmp_path)
    corner.header.write_text("* header\n")
    cells = [path for path in sorted(NETLIST.glob("agarin_*.spice")) if path.name != "agarin_lane.spice"]
    corner.netlist.write_text("\n".join(path.read_text() for path in cells))
    return corner


@pytest.mark.skipif(not (NETLIST / "agarin_lane.spice").is_file(), reason="make netlist first")
def test_lane_deck_starts_without_a_shunt(tmp_path):
    choice = codes.Choice(9, 15, 24, 0.0, 0.0)
    deck, _ = lane.lane_deck(lane_corner(tmp_path), np.zeros(32, dtype=np.uint8), choice, 1e-9,
                             NETLIST / "agarin_lane.spice")
    assert not any("rshunt" in line.lower() for line in deck)
    assert not any(line.startswith(".tran") and "uic" in line for line in deck)
    text = "\n".join(deck)
    assert "v(xlane.xdiv.fi_qn)={vdd}" in text and "v(xlane.d0)=0" in text
    assert "v(xlane.xdmd0.fa_qn)" in text and "v(xlane.xdme270.fo1_qn)" in text
    assert deck.index(next(line for line in deck if line.startswith(".ic"))) < deck.index(".control")


def test_lane_start_fails_on_a_missing_netlist(tmp_path):
    corner = Corner(tmp_path)
    with pytest.raises(FileNotFoundError):
        lane.start_lines(corner, tmp_path / "agarin_lane.spice", "Xlane a agarin_lane")


@pytest.mark.parametrize("level", [0.0, 0.69])
def test_lane_checks_the_interpolator_levels_at_t0(level):
    columns = {f"v({net})": np.array([0.001, 0.7]) for pair in lane.START_CLOCKS for net in pair}
    columns["v(xlane.cke)"] = np.array([level, 0.0])
    if level > 0.35:
        with pytest.raises(RuntimeError, match="xlane.cke starts at 0.690"):
            lane.check_start(columns, 0.7)
    else:
        lane.check_start(columns, 0.7)


RESOLVE_DECK = ROOT / "benches" / "slicer" / "slicer_resolve.sp"


def start_block(text):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".ic "))
    last = next(index for index in range(first, len(lines)) if not lines[index].strip())
    return lines[first:last]


@pytest.mark.skipif(not (NETLIST / "agarin_div.spice").is_file(), reason="make netlist first")
def test_resolve_deck_start_matches_the_generator():
    text = RESOLVE_DECK.read_text()
    instances = [line for line in text.splitlines()
                 if line.startswith("x") and line.split()[-1] in ("agarin_slicer", "agarin_div", "agarin_demux")]
    assert len(instances) == 5
    cells = "\n".join((NETLIST / f"agarin_{name}.spice").read_text() for name in ("slicer", "div", "demux"))
    found = reset_state.start_state(cells, instances, {"vdd": 1, "ckd": 0, "ckdb": 1}, [("ckd", "ckdb")])
    assert start_block(text) == found.lines()
    assert "rshunt" not in text
