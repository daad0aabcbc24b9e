import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"

CONFIG = """
include = "limits.toml"

[[bench]]
name = "lane"
command = "true"

[[bench]]
name = "logic"
command = "true"
"""

LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 100
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.0
unit = "pJ/bit"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""

NOTES = {"summary": "text", "not_run": {"logic": "reads no netlist"}, "failures": {}}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def study_run(study, bench, corner, values, cwire="0.30f"):
    folder = study / "sim" / bench / corner
    write(folder / "netlists" / "agarin_ctle.schematic.spice",
          f".subckt agarin_ctle a b\nCwire_0 a 0 {{{cwire} *cscale}}\nCwire_1 b 0 {{{cwire} *cscale}}\n.ends\n")
    write(folder / "spec" / "values.csv", HEADER + values)
    write(folder / "spec" / bench / corner / "command.log", "eye_height_mv = 1\ncpu_seconds = 812.4\n")
    write(study / "runs" / bench / f"{corner}.commit", "cb31422abc\nSun Dec 20\n")
    write(study / "runs" / bench / f"{corner}.status", "0\n")
    write(study / "runs" / bench / f"{corner}.log", "row eye_height\n")


@pytest.fixture
def project(tmp_path):
    write(tmp_path / "limits.toml", LIMITS)
    config = write(tmp_path / "agarin.toml", CONFIG)
    rows, corners, benches = table.load_config(config, root=tmp_path)
    base = {("eye_height", "tt"): 300.0, ("eye_height", "ss_hot"): 250.0, ("energy", "tt"): 0.2,
            ("logic_bench", "tt"): 0.0}
    return tmp_path / "study", rows, corners, benches, base


# values files

def test_curve_dwell_from_a_run_record():
    assert table.curve_dwell("abc123\nSun Dec 20\n", "run") == 3
    assert table.curve_dwell("abc123\nAGARIN_PI_DWELL_CYCLES=5\n", "run") == 5


@pytest.mark.parametrize("line", ["AGARIN_PI_DWELL_CYCLES=", "AGARIN_PI_DWELL_CYCLES=five", "AGARIN_PI_DWELL_CYCLES 5"])
def test_curve_dwell_garbled_fails(line):
    with pytest.raises(table.TableError, match="curve dwell"):
        table.curve_dwell(f"abc123\n{line}\n", "run")


def test_read_values_known_file(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "eye_height,ss_hot,349.799,mV,schematic\n"
                 "prbs_errors,tt,0.0,,schematic\n")
    assert table.read_values(path) == {("eye_height", "ss_hot"): 349.799, ("prbs_errors", "tt"): 0.0}


@pytest.mark.parametrize("text", [
    HEADER + "eye_height,ss_hot,349.799,mV\n",
    HEADER + "eye_height,ss_hot,fast,mV,schematic\n",
    HEADER + "eye_height,ss_hot,nan,mV,schematic\n",
    HEADER + "eye_height,ss_hot,1,mV,schematic\neye_height,ss_hot,2,mV,schematic\n",
    "eye_height,ss_hot,349.799,mV,schematic\n",
    "",
])
def test_read_values_garbled_fails(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_values(write(tmp_path / "values.csv", text))


def test_read_values_missing_file_fails(tmp_path):
    with pytest.raises(table.TableError, match="no values file"):
        table.read_values(tmp_path / "values.csv")


# configuration

def test_load_config_follows_include_and_default_corners(project):
    _, rows, corners, benches, _ = project
    assert corners == ["tt", "ss_hot"]
    assert benches == ["lane", "logic"]
    by_name = {row.name: row for row in rows}
    assert by_name["eye_height"].corners == ("tt", "ss_hot")
    assert by_name["energy"].corners == ("tt",)


# margins

def test_margin_sign_for_min_and_max_rows(project):
    _, rows, _, _, _ = project
    by_name = {row.name: row for row in rows}
    assert by_name["eye_height"].margin(140.0) == pytest.approx(40.0)
    assert by_name["eye_height"].margin(60.0) == pytest.approx(-40.0)
    assert by_name["energy"].margin(0.25) == pytest.approx(0.75)
    assert by_name["energy"].margin(1.5) == pytest.approx(-0.5)


@pytest.mark.parametrize("heights", [(140.0, 60.0), (60.0, 140.0)])
def test_collect_finds_the_missed_corner_in_either_order(project, heights):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", f"eye_height,tt,{heights[0]},mV,schematic\nenergy,tt,0.3,pJ/bit,schematic\n")
    study_run(study, "lane", "ss_hot", f"eye_height,ss_hot,{heights[1]},mV,schematic\n")
    lines, runs, failed = table.collect(rows, benches, base, study, NOTES, "0.30f")
    missed_corner = "ss_hot" if heights[1] < 100 else "tt"
    assert [(row.name, corner, kind) for row, corner, kind in failed] == [("eye_height", missed_corner, "missed")]
    by_key = {(line[0], line[1]): line for line in lines}
    assert by_key[("eye_height", missed_corner)][5] == "-40 mV"
    assert by_key[("eye_height", missed_corner)][6] == "missed"
    assert by_key[("energy", "tt")][2:6] == ("0.2 pJ/bit", "0.3 pJ/bit", "at most 1 pJ/bit", "0.7 pJ/bit")
    assert by_key[("logic_bench", "tt")][3] == "not rerun"
    assert {run.cpu_seconds for run in runs} == {812.4}


def test_collect_missing_study_figure_fails(project):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,140,mV,schematic\n")
    study_run(study, "lane", "ss_hot", "eye_height,ss_hot,140,mV,schematic\n")
    with pytest.raises(table.TableError, match="no figure for row energy"):
        table.collect(rows, benches, base, study, NOTES, "0.30f")


def test_collect_row_that_signoff_did_not_measure_is_a_failure(project):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,140,mV,schematic\n")
    study_run(study, "lane", "ss_hot", "eye_height,ss_hot,140,mV,schematic\n")
    write(study / "runs" / "lane" / "tt.log", "row energy, not measured: 1 of 1 runs gave no value\n")
    lines, _, failed = table.collect(rows, benches, base, study, NOTES, "0.30f")
    assert [(row.name, corner, kind) for row, corner, kind in failed] == [("energy", "tt", "not measured")]
    assert {(line[0], line[1]): line for line in lines}[("energy", "tt")][3] == "not measured"


def test_collect_missing_base_figure_fails(project):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,140,mV,schematic\nenergy,tt,0.3,pJ/bit,schematic\n")
    study_run(study, "lane", "ss_hot", "eye_height,ss_hot,140,mV,schematic\n")
    del base[("eye_height", "ss_hot")]
    with pytest.raises(table.TableError, match="base run has no figure for row eye_height at ss_hot"):
        table.collect(rows, benches, base, study, NOTES, "0.30f")


def test_collect_missing_run_fails(project):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,140,mV,schematic\nenergy,tt,0.3,pJ/bit,schematic\n")
    with pytest.raises(table.TableError, match="no study run of lane at ss_hot"):
        table.collect(rows, benches, base, study, NOTES, "0.30f")


def test_collect_base_wire_load_in_study_run_fails(project):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,140,mV,schematic\nenergy,tt,0.3,pJ/bit,schematic\n",
              cwire="0.15f")
    study_run(study, "lane", "ss_hot", "eye_height,ss_hot,140,mV,schematic\n")
    with pytest.raises(table.TableError, match="not 0.30f"):
        table.collect(rows, benches, base, study, NOTES, "0.30f")


def test_lane_top_outside_the_study_netlists_fails(project, tmp_path):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,140,mV,schematic\nenergy,tt,0.3,pJ/bit,schematic\n")
    study_run(study, "lane", "ss_hot", "eye_height,ss_hot,140,mV,schematic\n")
    top = write(tmp_path / "build" / "netlist" / "agarin_lane.spice", "Cwire_0 a 0 {0.15f *cscale}\n")
    write(study / "sim" / "lane" / "tt" / "spec" / "lane" / "tt" / "command.log", f"lane top: {top}\n")
    with pytest.raises(table.TableError, match="outside"):
        table.collect(rows, benches, base, study, NOTES, "0.30f")


# document

def test_render_needs_a_note_for_every_missed_row(project):
    study, rows, _, benches, base = project
    study_run(study, "lane", "tt", "eye_height,tt,60,mV,schematic\nenergy,tt,0.3,pJ/bit,schematic\n")
    study_run(study, "lane", "ss_hot", "eye_height,ss_hot,140,mV,schematic\n")
    lines, runs, failed = table.collect(rows, benches, base, study, NOTES, "0.30f")
    with pytest.raises(table.TableError, match="eye_height at tt"):
        table.render(lines, runs, failed, NOTES, "base run", "cb31422abc")
    stale = {"Eye": {"covers": ["lane/tt"], "text": "x"}, "Energy": {"covers": ["energy"], "text": "y"}}
    with pytest.raises(table.TableError, match="cover no failure: Energy"):
        table.render(lines, runs, failed, dict(NOTES, failures=stale), "base run", "cb")
    for key in ("eye_height", "eye_height/tt", "lane/tt", "lane"):
        failures = {"Eye closing": {"covers": ["energy", key], "text": "The eye closes."}}
        text = table.render(lines, runs, failed, dict(NOTES, failures=failures), "base run", "cb")
        assert "Eye closing\n~~~~~~~~~~~\n\neye_height missed at tt." in text
        assert "The eye closes." in text
        assert "     - -40 mV" in text


def test_render_puts_findings_under_their_titles():
    notes = {"summary": "a summary", "findings": {"Slow settling": {"text": "first line\nsame paragraph\n\nsecond paragraph"}}}
    text = table.render([], [], [], notes, "a base run", "0123456789")
    lines = text.splitlines()
    at = lines.index("Slow settling")
    assert lines[at - 3:at] == ["Findings", "--------", ""]
    assert lines[at + 1] == "~" * len("Slow settling")
    assert lines[at + 3] == "first line same paragraph"
    assert lines[at + 5] == "second paragraph"


def test_a_finding_places_its_tables_where_it_names_them():
    tables = {"runs": {"header": ["Corner", "Settle (ps)"], "rows": [["ss_cold", "0.290"], ["ss_hot", "0.340"]]}}
    notes = {"summary": "s", "findings": {"Settling": {"text": "before\n\n[table runs]\n\nafter", "tables": tables}}}
    lines = table.render([], [], [], notes, "a base run", "0123456789").splitlines()
    at = lines.index("before")
    assert lines[at + 2:at + 11] == [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Settle (ps)",
                                     "   * - ss_cold", "     - 0.290", "   * - ss_hot", "     - 0.340"]
    assert lines[at + 12] == "after"


@pytest.mark.parametrize("text, tables, message", [
    ("[table runs]", {}, "does not hold"),
    ("no table", {"runs": {"header": ["a"], "rows": [["1"]]}}, "does not place: runs"),
    ("[table runs]", {"runs": {"header": ["a", "b"], "rows": [["1"]]}}, "rows of its width"),
    ("[table runs]", {"runs": {"header": ["a"], "rows": []}}, "rows of its width"),
])
def test_a_finding_table_missing_unplaced_or_ragged_fails(text, tables, message):
    notes = {"summary": "s", "findings": {"Settling": {"text": text, "tables": tables}}}
    with pytest.raises(table.TableError, match=message):
        table.render([], [], [], notes, "a base run", "0123456789")
