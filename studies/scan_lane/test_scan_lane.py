import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import scan_lane  # noqa: E402
from scan_lane import ScanLaneError  # noqa: E402

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def bathtub(low_edge, high_edge, start=0, stop=40):
    """A bathtub that falls by one decade a code inside each edge and is 0.5 outside."""
    offsets = np.arange(start, stop + 1)
    depth = np.minimum(offsets - low_edge, high_edge - offsets)
    return offsets, np.where(depth < 0, math.log10(0.5), np.maximum(-depth - 0.5, -300.0))


# offset choice

def test_choice_on_unequal_sides():
    offsets, log_ber = bathtub(5, 30)
    # under 1e-9 from 5 + 9 to 30 - 9; above 1e-1 at 5 (-0.5) and 30
    assert scan_lane.choose(offsets, log_ber) == {"low_fail": 5, "low_pass": 14, "high_pass": 21, "high_fail": 30}


def test_choice_in_the_other_order():
    offsets, log_ber = bathtub(5, 30)
    mirrored = log_ber[::-1]
    assert scan_lane.choose(offsets, mirrored) == {"low_fail": 10, "low_pass": 19, "high_pass": 26, "high_fail": 35}


def test_choice_with_a_steeper_side():
    offsets = np.arange(10, 20)
    log_ber = np.array([-0.3, -0.8, -3.0, -12.0, -40.0, -40.0, -9.5, -5.0, -1.5, -0.6])
    assert scan_lane.choose(offsets, log_ber) == {"low_fail": 11, "low_pass": 13, "high_pass": 16, "high_fail": 19}
    assert scan_lane.choose(offsets, log_ber[::-1]) == {"low_fail": 10, "low_pass": 13, "high_pass": 16,
                                                         "high_fail": 18}


def test_choice_takes_the_innermost_fail_and_the_strict_levels():
    offsets = np.arange(7)
    log_ber = np.array([-0.3, -0.5, -1.0, -9.0, -20.0, -9.01, -0.99])
    # exactly 1e-1 is not above it, and exactly 1e-9 is not below it
    assert scan_lane.choose(offsets, log_ber) == {"low_fail": 1, "low_pass": 4, "high_pass": 5, "high_fail": 6}


@pytest.mark.parametrize("cut", ["low", "high"])
def test_a_side_that_never_reaches_1e_minus_1_fails(cut):
    offsets, log_ber = bathtub(5, 30)
    log_ber = log_ber.copy()
    if cut == "low":
        log_ber[:8] = -2.0
    else:
        log_ber[28:] = -2.0
    with pytest.raises(ScanLaneError, match=f"{cut} side"):
        scan_lane.choose(offsets, log_ber)


def test_a_pass_run_that_reaches_the_end_fails():
    offsets, log_ber = bathtub(-20, 30)
    with pytest.raises(ScanLaneError, match="low side"):
        scan_lane.choose(offsets, log_ber)


def test_a_bathtub_that_never_passes_fails():
    offsets = np.arange(5)
    with pytest.raises(ScanLaneError, match="under"):
        scan_lane.choose(offsets, np.array([-0.3, -2.0, -8.9, -2.0, -0.3]))


@pytest.mark.parametrize("offsets, log_ber", [
    (np.arange(3), np.array([-0.3, -12.0])),
    (np.array([0, 1, 3]), np.array([-0.3, -12.0, -0.3])),
    (np.arange(3.0), np.array([-0.3, -12.0, -0.3])),
    (np.arange(3), np.array([-0.3, np.nan, -0.3])),
    (np.arange(3), np.array([-0.3, -12.0, 0.2])),
])
def test_a_garbled_bathtub_fails(offsets, log_ber):
    with pytest.raises(ScanLaneError):
        scan_lane.choose(offsets, log_ber)


# agreement

@pytest.mark.parametrize("prediction, errors, expected", [
    ("fail", 0, False), ("fail", 1, True), ("fail", 40, True),
    ("pass", 0, True), ("pass", 1, False), ("pass", 3, False),
])
def test_agreement_on_known_counts(prediction, errors, expected):
    assert scan_lane.agrees(prediction, errors, 127) is expected


@pytest.mark.parametrize("errors, bits", [(-1, 127), (128, 127), (0, 126), (1.0, 127), (True, 127), (0, "127")])
def test_agreement_on_a_garbled_count_fails(errors, bits):
    with pytest.raises(ScanLaneError):
        scan_lane.agrees("pass", errors, bits)


def test_agreement_on_an_unknown_prediction_fails():
    with pytest.raises(ScanLaneError):
        scan_lane.agrees("maybe", 0, 127)


def test_likely_errors_at_1e_minus_1():
    expected, chance = scan_lane.likely_errors(-1.0, 127)
    assert expected == pytest.approx(12.7)
    assert 1 - chance == pytest.approx(0.9 ** 127, rel=1e-9)
    expected, chance = scan_lane.likely_errors(-9.0, 127)
    assert expected == pytest.approx(1.27e-7)
    assert chance == pytest.approx(1.27e-7, rel=1e-6)


# results

def plan_record(edge=60):
    points = {"low_fail": (3, -0.9), "low_pass": (6, -9.4), "high_pass": (25, -10.2), "high_fail": (29, -0.7)}
    return {"corner": "tt", "edge_code": edge, "trained_offset": 16, "data_code": (edge + 16) % 64,
            "bring_up_seed": 7, "bathtub": "static", "blocks": "blocks.json", "blocks_sha256": "0" * 64,
            "points": {name: {"offset": offset, "model_log10_ber": rate} for name, (offset, rate) in points.items()}}


def lane_record(name, record, errors, bits=141):
    return {"point": name, "offset": record["points"][name]["offset"], "edge_code": record["edge_code"],
            "data_code": 0, "data_errors": errors, "bits": bits, "latency_ui": 20, "lane_cpu_seconds": 1300.0}


def write_runs(root, errors):
    record = plan_record()
    plan = scan_lane.run_folder(root, "plan", "plan")
    plan.mkdir(parents=True)
    (plan / scan_lane.PLAN).write_text(json.dumps(record))
    (plan / "command.log").write_text("edge_code = 60\ncpu_seconds = 640.5\n")
    for name, count in errors.items():
        folder = scan_lane.run_folder(root, name, "lane")
        folder.mkdir(parents=True)
        (folder / scan_lane.LANE_RESULT).write_text(json.dumps(lane_record(name, record, count)))
        (folder / "command.log").write_text("data_errors = 0\ncpu_seconds = 1350.0\n")
    (root / "run.txt").write_text(f"{COMMIT}\ncommand: make scan-lane SCAN_LANE_JOBS=2\nniceness: 10\n"
                                  " M agarin/lane.py\n?? studies/scan_lane/\n")
    return record


def test_page_from_runs(tmp_path):
    write_runs(tmp_path, {"low_fail": 17, "low_pass": 0, "high_pass": 2, "high_fail": 9})
    target = tmp_path / "page.rst"
    result = scan_lane.write_page(tmp_path, target)
    assert [row["agrees"] for row in result["rows"]] == [True, True, False, True]
    assert [row["data_code"] for row in result["rows"]] == [63, 2, 21, 25]
    assert result["changed"] == ["agarin/lane.py", "studies/scan_lane/"]
    text = target.read_text()
    assert "commit 0123456" in text and "schematic" in text and "model estimates" in text
    assert "offsets 25 disagree" in text
    assert json.loads((tmp_path / "result.json").read_text())["plan_cpu_seconds"] == 640.5


def test_a_missing_lane_result_fails(tmp_path):
    write_runs(tmp_path, {"low_fail": 17, "low_pass": 0, "high_pass": 0})
    with pytest.raises(ScanLaneError, match="high_fail"):
        scan_lane.collect(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda text, data: "{\"point\": ",
    lambda text, data: json.dumps({key: value for key, value in data.items() if key != "data_errors"}),
    lambda text, data: json.dumps(dict(data, data_errors=200)),
    lambda text, data: json.dumps(dict(data, bits=100, data_errors=0)),
    lambda text, data: json.dumps(dict(data, offset=data["offset"] + 1)),
    lambda text, data: json.dumps(dict(data, edge_code=data["edge_code"] - 1)),
    lambda text, data: json.dumps(dict(data, point="low_pass")),
    lambda text, data: json.dumps(dict(data, lane_cpu_seconds=0)),
])
def test_a_garbled_lane_result_fails(tmp_path, garble):
    write_runs(tmp_path, {"low_fail": 17, "low_pass": 0, "high_pass": 0, "high_fail": 9})
    path = scan_lane.run_folder(tmp_path, "high_fail", "lane") / scan_lane.LANE_RESULT
    text = path.read_text()
    path.write_text(garble(text, json.loads(text)))
    with pytest.raises(ScanLaneError):
        scan_lane.collect(tmp_path)


def test_a_run_without_a_commit_fails(tmp_path):
    write_runs(tmp_path, {"low_fail": 17, "low_pass": 0, "high_pass": 0, "high_fail": 9})
    (tmp_path / "run.txt").write_text("command: make scan-lane\n")
    with pytest.raises(ScanLaneError, match="commit"):
        scan_lane.collect(tmp_path)


def test_a_garbled_plan_fails(tmp_path):
    write_runs(tmp_path, {"low_fail": 17, "low_pass": 0, "high_pass": 0, "high_fail": 9})
    path = scan_lane.run_folder(tmp_path, "plan", "plan") / scan_lane.PLAN
    data = json.loads(path.read_text())
    data["points"]["low_pass"]["offset"] = 6.5
    path.write_text(json.dumps(data))
    with pytest.raises(ScanLaneError, match="whole numbers"):
        scan_lane.collect(tmp_path)


def test_the_lane_codes_wrap():
    class Blocks:
        sampling_instant_ps = 10.0
        edge_rise_ps = np.arange(64) * 125 / 64
        data_rise_ps = np.arange(64) * 125 / 64

    choice = scan_lane.lane_choice(Blocks, 60, 9)
    assert (choice.edge_code, choice.data_offset, choice.data_code) == (60, 9, 5)
    assert choice.data_time_ps == pytest.approx(5 * 125 / 64 + 10)


def test_the_plan_blocks_must_match_their_checksum(tmp_path):
    (tmp_path / "blocks.json").write_text("{}")
    record = dict(plan_record(), blocks_sha256=scan_lane.digest(tmp_path / "blocks.json"))
    (tmp_path / "blocks.json").write_text("{ }")
    with pytest.raises(ScanLaneError, match="not the file"):
        scan_lane.plan_blocks(tmp_path, record)
    with pytest.raises(ScanLaneError, match="missing"):
        scan_lane.plan_blocks(tmp_path / "elsewhere", record)
