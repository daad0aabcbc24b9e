import shutil

import pytest

from scripts import datasheet_results

CASES = datasheet_results.Path(__file__).parent / "cases" / "datasheet"


def rows(tmp_path, *runs, pending=CASES / "pending"):
    (tmp_path / "r.rst").write_text("Results\n\n.. results-begin\nold table\n.. results-end\n\nMore text\n")
    arguments = ["--limits", str(CASES / "limits.toml"), "--pending", str(pending), "--document", str(tmp_path / "r.rst")]
    for name, folder in runs:
        arguments += ["--run", name, str(folder)]
    datasheet_results.main(arguments)
    text = (tmp_path / "r.rst").read_text()
    return text, {tuple(line.strip().split('", "')[:2]): line for line in text.splitlines() if line.startswith('   "')}


def test_margins_both_ways_and_the_stretch_row(tmp_path):
    text, found = rows(tmp_path, ("run A", CASES / "run_a"))
    assert '"130.5", "at least 100 mV", "30.5", "met", "schematic lane, 141 bits", "1"' in found['"eye_height', "tt"]
    assert '"31", "at most 45 ps", "14", "met"' in found['"slicer_resolve', "tt"]
    assert '"47.5", "at most 45 ps", "-2.5", "not met"' in found['"slicer_resolve', "ss_hot"]
    assert '"10.5", "at least 11 dB", "-0.5", "not met"' in found['"return_loss_11db (stretch)', "tt"]
    assert '"open", "the flow is not run yet"' in found['"route_violations', "tt"]
    assert "1. run A" in text
    assert "old table" not in text and text.startswith("Results\n") and text.endswith("More text\n")


def test_a_document_without_its_markers_fails(tmp_path):
    document = tmp_path / "bare.rst"
    document.write_text("Results\n")
    with pytest.raises(SystemExit):
        datasheet_results.main(["--limits", str(CASES / "limits.toml"), "--pending", str(CASES / "pending"),
                                "--document", str(document), "--run", "run A", str(CASES / "run_a")])


def test_a_later_run_takes_its_rows(tmp_path):
    _, found = rows(tmp_path, ("run A", CASES / "run_a"), ("run B", CASES / "run_b"))
    assert '"39", "at most 45 ps", "6", "met", "schematic, four slicers from the CTLE, slowest 20 mV decision at offsets 0 to 32", "2"' in found['"slicer_resolve', "ss_hot"]
    assert found['"slicer_resolve', "tt"].endswith('"1"')


def test_a_row_missing_and_not_pending_fails(tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("# nothing open\n")
    with pytest.raises(SystemExit):
        rows(tmp_path, ("run A", CASES / "run_a"), pending=empty)


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        rows(tmp_path, ("none", tmp_path / "nowhere"))
    garbled = tmp_path / "garbled"
    shutil.copytree(CASES / "run_a", garbled)
    (garbled / "values.csv").write_text("row,where,value\neye_height,tt,high\n")
    with pytest.raises(SystemExit):
        rows(tmp_path, ("garbled", garbled))
