import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed_bench as study  # noqa: E402

DECK = """agarin test deck
* run from a folder holding corner.spice
.include corner.spice
.include netlist/agarin_ctle.spice
.include agarin_slicer.spice
.include clocks.spice
vdd vdd 0 {vdd}
.control
op
let vdsat = 0.1
.endc
.end
"""


# figures in a log

def test_figures_reads_echo_print_and_meas_lines():
    log = "resolve_ps = 31.5\nrise_low            =  2.712e-11 targ=  2.4e-10 trig=  2.2e-10\nNote: x = y\n"
    assert study.figures(log) == {"resolve_ps": 31.5, "rise_low": 2.712e-11}


def test_figures_keeps_the_last_value_of_a_name():
    assert study.figures("t_q = 1\nt_q = 2.5E-12\n")["t_q"] == 2.5e-12


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="no figure hold"):
        study.need({"setup": 1.0}, ["setup", "hold"], "setup_hold")


def test_figure_that_is_not_finite_fails():
    with pytest.raises(study.StudyError, match="not finite"):
        study.need({"setup": float("nan")}, ["setup"], "setup_hold")


def test_worst_magnitude_in_both_orders():
    assert study.worst_magnitude([3.0, -5.4]) == 5.4
    assert study.worst_magnitude([-5.4, 3.0]) == 5.4
    assert study.worst_magnitude([5.4, -3.0]) == 5.4


# deck at a signoff corner

def test_corner_includes_replace_the_deck_own_and_keep_others():
    deck = study.corner_deck(DECK, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["agarin test deck", ".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include /run/header.spice", ".include /run/cells.spice", ".include clocks.spice"]


def test_marker_and_end_time_go_before_the_last_endc():
    lines = study.corner_deck(DECK, "h", "c", stop=1e-9).splitlines()
    end = lines.index(".endc")
    assert lines[end - 1] == f"echo {study.spice.DONE}"
    assert any("study_end_ps" in line for line in lines[end - 4:end])


def test_deck_without_control_gets_one_that_runs():
    lines = study.corner_deck("title\n.tran 1p 1n\n.end\n", "h", "c").splitlines()
    assert lines[-5:] == [".control", "run", f"echo {study.spice.DONE}", ".endc", ".end"]


def test_edit_goes_after_its_anchor():
    lines = study.corner_deck(DECK, "h", "c", edits=[("let vdsat = 0.1", ["echo added"])]).splitlines()
    assert lines[lines.index("let vdsat = 0.1") + 1] == "echo added"


def test_missing_or_repeated_anchor_fails():
    with pytest.raises(study.StudyError, match="0 lines"):
        study.corner_deck(DECK, "h", "c", edits=[("ac dec 100 1meg 20g", ["x"])])
    with pytest.raises(study.StudyError, match="2 lines"):
        study.corner_deck(DECK.replace("op\n", "op\nop\n"), "h", "c", edits=[("op", ["x"])])


def test_deck_without_title_or_end_fails():
    with pytest.raises(study.StudyError, match="title"):
        study.corner_deck(".include corner.spice\n.end\n", "h", "c")
    with pytest.raises(study.StudyError, match=".end"):
        study.corner_deck("title\nr1 a 0 1\n", "h", "c")


# log lines that are not ngspice errors

def test_figure_lines_named_error_are_not_errors():
    assert study.expected_line("error_ctle_pct = 5.4391", ())
    assert not study.expected_line("Error: no such vector tcq", ())


def test_failed_measure_passes_only_where_the_deck_expects_it():
    line = "Error: measure  t_q  when(WHEN) : out of interval"
    assert study.expected_line(line, ("t_q",))
    assert not study.expected_line(line, ())
    assert not study.expected_line("Error: measure  t_ck  when(WHEN) : out of interval", ("t_q",))


# clock delays

def test_fold_period():
    assert study.fold_period(-107.11) == pytest.approx(17.89)
    assert study.fold_period(-62.518) == pytest.approx(62.482)
    assert study.fold_period(62.48) == pytest.approx(62.48)


# the lines added to a design deck, on a circuit with a known answer

def ngspice_figures(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    return study.figures(study.run_spice(deck, tmp_path, "known"))


@pytest.mark.parametrize("sp, sn", [(0.30, 0.20), (0.20, 0.30)])
def test_tail_headroom_takes_the_lower_tail(tmp_path, sp, sn):
    deck = "\n".join([
        "tail headroom of two fixed sources",
        ".subckt tails", f"vsp sp 0 {sp}", f"vsn sn 0 {sn}", "rsp sp 0 1k", "rsn sn 0 1k", ".ends",
        "xctle tails", "rdummy a 0 1", "vdummy a 0 0",
        ".control", "op", "let vdsat = 0.05", *study.TAIL_OP_LINES, f"echo {study.spice.DONE}", ".endc", ".end", ""])
    found = ngspice_figures(tmp_path, deck)
    assert found["tail_op_vds_mv"] == pytest.approx(200.0)
    assert found["tail_op_headroom_mv"] == pytest.approx(150.0)


# running outside signoff

def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, str(Path(study.__file__)), "div"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_CORNER" in done.stderr


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(study.StudyError, match="no file"):
        study.corner_from_environment()


# the study's lane against the sign-off's

def test_study_lane_lists_the_sign_off_lane_cells():
    import tomllib
    root = Path(__file__).resolve().parent.parent

    def lane(path):
        data = tomllib.loads((root / path).read_text())
        return next(bench for bench in data["bench"] if bench["name"] == "lane")

    study_lane, sign_off_lane = lane("studies/crossed.toml"), lane("signoff/agarin.toml")
    assert sorted(study_lane["cell"]) == sorted(sign_off_lane["cell"])
    assert study_lane["command"] == sign_off_lane["command"]
