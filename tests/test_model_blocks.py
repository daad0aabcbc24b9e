import json

import numpy as np
import pytest

from model import blocks


def example(**change):
    values = dict(corner="tt", pulse_start_ps=0.0, pulse_mv=np.sin(np.linspace(0, 3, 200)),
                  data_rise_ps=np.arange(64) * 125 / 64, data_fall_ps=(np.arange(64) * 125 / 64 + 62.5) % 125,
                  edge_rise_ps=(np.arange(64) * 125 / 64 + 10) % 125, edge_fall_ps=(np.arange(64) * 125 / 64 + 72.5) % 125,
                  sampling_instant_ps=8.3, ctle_noise_mv_rms=0.8)
    values.update(change)
    return blocks.Blocks(**values)


def test_round_trip(tmp_path):
    original = example()
    original.save(tmp_path / "tt.json")
    again = blocks.load(tmp_path / "tt.json")
    assert np.array_equal(again.pulse_mv, original.pulse_mv)
    assert np.array_equal(again.edge_fall_ps, original.edge_fall_ps)
    assert again.sampling_instant_ps == 8.3


def test_pulse_time_steps():
    times = example(pulse_start_ps=100.0).pulse_time_ps()
    assert times[0] == 100.0
    assert times[32] == pytest.approx(162.5)


@pytest.mark.parametrize("change", [
    {"data_rise_ps": np.arange(63.0)},
    {"edge_rise_ps": np.full(64, 125.0)},
    {"pulse_mv": np.full(200, np.nan)},
    {"ctle_noise_mv_rms": -1.0},
    {"sampling_instant_ps": float("inf")},
])
def test_bad_values_fail(change):
    with pytest.raises(blocks.BlocksError):
        example(**change)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(blocks.BlocksError):
        blocks.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ pulse")
    with pytest.raises(blocks.BlocksError):
        blocks.load(tmp_path / "bad.json")
    data = example().to_dict()
    del data["pulse_mv"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(blocks.BlocksError):
        blocks.load(tmp_path / "short.json")
