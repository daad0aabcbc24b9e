import subprocess

import numpy as np
import pytest

from agarin import transmitter, waveform
from agarin.transmitter import UI, T0

PATTERN = [0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0]
COMMON_MODE = 0.45


def run_ngspice(folder, source, stop):
    deck = ["* bench transmitter into 50 ohm loads", *source,
            "Rlp txp cm 50", "Rln txn cm 50", f"Vcm cm 0 {COMMON_MODE}",
            ".control", "set num_threads=1", f"tran 0.05p {stop:.6e} 0 0.1p",
            "wrdata tx.txt v(txp) v(txn)", "quit", ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "tx.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "tx.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    time, values = waveform.read_wrdata(folder / "tx.txt", stop, vectors=2)
    return time, values[:, 0] - values[:, 1]


def crossings(time, volts, level):
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1])
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transmitter")
    stop = T0 + (len(PATTERN) + 1) * UI
    return run_ngspice(folder, transmitter.source_lines(PATTERN, common_mode=COMMON_MODE), stop)


def test_swing_into_100_ohm(simulated):
    time, diff = simulated
    settled = lambda n: np.interp(T0 + (n + 0.95) * UI, time, diff)
    high, low = settled(7), settled(3)
    assert high - low == pytest.approx(0.800, rel=0.02)
    assert high == pytest.approx(-low, abs=0.004)
    assert diff[0] == pytest.approx(0.0, abs=0.002)


def test_rise_time_is_a_tenth_of_a_ui(simulated):
    time, diff = simulated
    window = (time > T0 + 3.5 * UI) & (time < T0 + 4.5 * UI)
    t10 = crossings(time[window], diff[window], -0.4 + 0.08)
    t90 = crossings(time[window], diff[window], 0.4 - 0.08)
    assert len(t10) == len(t90) == 1
    assert t90[0] - t10[0] == pytest.approx(0.10 * UI, rel=0.10)


def test_bit_timing(simulated):
    time, diff = simulated
    found = crossings(time[time > T0 + 0.5 * UI], diff[time > T0 + 0.5 * UI], 0.0)
    boundaries = [n for n in range(1, len(PATTERN)) if PATTERN[n] != PATTERN[n - 1]]
    expected = T0 + np.array(boundaries) * UI + transmitter.crossing_delay()
    assert len(found) == len(expected)
    assert np.max(np.abs(found - expected)) < 0.2e-12


def test_data_rests_at_zero_before_the_origin():
    time, level = transmitter.edges([1, 1, 0], t0=50e-12)
    assert np.interp(49e-12, time, level) == 0.0
    assert np.interp(50e-12 + 0.9 * UI, time, level) == pytest.approx(1.0, abs=1e-4)


def test_first_edge_and_pulse_levels():
    time, level = transmitter.edges([1, 0], idle_level=-1.0)
    assert level[0] == -1.0
    assert np.interp(T0 + 0.9 * UI, time, level) == pytest.approx(1.0, abs=1e-4)
    assert level[-1] == pytest.approx(-1.0, abs=1e-4)

    lines = transmitter.source_lines([1, 0], common_mode=0.3, idle_level=-1.0)
    assert lines[0].startswith("Vtxp txp_s 0 PWL(")
    assert "Rtxp txp_s txp 50" in lines and "Rtxn txn_s txn 50" in lines
    first_pair = lines[1].split()[1:3]
    assert float(first_pair[0]) == 0.0 and float(first_pair[1]) == pytest.approx(0.3 - 0.4)


def test_time_constant():
    tau = transmitter.time_constant()
    assert tau * np.log(9) == pytest.approx(6.25e-12)
    assert transmitter.crossing_delay() == pytest.approx(tau * np.log(2))


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        transmitter.source_lines(bits, common_mode=0.0)


def test_half_pulses_are_mirror_images_about_zero():
    plus = transmitter.half_pulse_lines(1, common_mode=0.35)
    minus = transmitter.half_pulse_lines(-1, common_mode=0.35)
    assert plus[0].startswith("Vtxp") and minus[0].startswith("Vtxp")
    time, level = transmitter.level_edges([1.0, 0.0], idle_level=0.0)
    assert level[0] == 0.0
    assert np.interp(T0 + 0.95 * UI, time, level) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(T0 + 1.95 * UI, time, level) == pytest.approx(0.0, abs=1e-3)
    assert np.max(level) <= 1.0 + 1e-9
    with pytest.raises(ValueError):
        transmitter.half_pulse_lines(2, common_mode=0.35)
    with pytest.raises(ValueError):
        transmitter.level_edges([1.5])
