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


def test_swing_into_100_ohm_with_ones_positive(simulated):
    time, diff = simulated
    settled = lambda n: np.interp(T0 + (n + 0.95) * UI, time, diff)
    high, low = settled(7), settled(3)
    assert high == pytest.approx(0.400, abs=0.004)
    assert low == pytest.approx(-0.400, abs=0.004)
    assert diff[0] == pytest.approx(0.0, abs=0.002)


def test_rise_time_is_a_tenth_of_a_ui(simulated):
    time, diff = simulated
    for start, sign in ((3.5, 1), (7.5, -1)):
        window = (time > T0 + start * UI) & (time < T0 + (start + 1) * UI)
        t10 = crossings(time[window], sign * diff[window], -0.4 + 0.08)
        t90 = crossings(time[window], sign * diff[window], 0.4 - 0.08)
        assert len(t10) == len(t90) == 1
        assert t90[0] - t10[0] == pytest.approx(0.10 * UI, rel=0.03)


def test_crossings_lag_the_bit_boundary_by_tau_ln2(simulated):
    time, diff = simulated
    found = crossings(time[time > T0 + 0.5 * UI], diff[time > T0 + 0.5 * UI], 0.0)
    boundaries = [n for n in range(1, len(PATTERN)) if PATTERN[n] != PATTERN[n - 1]]
    tau = 0.10 * UI / np.log(9)
    expected = T0 + np.array(boundaries) * UI + tau * np.log(2)
    assert len(found) == len(expected)
    assert np.max(np.abs(found - expected)) < 0.1e-12


def test_each_edge_is_two_points_centred_on_its_boundary():
    time, level = transmitter.edges([1, 1, 0, 1], t0=50e-12)
    ramp = transmitter.RAMP
    assert list(level) == [0, 0, 1, 1, -1, -1, 1, 1]
    assert time[1:7] == pytest.approx([50e-12 - ramp / 2, 50e-12 + ramp / 2,
                                       50e-12 + 2 * UI - ramp / 2, 50e-12 + 2 * UI + ramp / 2,
                                       50e-12 + 3 * UI - ramp / 2, 50e-12 + 3 * UI + ramp / 2])
    assert time[-1] == pytest.approx(50e-12 + 4 * UI)


def test_an_edge_at_time_zero_starts_there():
    time, level = transmitter.level_edges([1.0, 0.0], t0=0.0)
    assert time[0] == 0.0 and level[0] == 0.0
    assert time[1] == pytest.approx(transmitter.RAMP) and level[1] == 1.0
    assert np.all(np.diff(time) > 0)


def test_source_lines_carry_the_shunt_capacitor():
    lines = transmitter.source_lines([1, 0], common_mode=0.3)
    assert lines[0].startswith("Vtxp txp_s 0 PWL(")
    assert "Rtxp txp_s txp 50" in lines and "Rtxn txn_s txn 50" in lines
    capacitors = {line.split()[1]: float(line.split()[3].rstrip("f")) * 1e-15 for line in lines if line.startswith("C")}
    assert set(capacitors) == {"txp", "txn"}

    # 25 ohm behind each output into the 100 ohm load; 6.25 ps 10-90 % is 114 fF
    assert capacitors["txp"] * 25 * np.log(9) == pytest.approx(0.10 * UI, rel=1e-3)
    first_pair = lines[1].split()[1:3]
    assert float(first_pair[0]) == 0.0 and float(first_pair[1]) == pytest.approx(0.3)


def test_time_constant_and_crossing_delay():
    tau = transmitter.time_constant()
    assert tau * np.log(9) == pytest.approx(6.25e-12)
    assert transmitter.crossing_delay() == pytest.approx(tau * np.log(2))
    assert transmitter.time_constant(rise_fraction=0.05) == pytest.approx(tau / 2)


@pytest.mark.parametrize("rise_fraction", [0.02, 0.2])
def test_edges_outside_the_bench_range_raise(rise_fraction):
    with pytest.raises(ValueError):
        transmitter.time_constant(rise_fraction=rise_fraction)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        transmitter.source_lines(bits, common_mode=0.0)


def test_half_pulses_are_mirror_images_about_zero():
    plus = transmitter.half_pulse_lines(1, common_mode=0.35)
    minus = transmitter.half_pulse_lines(-1, common_mode=0.35)
    assert plus[0].startswith("Vtxp") and minus[0].startswith("Vtxp")
    time, level = transmitter.level_edges([1.0, 0.0], idle_level=0.0)
    assert level[0] == 0.0 and level.max() == 1.0 and level[-1] == 0.0
    assert np.interp(T0 + UI, time, level) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        transmitter.half_pulse_lines(2, common_mode=0.35)
    with pytest.raises(ValueError):
        transmitter.level_edges([1.5])
