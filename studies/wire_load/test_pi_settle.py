import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pi_settle  # noqa: E402

bench_pi = pi_settle.bench_pi
PERIOD = bench_pi.PERIOD

CELLS = """* cells
.subckt agarin_slicer inp inn clk q qb vdd vss
Nin q inp vss vss nmos_lvt nfin=64 l=20n
Cwire_0 q 0 {0.30f *cscale}
.ends agarin_slicer
.subckt agarin_pi ckp w[0] ibias vdd vss
Nion[0] gi[0] w[0] ibias vss nmos_slvt nfin=1 l=20n
Cwire_0 gi[0] 0 {0.30f *cscale}
Cwire_1 w[0] 0 {0.30f *cscale}
Cwire_2 ckp 0 {0.30f *cscale}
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
    assert lines[:5] == CELLS.splitlines()[:5]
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


def test_base_load_goes_back_on_the_chosen_interpolator_nets_only():
    lines = pi_settle.cells_with(CELLS, pi_settle.VARIANTS["pi_switch_gates_015"]).splitlines()
    changed = [line for line in lines if "0.15f" in line]
    assert changed == ["Cwire_0 gi[0] 0 {0.15f *cscale}"]
    every = pi_settle.cells_with(CELLS, None)
    assert "0.30f" not in every and every.count("{0.15f *cscale}") == 5
    assert pi_settle.cells_with(CELLS, set()) == CELLS


def test_a_net_not_at_the_study_load_fails():
    with pytest.raises(ValueError, match="does not carry 0.30f"):
        pi_settle.cells_with(CELLS.replace("Cwire_2 ckp 0 {0.30f", "Cwire_2 ckp 0 {0.15f"),
                             pi_settle.VARIANTS["pi_015"])


# curves transients of both interpolators

RISES = {"ckd": 30e-12, "cke": 60e-12}
EDGE = 4e-12


def clock_points(rise, periods, moved_rises, moved_falls):
    """Corners of a trapezoid clock rising at rise in each period, with some rises and falls moved (period: s)."""
    points = [(0.0, 0.0)]
    for period in range(periods):
        up = period * PERIOD + rise + moved_rises.get(period, 0.0)
        down = period * PERIOD + rise + PERIOD / 2 + moved_falls.get(period, 0.0)
        points += [(up - EDGE / 2, 0.0), (up + EDGE / 2, 0.7), (down - EDGE / 2, 0.7), (down + EDGE / 2, 0.0)]
    return points


def curves_file(path, count, moves=None, drop=None, garble=False, short=False):
    """A curves transient over count codes with every edge settled except the moves.

    moves maps (output, edge, code) to a move in ps of that code's last timed crossing. With rises at
    30 and 60 ps in the period, code k is timed on the rises of periods 10 + 3k and 11 + 3k and on
    the falls of periods 9 + 3k and 10 + 3k.
    """
    _, ends = bench_pi.schedule(count, dwell_cycles=pi_settle.DWELL_CYCLES)
    stop = ends[-1] + (-20e-12 if short else 5e-12)
    periods = int(stop / PERIOD) + 2
    corners = {}
    for output, rise in RISES.items():
        moved = {"rise": {}, "fall": {}}
        for (name, edge, code), move in (moves or {}).items():
            if name in (output, output + "b"):
                # ckdb rises on the ckd fall and falls on the ckd rise
                own = edge if name == output else {"rise": "fall", "fall": "rise"}[edge]
                moved[own][(11 if own == "rise" else 10) + 3 * code] = move * 1e-12
        corners[output] = clock_points(rise, periods, moved["rise"], moved["fall"])
    time = np.unique(np.concatenate([[t for t, _ in points] for points in corners.values()] + [[stop + 1e-12]]))
    time = time[(time >= 0) & (time <= stop + 1e-12)]
    columns = {"time": time}
    for instance, positive in (("pid", "ckd"), ("pie", "cke")):
        wave = np.interp(time, *zip(*corners[positive]))
        columns.update({f"v({positive})": wave, f"v({positive}b)": 0.7 - wave,
                        f"v(vdd{instance})": np.full_like(time, 0.7), f"i(vdd{instance})": np.full_like(time, -1e-3),
                        f"v(x{instance}.ti)": np.full_like(time, 0.25), f"v(x{instance}.tq)": np.full_like(time, 0.26),
                        f"{instance}_tail_vdsat": np.full_like(time, 0.10)})
    columns.pop(drop, None)
    rows = [" ".join(f"{value:.12g}" for value in row) for row in np.column_stack(list(columns.values()))]
    if garble:
        words = rows[len(rows) // 2].split()
        words[1] = "oops"
        rows[len(rows) // 2] = " ".join(words)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    return path


def test_a_moved_crossing_settles_by_half_its_move_on_its_own_edge(tmp_path):
    path = curves_file(tmp_path / "pi_curves.data", 9, {("ckd", "rise", 5): 1.2, ("ckeb", "fall", 3): -0.8})
    found = pi_settle.settling(path, range(9))
    assert sorted(found) == sorted(f"{name}_{output}_{edge}" for name in ("data", "edge")
                                   for output in ("ckp", "ckn") for edge in ("rise", "fall"))
    assert found["data_ckp_rise"][5] == pytest.approx(0.6e-12, abs=0.01e-12)
    assert found["edge_ckn_fall"][3] == pytest.approx(0.4e-12, abs=0.01e-12)
    assert found["data_ckp_rise"][[0, 1, 2, 3, 4, 6, 7, 8]] == pytest.approx(np.zeros(8), abs=0.01e-12)
    for edge in ("data_ckp_fall", "data_ckn_rise", "edge_ckp_fall", "edge_ckn_rise"):
        assert np.max(found[edge]) < 0.01e-12
    worst = pi_settle.worst(found, range(9))
    assert worst["data_ckp_rise"] == pytest.approx((0.6e-12, 5), abs=0.01e-12)
    assert worst["edge_ckn_fall"] == pytest.approx((0.4e-12, 3), abs=0.01e-12)


@pytest.mark.parametrize("moves, expected", [({5: 0.6, 7: -1.1}, (0.55e-12, 7)), ({5: -1.1, 7: 0.6}, (0.55e-12, 5))])
def test_the_larger_magnitude_is_picked_in_either_order(tmp_path, moves, expected):
    path = curves_file(tmp_path / "pi_curves.data", 9, {("cke", "fall", code): move for code, move in moves.items()})
    worst = pi_settle.worst(pi_settle.settling(path, range(9)), range(9))
    assert worst["edge_ckp_fall"] == pytest.approx(expected, abs=0.01e-12)


def test_the_jump_codes_are_left_out(tmp_path):
    path = curves_file(tmp_path / "pi_curves.data", 9, {("ckd", "rise", 2): 1.5, ("ckd", "rise", 5): 0.8})
    found = pi_settle.settling(path, [0, 52, 53, 54, 55, 56, 57, 58, 59])
    codes = [0, 52, 53, 54, 55, 56, 57, 58, 59]
    assert pi_settle.worst(found, codes, skip=4)["data_ckp_rise"] == pytest.approx((0.4e-12, 56), abs=0.01e-12)
    assert pi_settle.worst(found, codes)["data_ckp_rise"] == pytest.approx((0.75e-12, 53), abs=0.01e-12)
    with pytest.raises(ValueError):
        pi_settle.worst(found, codes, skip=9)


def test_a_run_is_read_from_both_of_its_parts(tmp_path):
    run = tmp_path / "ss_cold"
    first, second = bench_pi.part_folders(run / "pi_curves")
    curves_file(first / "pi_curves.data", 4, {("ckd", "rise", 1): 0.5})
    curves_file(second / "pi_curves.data", 4, {("ckeb", "rise", 2): 0.9})
    found = pi_settle.run_settling(run, codes=range(8))
    assert all(len(spreads) == 8 for spreads in found.values())
    worst = pi_settle.worst(found, range(8))
    assert worst["data_ckp_rise"] == pytest.approx((0.25e-12, 1), abs=0.01e-12)
    assert worst["edge_ckn_rise"] == pytest.approx((0.45e-12, 6), abs=0.01e-12)


@pytest.mark.parametrize("options, message", [
    ({"garble": True}, "garbled"),
    ({"short": True}, "run ends"),
    ({"drop": "v(ckeb)"}, r"edge interpolator, no vector v\(ckeb\)"),
])
def test_a_short_garbled_or_incomplete_transient_fails(tmp_path, options, message):
    path = curves_file(tmp_path / "pi_curves.data", 6, **options)
    with pytest.raises(bench_pi.SpiceError, match=message):
        pi_settle.settling(path, range(6))


def test_a_run_without_its_second_part_fails(tmp_path, capsys):
    run = tmp_path / "ss_hot"
    curves_file(bench_pi.part_folders(run / "pi_curves")[0] / "pi_curves.data", 32)
    with pytest.raises(bench_pi.SpiceError, match="no waveform file"):
        pi_settle.run_settling(run)
    assert pi_settle.main(["--curves", str(run)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_screen_windows_cover_both_quadrant_changes_after_their_jump():
    for codes in pi_settle.WINDOWS.values():
        assert codes[0] == 0
        timed = codes[pi_settle.JUMP_CODES:]
        assert all((after - before) % 64 == 1 for before, after in zip(codes[pi_settle.JUMP_CODES - 1:], timed))
    assert {0, 1, 63} <= set(pi_settle.WINDOWS["wrap"][pi_settle.JUMP_CODES:])
    assert {32, 33} <= set(pi_settle.WINDOWS["middle"][pi_settle.JUMP_CODES:])


def test_screen_needs_a_run_and_pi_needs_the_screen(tmp_path):
    with pytest.raises(SystemExit):
        pi_settle.main(["--screen", "--curves", str(tmp_path / "x")])
    with pytest.raises(SystemExit):
        pi_settle.main([str(tmp_path), "--out", str(tmp_path / "out"), "--pi", str(tmp_path)])
    with pytest.raises(SystemExit):
        pi_settle.main([str(tmp_path)])
    with pytest.raises(SystemExit):
        pi_settle.main([str(tmp_path), "--out", str(tmp_path / "out"), "--codes", "0", "1"])


@pytest.mark.parametrize("codes", [["1"], ["0", "64"], ["-1", "0"]])
def test_screen_codes_outside_the_curve_fail(tmp_path, codes):
    with pytest.raises(SystemExit):
        pi_settle.main([str(tmp_path), "--out", str(tmp_path / "out"), "--screen", "--codes", *codes])


def test_a_screen_of_given_codes_leaves_out_only_the_first(tmp_path, monkeypatch):
    def run(deck, folder, name):
        assert "* codes 0 to 2, 3 steps" in deck
        curves_file(folder / f"{name}.data", 3, {("ckd", "rise", 0): 2.0, ("ckd", "rise", 2): 0.6})
        return ""
    monkeypatch.setattr(pi_settle.spice, "run", run)
    # the stand-in cells have no TSPC flops to start from their reset state
    monkeypatch.setattr(pi_settle.bench_pi, "start_lines", lambda *arguments: [])
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "header.spice").write_text("* header\n")
    results = pi_settle.screen(tmp_path, tmp_path / "out", codes=[0, 1, 2])
    assert results["codes_data_ckp_rise"] == pytest.approx((0.3e-12, 2), abs=0.01e-12)
    assert set(results) == {f"codes_{edge}" for edge in pi_settle.settling(tmp_path / "out" / "codes" / "screen.data",
                                                                           range(3))}
