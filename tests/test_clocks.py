import math
import subprocess

import numpy as np
import pytest

from agarin import clocks, waveform

PERIOD = 125e-12
STOP = 1e-9


def crossings(time, value, level, rising=True):
    if not rising:
        value, level = -value, -level
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def run_ngspice(folder, lines, load, vdd=0.7):
    deck = ["* bench clocks into the clock buffer's load", f".param vdd={vdd}", *lines]
    deck += [f"Cload_{net} {net} 0 {load * 1e15:g}f" for net in clocks.CLOCK_NETS]
    deck += [".control", "set num_threads=1", f"tran 0.05p {STOP:.6e} 0 0.2p",
             "wrdata clocks.txt " + " ".join(f"v({net})" for net in clocks.CLOCK_NETS), "quit", ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "clocks.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "clocks.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    time, values = waveform.read_wrdata(folder / "clocks.txt", STOP, vectors=4)
    return time, dict(zip(clocks.CLOCK_NETS, values.T))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    lines = clocks.clock_sources(STOP, swing=0.4)
    return run_ngspice(tmp_path_factory.mktemp("clocks"), lines, clocks.INPUT_LOAD)


def ten_ninety(time, wave, low, high, after):
    start = crossings(time, wave, low + 0.1 * (high - low))
    start = start[start > after][0]
    end = crossings(time, wave, low + 0.9 * (high - low))
    return end[end > start][0] - start


def test_edges_have_the_stated_10_90_time(simulated):
    time, value = simulated
    assert ten_ninety(time, value["ckip"], 0.42, 0.70, 400e-12) == pytest.approx(clocks.RISE_10_90, rel=0.02)
    assert ten_ninety(time, -value["ckin"], -0.70, -0.42, 400e-12) == pytest.approx(clocks.RISE_10_90, rel=0.02)


def test_crossings_sit_on_the_origin_and_q_lags_by_90_degrees(simulated):
    time, value = simulated
    late = (time > 200e-12) & (time < 980e-12)
    rise_i = crossings(time[late], value["ckip"][late], 0.56)
    rise_q = crossings(time[late], value["ckqp"][late], 0.56)
    fall_n = crossings(time[late], value["ckin"][late], 0.56, rising=False)
    fall_qn = crossings(time[late], value["ckqn"][late], 0.56, rising=False)
    assert np.allclose(rise_i, PERIOD * np.arange(2, 8), atol=0.1e-12)
    assert np.allclose(rise_q, 31.25e-12 + PERIOD * np.arange(2, 8), atol=0.1e-12)
    assert np.allclose(fall_n, rise_i, atol=0.1e-12)
    assert np.allclose(fall_qn, rise_q, atol=0.1e-12)


def test_common_mode_and_swing(simulated):
    time, value = simulated
    late = time > 300e-12
    for net in clocks.CLOCK_NETS:
        assert value[net][late].max() == pytest.approx(0.70, abs=0.002)
        assert value[net][late].min() == pytest.approx(0.42, abs=0.002)
    assert np.allclose(value["ckip"] + value["ckin"], 1.12, atol=1e-3)


def test_levels_follow_the_supply_parameter(tmp_path):
    time, value = run_ngspice(tmp_path, clocks.clock_sources(STOP), clocks.INPUT_LOAD, vdd=0.665)
    late = time > 300e-12
    assert value["ckqn"][late].max() == pytest.approx(0.665, abs=0.002)
    assert value["ckqn"][late].min() == pytest.approx(0.3325, abs=0.002)


def test_sources_name_the_supply_parameter():
    sources = [line for line in clocks.clock_sources(STOP, swing=0.4, supply="vclock") if line.startswith("V")]
    assert all("{vclock}" in line and "{0.6*vclock}" in line for line in sources)


def test_sources_are_sharp_and_behind_their_own_rc():
    lines = clocks.clock_sources(STOP)
    sources = [line for line in lines if line.startswith("V")]
    assert len(sources) == 4 and all("PULSE(" in line and "PWL" not in line for line in sources)
    resistors = [line.split() for line in lines if line.startswith("R")]
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert sorted(words[2] for words in resistors) == sorted(clocks.CLOCK_NETS)
    assert all(float(words[3]) == 50.0 for words in resistors)
    assert sorted(words[1] for words in capacitors) == sorted(clocks.CLOCK_NETS)

    # 20 ps 10-90 % behind 50 ohm is 182 fF in all, of which the load takes its share
    total = float(capacitors[0][3].rstrip("f")) * 1e-15 + clocks.INPUT_LOAD
    assert total * 50 * math.log(9) == pytest.approx(20e-12, rel=1e-3)


def test_crossing_delay_known_answer():
    tau = 20e-12 / math.log(9)
    assert clocks.crossing_delay(20e-12, ramp=0.0) == pytest.approx(tau * math.log(2), rel=2e-3)
    assert clocks.crossing_delay(20e-12) > clocks.crossing_delay(20e-12, ramp=0.0)


def test_ideal_waveform_crosses_at_its_delay():
    time = np.linspace(0, 1e-9, 400001)
    rises = crossings(time, clocks.waveform(time, 10e-12), 0.0)
    assert np.allclose(rises, 10e-12 + PERIOD * np.arange(8), atol=0.01e-12)


@pytest.mark.parametrize("rise", [10e-12, 30e-12])
def test_edges_outside_the_bench_range_raise(rise):
    with pytest.raises(ValueError):
        clocks.time_constant(rise)


@pytest.mark.parametrize("arguments", [dict(stop=0.0), dict(stop=1e-9, swing=-0.1),
                                       dict(stop=1e-9, swing=1.0), dict(stop=1e-9, swing=0.0),
                                       dict(stop=1e-9, nets=("a", "b")),
                                       dict(stop=1e-9, load=200e-15), dict(stop=1e-9, load=-1e-15)])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        clocks.clock_sources(**arguments)
