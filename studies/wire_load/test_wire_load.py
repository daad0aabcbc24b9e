import sys
from pathlib import Path

import numpy as np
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


# interpolator settling decks

import pi_settle  # noqa: E402

CELLS = """.subckt agarin_pi ckp gi[3] ap vdd vss
Cwire_0 ckp 0 {0.30f *cscale}
Cwire_1 gi[3] 0 {0.30f *cscale}
Cwire_2 ap 0 {0.30f *cscale}
.ends
.subckt agarin_div ckp vdd vss
Cwire_0 ckp 0 {0.30f *cscale}
.ends
"""


def test_cells_with_puts_the_base_load_back_on_chosen_pi_nets_only():
    switch_gates = pi_settle.cells_with(CELLS, pi_settle.VARIANTS["pi_switch_gates_015"]).splitlines()
    assert switch_gates[2] == "Cwire_1 gi[3] 0 {0.15f *cscale}"
    assert switch_gates[1] == "Cwire_0 ckp 0 {0.30f *cscale}"
    assert switch_gates[3] == "Cwire_2 ap 0 {0.30f *cscale}"
    converter = pi_settle.cells_with(CELLS, pi_settle.VARIANTS["pi_converter_015"]).splitlines()
    assert [line.split()[-2] for line in converter if "Cwire" in line] == ["{0.15f", "{0.30f", "{0.15f", "{0.30f"]
    assert "0.30f" not in pi_settle.cells_with(CELLS, None)
    assert pi_settle.cells_with(CELLS, set()) == CELLS


def test_cells_with_refuses_a_pi_net_without_the_study_load():
    with pytest.raises(ValueError, match="does not carry"):
        pi_settle.cells_with(CELLS.replace("{0.30f *cscale}", "{0.15f *cscale}"), pi_settle.VARIANTS["pi_015"])


def clock_wave(time, arrivals_ps, ramp=4e-12):
    """A clock with linear edges whose rise in each period crosses half of 0.7 V at the given arrival."""
    period = pi_settle.bench_pi.PERIOD
    index = np.minimum((time // period).astype(int), len(arrivals_ps) - 1)
    after = time - index * period - np.asarray(arrivals_ps)[index] * 1e-12
    rise = np.clip(0.5 + after / ramp, 0.0, 1.0)
    fall = np.clip(0.5 - (after - period / 2) / ramp, 0.0, 1.0)
    return 0.7 * np.where(after < period / 4, rise, fall)


def rising_ckp(path, arrivals_ps, stop):
    time = np.arange(0.0, stop, 0.5e-12)
    wave = clock_wave(time, arrivals_ps)
    path.write_text("time v(ckp)\n" + "\n".join(f"{t:.6e} {v:.5f}" for t, v in zip(time, wave)) + "\n")


def test_curve_moves_finds_the_worst_code_of_each_edge(tmp_path):
    _, ends = pi_settle.bench_pi.schedule(64, dwell_cycles=pi_settle.DWELL_CYCLES)
    stop = ends[-1] + 5e-12
    period = pi_settle.bench_pi.PERIOD
    time = np.arange(0.0, stop + 1e-12, 1e-12)
    periods = int(stop / period) + 2
    rises = [30.0] * periods
    late = int((ends[40] - 1e-12) // period)
    rises[late] = 31.2
    ckp = clock_wave(time, rises)
    ckn = 0.7 - ckp
    columns = np.column_stack([time, ckp, ckn, np.full_like(time, 0.7), np.zeros_like(time)])
    path = tmp_path / "pi_curve.data"
    np.savetxt(path, columns, header="time v(ckp) v(ckn) v(vdd) i(vdd)", comments="")
    worst = pi_settle.curve_moves(path, 0.7)
    # the moved rise is the last timed rise of code 40; that period's fall is the untimed first fall of code 41
    assert worst["ckp_rise"] == pytest.approx((1.2, 40), abs=0.02)
    assert worst["ckn_fall"] == pytest.approx((1.2, 40), abs=0.02)
    assert worst["ckp_fall"][0] < 0.02
    assert worst["ckn_rise"][0] < 0.02


def test_timed_moves_takes_the_last_two_rises_of_each_code(tmp_path):
    _, ends = pi_settle.bench_pi.schedule(64, dwell_cycles=pi_settle.DWELL_CYCLES)
    stop = ends[pi_settle.CODES - 1] + 60e-12
    periods = int(stop / pi_settle.bench_pi.PERIOD) + 1
    arrivals = [30.0] * periods
    # code 1 holds from 1437.5 to 1812.5 ps, so its rises are in periods 12 to 14 and the last two move by 1.5 ps
    arrivals[13], arrivals[14] = 31.0, 32.5
    rising_ckp(tmp_path / "settle.data", arrivals, stop)
    moves, arrivals = pi_settle.timed_moves(tmp_path / "settle.data", stop, 0.7)
    assert moves[1] == pytest.approx(1.5, abs=0.05)
    assert arrivals[1] == pytest.approx(32.5, abs=0.05)
    assert arrivals[0] == pytest.approx(30.0, abs=0.05)
    assert moves[0] == pytest.approx(0.0, abs=0.05)
    assert moves[2] == pytest.approx(0.0, abs=0.05)
    assert len(moves) == pi_settle.CODES


def test_timed_moves_short_or_garbled_data_fails(tmp_path):
    _, ends = pi_settle.bench_pi.schedule(64, dwell_cycles=pi_settle.DWELL_CYCLES)
    stop = ends[pi_settle.CODES - 1] + 60e-12
    rising_ckp(tmp_path / "settle.data", [30.0] * 10, stop / 2)
    with pytest.raises(pi_settle.spice.SpiceError, match="does not hold ckp"):
        pi_settle.timed_moves(tmp_path / "settle.data", stop, 0.7)
    (tmp_path / "settle.data").write_text("time v(ckn)\n0 0\n1e-9 0.7\n")
    with pytest.raises(pi_settle.spice.SpiceError):
        pi_settle.timed_moves(tmp_path / "settle.data", stop, 0.7)


def test_render_puts_findings_under_their_titles():
    notes = {"summary": "a summary", "findings": {"Slow settling": {"text": "first line\nsame paragraph\n\nsecond paragraph"}}}
    text = table.render([], [], [], notes, "a base run", "0123456789")
    lines = text.splitlines()
    at = lines.index("Slow settling")
    assert lines[at - 3:at] == ["Findings", "--------", ""]
    assert lines[at + 1] == "~" * len("Slow settling")
    assert lines[at + 3] == "first line same paragraph"
    assert lines[at + 5] == "second paragraph"
