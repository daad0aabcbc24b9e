import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pi_settle  # noqa: E402

PERIOD = pi_settle.bench_pi.PERIOD

CELLS = """* cells
.subckt agarin_slicer inp inn clk q qb vdd vss
Nin q inp vss vss nmos_lvt nfin=64 l=20n
.ends agarin_slicer
.subckt agarin_pi ckp w[0] ibias vdd vss
Nion[0] gi[0] w[0] ibias vss nmos_slvt nfin=1 l=20n
.ends agarin_pi
.subckt agarin_div ckp ck2 vdd vss
Cwire_0 ckp 0 {0.30f *cscale}
.ends agarin_div
"""

CANDIDATE = """* agarin_pi: netlisted from agarin_pi.sch by scripts/netlist.py
.subckt agarin_pi ckp w[0] ibias vdd vss
Nion[0] gi[0] w[0] ibias vss nmos_slvt nfin=2 l=20n
Cbias ibias vss {1p *cscale}
.ends agarin_pi
"""


def test_swap_cell_replaces_the_interpolator_only():
    lines = pi_settle.swap_cell(CELLS, CANDIDATE).splitlines()
    assert "Nion[0] gi[0] w[0] ibias vss nmos_slvt nfin=2 l=20n" in lines
    assert "Cbias ibias vss {1p *cscale}" in lines
    assert not any("nfin=1" in line for line in lines)
    assert lines[:4] == CELLS.splitlines()[:4]
    assert lines[-3:] == CELLS.splitlines()[-3:]
    assert "netlisted from" not in "\n".join(lines)


@pytest.mark.parametrize("cells, replacement, message", [
    (CELLS.replace("agarin_pi", "agarin_px"), CANDIDATE, "0 definitions"),
    (CELLS + CELLS, CANDIDATE, "2 definitions"),
    (CELLS, CANDIDATE.replace(".ends agarin_pi\n", ""), "no .ends"),
    (CELLS.replace(".ends agarin_pi\n", ""), CANDIDATE, "no .ends"),
])
def test_swap_cell_refuses_a_missing_or_broken_definition(cells, replacement, message):
    with pytest.raises(ValueError, match=message):
        pi_settle.swap_cell(cells, replacement)


def curve_file(path, count, moved):
    """ckp with rises at 30 ps in every period except the last timed rise of each code in moved (index: ps)."""
    _, ends = pi_settle.bench_pi.schedule(count, dwell_cycles=pi_settle.DWELL_CYCLES)
    stop = ends[-1] + 5e-12
    time = np.arange(0.0, stop + 1e-12, 0.5e-12)
    periods = int(stop / PERIOD) + 2
    arrivals = np.full(periods, 30e-12)
    # with rises before the change in the period, code k is timed on the rises of periods 10 + 3k and 11 + 3k
    for code, move in moved.items():
        arrivals[11 + 3 * code] += move * 1e-12
    index = np.minimum((time // PERIOD).astype(int), periods - 1)
    after = time - index * PERIOD - arrivals[index]
    rise = np.clip(0.5 + after / 4e-12, 0.0, 1.0)
    fall = np.clip(0.5 - (after - PERIOD / 2) / 4e-12, 0.0, 1.0)
    ckp = 0.7 * np.where(after < PERIOD / 4, rise, fall)
    columns = np.column_stack([time, ckp, 0.7 - ckp, np.full_like(time, 0.7), np.zeros_like(time)])
    np.savetxt(path, columns, header="time v(ckp) v(ckn) v(vdd) i(vdd)", comments="")
    return path


def test_edge_moves_leaves_out_the_jump_codes(tmp_path):
    path = curve_file(tmp_path / "screen.data", 9, {2: 1.5, 5: 0.8})
    worst = pi_settle.edge_moves(path, 0.7, 9, skip=4)
    assert worst["ckp_rise"] == pytest.approx((0.8, 5), abs=0.02)
    assert worst["ckn_fall"] == pytest.approx((0.8, 5), abs=0.02)
    assert worst["ckp_fall"][0] < 0.02
    assert pi_settle.edge_moves(path, 0.7, 9)["ckp_rise"] == pytest.approx((1.5, 2), abs=0.02)


@pytest.mark.parametrize("moved, expected", [({5: 0.6, 7: -1.1}, (1.1, 7)), ({5: -1.1, 7: 0.6}, (1.1, 5))])
def test_edge_moves_takes_the_larger_magnitude_in_either_order(tmp_path, moved, expected):
    path = curve_file(tmp_path / "screen.data", 9, moved)
    assert pi_settle.edge_moves(path, 0.7, 9, skip=4)["ckp_rise"] == pytest.approx(expected, abs=0.02)


def test_edge_moves_short_or_garbled_data_fails(tmp_path):
    path = curve_file(tmp_path / "screen.data", 6, {})
    with pytest.raises(pi_settle.spice.SpiceError, match="run ends"):
        pi_settle.edge_moves(path, 0.7, 9)
    path.write_text("time v(ckp) v(ckn)\n1e-12 0.1 oops\n2e-12 0.1 0.2\n")
    with pytest.raises(pi_settle.spice.SpiceError, match="garbled"):
        pi_settle.edge_moves(path, 0.7, 9)


def test_screen_windows_cover_both_quadrant_changes_after_their_jump():
    for codes in pi_settle.WINDOWS.values():
        assert codes[0] == 0
        timed = codes[pi_settle.JUMP_CODES:]
        assert all((after - before) % 64 == 1 for before, after in zip(codes[pi_settle.JUMP_CODES - 1:], timed))
    assert {0, 63} <= set(pi_settle.WINDOWS["wrap"][pi_settle.JUMP_CODES:])
    assert {31, 32} <= set(pi_settle.WINDOWS["middle"][pi_settle.JUMP_CODES:])


def test_screen_needs_a_run_and_pi_needs_the_screen(tmp_path):
    with pytest.raises(SystemExit):
        pi_settle.main(["--vdd", "0.665", "--screen", "--curves", str(tmp_path / "x.data")])
    with pytest.raises(SystemExit):
        pi_settle.main([str(tmp_path), "--vdd", "0.665", "--out", str(tmp_path / "out"), "--pi", str(tmp_path)])
