import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_crossed", ROOT / "scripts" / "lane_crossed.py")
lane_crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_crossed)

FIGURES = {"errors": 0, "bits": 141, "eye_height_mv": 352.25, "eye_width_ui": 0.8912, "pad_cm_v": 0.46551,
           "ctle_output_cm_v": 0.47812, "capture_early_min_ps": 21.234, "capture_late_min_ps": 12.5,
           "lane_cpu_seconds": 812.4, "cpu_seconds": 1633.0}
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def write_run(runs, corner, figures=FIGURES, commit=COMMIT):
    folder = runs / corner
    log = folder / "sim" / "spec" / "lane" / corner / "command.log"
    log.parent.mkdir(parents=True)
    (folder / "run.txt").write_text(f"{commit}\nTue Dec 22 UTC 2026\n")
    log.write_text("blocks: measured\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_crossed_corners_leave_out_the_locked_ones(tmp_path):
    study, locked = tmp_path / "study.toml", tmp_path / "locked.toml"
    study.write_text('[[corner]]\nname = "ss_cross"\n[[corner]]\nname = "tt"\n[[corner]]\nname = "ff_cross"\n')
    locked.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n')
    assert lane_crossed.crossed_corners(study, locked) == ["ss_cross", "ff_cross"]
    assert "ss_low_rc_hot" in lane_crossed.crossed_corners()
    assert "ss_hot" not in lane_crossed.crossed_corners()


def test_page_holds_the_figures_and_names_the_runs(tmp_path):
    write_run(tmp_path, "ss_low_rc_hot")
    text = lane_crossed.page(tmp_path, ["ss_low_rc", "ss_low_rc_hot"])
    row = text[text.index("   * - ss_low_rc_hot"):].splitlines()[:12]
    assert [cell.split("- ", 1)[1] for cell in row] == ["ss_low_rc_hot", "0123456", "0", "141", "352.2", "0.891",
                                                        "0.4655", "0.4781", "21.23", "12.50", "812", "1633"]
    assert "commit 0123456" in text and "schematic" in text
    assert text.rstrip().endswith("Not run: ss_low_rc.")


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "ss_low_rc_hot", {name: value for name, value in FIGURES.items() if name != "pad_cm_v"})
    with pytest.raises(lane_crossed.TableError, match="no pad_cm_v"):
        lane_crossed.page(tmp_path, ["ss_low_rc_hot"])


def test_run_without_a_commit_fails(tmp_path):
    write_run(tmp_path, "ss_low_rc_hot", commit="not a commit")
    with pytest.raises(lane_crossed.TableError, match="not a commit"):
        lane_crossed.page(tmp_path, ["ss_low_rc_hot"])


def test_no_run_fails(tmp_path):
    with pytest.raises(lane_crossed.TableError, match="no lane run"):
        lane_crossed.page(tmp_path, ["ss_low_rc_hot"])


def test_folder_without_its_log_fails(tmp_path):
    (tmp_path / "ss_low_rc_hot").mkdir()
    (tmp_path / "ss_low_rc_hot" / "run.txt").write_text(COMMIT + "\n")
    with pytest.raises(lane_crossed.TableError, match="no lane log"):
        lane_crossed.page(tmp_path, ["ss_low_rc_hot"])
