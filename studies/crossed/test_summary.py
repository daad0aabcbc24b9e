import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import summary  # noqa: E402

LOG = """bias ff_hot: ideal_ua=123.53, error_pct=5.4391, sat_margin_mv=223.84, cpu_seconds=1.1
row bias_current, missed on the schematic: 5.4391 % (at most 5) at ff_hot
row bias_saturated, met on the schematic: 223.84 mV (at least 0) at ff_hot
Not a sign-off. Schematic of agarin_term, agarin_ctle, agarin_bias; runs in build/x
"""


def test_figures_and_verdicts_of_a_log(tmp_path):
    path = tmp_path / "ff_hot.log"
    path.write_text(LOG)
    figures, rows = summary.read_log(path)
    assert figures["error_pct"] == 5.4391
    assert figures["sat_margin_mv"] == 223.84
    assert rows == {"bias_current": "missed", "bias_saturated": "met"}


def test_log_without_figures_gives_none(tmp_path):
    path = tmp_path / "ss_cold.log"
    path.write_text("ctle_tran ss_cold: the command of bench ctle_tran exited with 1: cpu_seconds = 44.9; see x\n"
                    "row ctle_tail_saturated, not measured: 1 of 1 runs gave no value: at ss_cold\n")
    figures, rows = summary.read_log(path)
    assert figures == {}
    assert rows == {"ctle_tail_saturated": "not measured"}


def test_missing_figure_fails(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "crossed_attempts" / "demo" / "bias"
    folder.mkdir(parents=True)
    (folder / "ff_hot.log").write_text(LOG)
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["summary.py", "demo", "bias", "error_pct", "vcm_ratio"])
    assert summary.main() == 1
    assert "no figure vcm_ratio" in capsys.readouterr().err
    monkeypatch.setattr(sys, "argv", ["summary.py", "demo", "bias", "error_pct"])
    assert summary.main() == 0
    assert "missed: bias_current" in capsys.readouterr().out
