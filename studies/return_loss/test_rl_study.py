import json
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rl_study  # noqa: E402
from rl_study import Attempt, StudyError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
VDD = 0.7
TRIMMED = Attempt("trim", "agarin_term_trim", "agarin_ctle_small", target_ohm=50.0)
PLAIN = Attempt("base", "agarin_term", "agarin_ctle")

DECK = """agarin test deck
.include corner.spice
.include netlist/agarin_term.spice
xterm padp padn vcm vddt 0 agarin_term
xctle padp padn outp outn ibias_ctle vddc 0 agarin_ctle
.control
op
.endc
.end
"""


def sense_curve(crossing):
    """Sense voltages rising with the code, first at or above vdd / 2 at `crossing`."""
    return VDD / 2 + 0.004 * (np.arange(rl_study.CODES) - crossing)


def calibration_log(rows):
    return "\n".join(f"calibration {code} {sense:.6f} {ohm:.4f}" for code, sense, ohm in rows) + "\n"


# search

def test_search_stops_at_first_code_at_or_above_half_vdd():
    assert rl_study.search_code(sense_curve(7), VDD) == 7
    assert rl_study.search_code(sense_curve(12), VDD) == 12
    assert rl_study.search_code(sense_curve(0), VDD) == 0


def test_search_fails_when_the_range_ends_short():
    with pytest.raises(StudyError, match="range short"):
        rl_study.search_code(sense_curve(20), VDD)


def test_search_fails_on_a_replica_that_falls_with_the_code():
    with pytest.raises(StudyError, match="monotonic"):
        rl_study.search_code(sense_curve(7)[::-1], VDD)


@pytest.mark.parametrize("bad", [sense_curve(7)[:8], np.full(rl_study.CODES, np.nan), []])
def test_search_fails_on_a_short_or_garbled_sweep(bad):
    with pytest.raises(StudyError):
        rl_study.search_code(bad, VDD)


def test_nearest_code_in_both_orders():
    assert rl_study.nearest_code([60.0, 52.0, 49.5, 47.0], 50.0) == 2
    assert rl_study.nearest_code([47.0, 49.5, 52.0, 60.0], 50.0) == 1
    with pytest.raises(StudyError):
        rl_study.nearest_code([], 50.0)


# calibration log

def test_read_calibration():
    rows = [(code, 0.3 + 0.01 * code, 60.0 - code) for code in range(rl_study.CODES)]
    sense, ohm = rl_study.read_calibration("noise line\n" + calibration_log(rows[::-1]))
    assert sense[3] == pytest.approx(0.33)
    assert ohm[15] == pytest.approx(45.0)


@pytest.mark.parametrize("change", ["missing", "twice", "garbled"])
def test_read_calibration_fails(change):
    rows = [(code, 0.3 + 0.01 * code, 60.0 - code) for code in range(rl_study.CODES)]
    text = calibration_log(rows)
    if change == "missing":
        text = calibration_log(rows[:-1])
    elif change == "twice":
        text += calibration_log(rows[:1])
    else:
        text = text.replace("calibration 4 0.340000", "calibration 4 nan_or_so")
    with pytest.raises(StudyError):
        rl_study.read_calibration(text)


# decks

def test_code_sources_are_active_low():
    lines = rl_study.code_sources(0b0101, VDD)
    levels = {line.split()[0]: float(line.split()[-1]) for line in lines if line.startswith("v")}
    assert levels == {"vtrimb0": 0.0, "vtrimb1": VDD, "vtrimb2": 0.0, "vtrimb3": VDD}


def test_study_deck_swaps_cells_and_includes():
    deck = rl_study.study_deck(DECK, [Path("/h.spice"), Path("/c.spice")], TRIMMED, code=3, vdd=VDD)
    lines = deck.splitlines()
    assert lines[0] == "agarin test deck"
    assert "corner.spice" not in deck and "netlist/agarin_term.spice" not in deck
    assert "xterm padp padn vcm trimb0 trimb1 trimb2 trimb3 vddt 0 agarin_term_trim" in lines
    assert "xctle padp padn outp outn ibias_ctle vddc 0 agarin_ctle_small" in lines
    assert lines.index(f"echo {rl_study.spice.DONE}") == lines.index(".endc") - 1
    assert "vtrimb0 trimdrive0 0 dc 0" in lines


def test_study_deck_keeps_a_plain_attempt_plain():
    deck = rl_study.study_deck(DECK, [], PLAIN)
    assert "xterm padp padn vcm vddt 0 agarin_term" in deck.splitlines()
    assert "trimb" not in deck and "lscale" not in deck


@pytest.mark.parametrize("broken", [
    DECK.replace("xctle", "* xctle"),
    DECK.replace("xterm padp", "xterm padp padp2 vcm2 vddt 0 agarin_term\nxterm padp"),
    DECK.replace(".control\nop\n.endc\n", ""),
    "* no title\n" + DECK,
])
def test_study_deck_fails_on_a_deck_it_cannot_edit(broken):
    with pytest.raises(StudyError):
        rl_study.study_deck(broken, [], PLAIN)


def test_trimmed_deck_needs_its_code():
    with pytest.raises(StudyError):
        rl_study.study_deck(DECK, [], TRIMMED)


# figures

def test_worst_return_loss_in_both_orders():
    assert rl_study.worst_return_loss({0.9: 12.0, 1.1: 10.5}) == 10.5
    assert rl_study.worst_return_loss({0.9: 10.5, 1.1: 12.0}) == 10.5
    with pytest.raises(StudyError):
        rl_study.worst_return_loss({})
    with pytest.raises(StudyError):
        rl_study.worst_return_loss({1.0: float("nan")})


def test_pulse_peak_of_an_rc_step():
    ui = rl_study.pulse.UI
    edge = 10 * ui
    time = np.linspace(0, 70 * ui, 20001)
    step = 0.4 * (1 - np.exp(-np.clip(time - edge, 0, None) / ui))
    peak, swing = rl_study.pulse_peak(time, step, edge)
    assert peak == pytest.approx(400 * (1 - np.exp(-1)), abs=0.5)
    assert swing == pytest.approx(400, abs=0.5)


def test_pulse_peak_fails_on_a_falling_step():
    ui = rl_study.pulse.UI
    time = np.linspace(0, 70 * ui, 20001)
    step = -0.4 * (time > 10 * ui)
    with pytest.raises(rl_study.pulse.PulseError):
        rl_study.pulse_peak(time, step, 10 * ui)


# configuration and table

def test_study_corners_are_the_locked_corners():
    study = tomllib.loads((ROOT / "studies" / "return_loss" / "rlstudy.toml").read_text())
    locked = tomllib.loads((ROOT / "signoff" / "agarin.limits.toml").read_text())
    assert study["corner"] == locked["corner"]
    assert [corner["name"] for corner in study["corner"]] == list(rl_study.CORNER_ORDER)


def write_run(folder, corner, commit="abc", min_db=10.0):
    path = folder / corner / "spec" / "study" / corner / rl_study.RESULTS
    path.parent.mkdir(parents=True)
    results = {attempt.name: {"min_db": min_db} for attempt in rl_study.ATTEMPTS}
    path.write_text(json.dumps({"corner": corner, "commit": commit, "changed": [], "date": "d",
                                "results": results}))


def test_table_of_five_corners(tmp_path):
    for number, corner in enumerate(rl_study.CORNER_ORDER):
        write_run(tmp_path, corner, min_db=9.0 + number)
    text = rl_study.table(rl_study.load_runs(tmp_path), "min_db")
    base = next(line for line in text.splitlines() if line.startswith("base"))
    assert base.split()[1:] == ["9.00", "10.00", "11.00", "12.00", "13.00"]


def test_table_fails_on_a_missing_corner_or_mixed_commits(tmp_path):
    for corner in rl_study.CORNER_ORDER[:-1]:
        write_run(tmp_path, corner)
    with pytest.raises(StudyError, match="ff_hot"):
        rl_study.load_runs(tmp_path)
    write_run(tmp_path, "ff_hot", commit="def")
    with pytest.raises(StudyError, match="different commits"):
        rl_study.load_runs(tmp_path)


def test_edit_netlist_applies_every_change_or_fails():
    text = "R5 coilp termp {2 *rscale}\nC2 padp vss {7.5f *cscale}\nC3 coilp vss {7.5f *cscale}\n"
    edited = rl_study.edit_netlist(text, (("{7.5f *cscale}", "{15f *cscale}"),))
    assert edited.count("{15f *cscale}") == 2 and "7.5f" not in edited
    with pytest.raises(StudyError):
        rl_study.edit_netlist(text, (("{3 *rscale}", "{4 *rscale}"),))


def test_lossy_coil_edits_apply_to_the_coil_netlist():
    netlist = ROOT / "build" / "rlstudy" / "netlist" / "agarin_term_coil.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; make rl-study-netlist first")
    lossy = next(attempt for attempt in rl_study.ATTEMPTS if attempt.name == "coil_lossy")
    edited = rl_study.edit_netlist(netlist.read_text(), lossy.term_edits)
    assert "{46 *rscale}" in edited and "{4 *rscale}" in edited and edited.count("{15f *cscale}") == 4
