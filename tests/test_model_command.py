from model import synthetic
from model.__main__ import main


def test_command_prints_the_eye_and_the_cost(tmp_path, capsys):
    synthetic.rectangle(100.0, ctle_noise_mv_rms=0.5).save(tmp_path / "tt.json")
    assert main([str(tmp_path / "tt.json"), "--words", "200"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert values["assumed_slicer_offset_mv"] == "30"
    assert 0.85 < float(values["eye_width_ui_12"]) < 0.95
    assert 160 < float(values["eye_height_mv_12"]) < 170
    assert values["words"] == "200"
    assert values["errors"] == "0"
    assert float(values["word_cost_us"]) > 0


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    assert main([str(tmp_path / "none.json")]) == 1
    (tmp_path / "bad.json").write_text("{ pulse")
    assert main([str(tmp_path / "bad.json")]) == 1
