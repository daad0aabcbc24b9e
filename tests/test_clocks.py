import re

import numpy as np
import pytest

from agarin import clocks

PERIOD = 125e-12


def crossings(time, value, level, rising=True):
    if not rising:
        value, level = -value, -level
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def parse_sources(lines):
    text = "\n".join(lines).replace("\n+", " ")
    sources, resistors = {}, {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("V"):
            pairs = re.findall(r"([0-9.]+)p ([0-9.]+)", line)
            sources[words[1]] = np.array([[float(t) * 1e-12, float(v)] for t, v in pairs])
        elif line.startswith("R"):
            resistors[words[2]] = (words[1], float(words[3]))
    return sources, resistors


def test_ckip_crosses_rising_at_the_origin_and_q_lags_by_90_degrees():
    time = np.linspace(0, 1e-9, 400001)
    i_wave = clocks.waveform(time, clocks.CLOCK_ORIGIN)
    q_wave = clocks.waveform(time, clocks.CLOCK_ORIGIN + clocks.QUADRATURE_LAG)
    i_rise = crossings(time, i_wave, 0.0)
    q_rise = crossings(time, q_wave, 0.0)
    assert np.allclose(i_rise, clocks.CLOCK_ORIGIN + PERIOD * np.arange(1, 8), atol=0.01e-12)
    assert np.allclose(q_rise, clocks.CLOCK_ORIGIN + 31.25e-12 + PERIOD * np.arange(0, 8), atol=0.01e-12)
    assert clocks.QUADRATURE_LAG == pytest.approx(31.25e-12)


@pytest.mark.parametrize("rise", [15e-12, 20e-12, 25e-12])
def test_edges_have_the_stated_10_90_time(rise):
    time = np.linspace(200e-12, 400e-12, 200001)
    wave = clocks.waveform(time, 0.0, rise)
    low, high = wave.min(), wave.max()
    start = crossings(time, wave, low + 0.1 * (high - low))[0]
    end = crossings(time, wave, low + 0.9 * (high - low))
    assert end[end > start][0] - start == pytest.approx(rise, rel=0.01)


@pytest.mark.parametrize("rise", [10e-12, 30e-12])
def test_edges_outside_the_bench_range_raise(rise):
    with pytest.raises(ValueError):
        clocks.time_constant(rise)


def test_source_lines_give_the_common_mode_swing_and_timing():
    lines = clocks.clock_sources(1e-9, common_mode=0.5, swing=0.3)
    sources, resistors = parse_sources(lines)
    assert sorted(resistors) == sorted(clocks.CLOCK_NETS)
    for net, (source, ohms) in resistors.items():
        assert source in sources and ohms == 50.0

    points = {net: sources[resistors[net][0]] for net in clocks.CLOCK_NETS}
    for net, table in points.items():
        assert table[0, 0] == 0 and table[-1, 0] == pytest.approx(1e-9)
        assert np.all(np.diff(table[:, 0]) > 0)
        assert table[:, 1].max() == pytest.approx(0.65, abs=0.002)
        assert table[:, 1].min() == pytest.approx(0.35, abs=0.002)

    time = np.linspace(0, 990e-12, 990001)
    value = {net: np.interp(time, table[:, 0], table[:, 1]) for net, table in points.items()}
    rise_i = crossings(time, value["ckip"], 0.5)
    rise_q = crossings(time, value["ckqp"], 0.5)
    fall_in = crossings(time, value["ckin"], 0.5, rising=False)
    assert np.allclose(rise_i, PERIOD * np.arange(1, 8), atol=0.05e-12)
    assert np.allclose(rise_q, 31.25e-12 + PERIOD * np.arange(0, 8), atol=0.05e-12)
    assert np.allclose(fall_in, rise_i, atol=0.05e-12)
    assert np.allclose(value["ckip"] + value["ckin"], 1.0, atol=1e-5)


def test_pwl_follows_the_rc_response():
    time = clocks.sample_times(500e-12, 0.0)
    dense = np.linspace(0, 500e-12, 100001)
    error = np.interp(dense, time, clocks.waveform(time)) - clocks.waveform(dense)
    assert np.max(np.abs(error)) < 0.02


@pytest.mark.parametrize("arguments", [dict(stop=0.0), dict(stop=1e-9, swing=-0.1),
                                       dict(stop=1e-9, common_mode=0.1, swing=0.3),
                                       dict(stop=1e-9, nets=("a", "b"))])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        clocks.clock_sources(**arguments)
