import pytest

from agarin import model_bench
from model import synthetic


def test_worse_exponent_either_order():
    assert model_bench.worse_exponent([-13.2, -15.0]) == pytest.approx(13.2)
    assert model_bench.worse_exponent([-15.0, -13.2]) == pytest.approx(13.2)
    assert model_bench.worse_exponent(iter([-30.0])) == pytest.approx(30.0)


def test_worse_exponent_needs_an_estimate():
    with pytest.raises(model_bench.BenchError):
        model_bench.worse_exponent([])


def test_blocks_from_a_saved_set(tmp_path, monkeypatch):
    saved = tmp_path / "saved.json"
    synthetic.rectangle().save(saved)
    monkeypatch.setenv("AGARIN_BLOCKS", str(saved))
    blocks = model_bench.block_measurements("tt", tmp_path)
    assert blocks.corner == "tt"
    assert (tmp_path / "blocks.json").is_file()


def test_blocks_of_another_corner_fail(tmp_path, monkeypatch):
    saved = tmp_path / "saved.json"
    synthetic.rectangle().save(saved)
    monkeypatch.setenv("AGARIN_BLOCKS", str(saved))
    with pytest.raises(model_bench.BenchError):
        model_bench.block_measurements("ss_cold", tmp_path)


def test_missing_saved_set_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("AGARIN_BLOCKS", str(tmp_path / "none.json"))
    with pytest.raises(ValueError):
        model_bench.block_measurements("tt", tmp_path)
