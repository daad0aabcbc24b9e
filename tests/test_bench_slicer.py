import os
from pathlib import Path

import numpy as np
import pytest

from agarin import bench_slicer, spice
from agarin.bench_slicer import locate_flip, narrow, sampling_instant
from agarin.spice import SpiceError, check_log

ROOT = Path(__file__).resolve().parent.parent


def step_decision(centre, calls):
    def decide(points):
        calls.append(len(points))
        return [point < centre for point in points]
    return decide


# bounded search

@pytest.mark.parametrize("centre", [3.7e-12, -11.3e-12, 24.9e-12])
def test_locate_flip_finds_known_instant(centre):
    calls = []
    found, half_width = locate_flip(step_decision(centre, calls), -30e-12, 30e-12, count=8, rounds=3)
    assert abs(found - centre) <= half_width
    assert half_width < 0.06e-12
    assert calls == [8, 8, 8]


def test_locate_flip_rising_decision():
    found, half_width = locate_flip(lambda points: [point > 0.0123 for point in points], -0.08, 0.08, 10, 3)
    assert abs(found - 0.0123) <= half_width < 1e-3


def test_locate_flip_needs_a_flip():
    with pytest.raises(ValueError):
        locate_flip(lambda points: [True] * len(points), -30e-12, 30e-12)


def test_narrow_rejects_a_decision_that_flips_twice():
    with pytest.raises(ValueError, match="2 times"):
        narrow([0, 1, 2, 3], [True, False, True, True])


def test_narrow_rejects_unordered_points():
    with pytest.raises(ValueError):
        narrow([0, 2, 1], [True, False, False])


# sampling instant against a made-up slicer

def fake_cycles(instant, clock_delay, rise, fall):
    def simulate(header, netlist, folder, common_mode, level, offsets, name):
        vdd = 0.7
        cycles = 3 + 2 * len(offsets)
        edges = bench_slicer.FIRST_EDGE + bench_slicer.PERIOD * np.arange(cycles) + clock_delay
        high = [False, True, False]
        for offset in offsets:
            high += [offset - clock_delay < instant, False]
        time = np.arange(0, edges[-1] + bench_slicer.PERIOD, 0.05e-12)
        q = np.zeros_like(time)
        for k in range(1, cycles):
            if high[k] != high[k - 1]:
                switch = edges[k] + (rise if high[k] else fall)
                q = np.where(time >= switch, vdd if high[k] else 0.0, q)
        q = np.convolve(q, np.ones(20) / 20, mode="same")
        return vdd, time, q, vdd - q, edges
    return simulate


@pytest.mark.parametrize("instant, clock_delay", [(4.2e-12, 7e-12), (-6.1e-12, 3e-12), (2.5e-12, -9e-12)])
def test_sampling_instant_known_answer(monkeypatch, instant, clock_delay):
    monkeypatch.setattr(bench_slicer, "simulate_cycles", fake_cycles(instant, clock_delay, 20e-12, 31e-12))
    timing = sampling_instant("corner.spice", "cell.spice", "run", 0.47, 0.02)
    assert abs(timing.instant - instant) <= timing.resolution + 0.01e-12
    assert timing.clock_to_q_rise == pytest.approx(20e-12, abs=0.2e-12)
    assert timing.clock_to_q_fall == pytest.approx(31e-12, abs=0.2e-12)
    assert timing.clock_to_q == timing.clock_to_q_fall


def test_sampling_instant_worst_polarity_in_both_orders(monkeypatch):
    monkeypatch.setattr(bench_slicer, "simulate_cycles", fake_cycles(0.0, 5e-12, 33e-12, 21e-12))
    timing = sampling_instant("corner.spice", "cell.spice", "run", 0.47, 0.02)
    assert timing.clock_to_q == pytest.approx(33e-12, abs=0.2e-12)


# log checks

def test_check_log_passes_a_complete_run():
    check_log(f"No. of Data Rows : 3000\n{spice.DONE}\n", "run.log")


@pytest.mark.parametrize("log", [
    "",
    "No. of Data Rows : 3000\n",
    f"doAnalyses: TRAN:  Timestep too small; time = 1e-10\n{spice.DONE}\n",
    f"Error: no such vector v(q)\n{spice.DONE}\n",
    "\x00\x17garbled\n",
])
def test_check_log_rejects_a_failed_run(log):
    with pytest.raises(SpiceError):
        check_log(log, "run.log")


def test_run_rejects_an_exit_code(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho {spice.DONE}\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="exit code 1"):
        spice.run("title\n.end\n", tmp_path / "run", "deck")


def test_missing_waveform_raises(tmp_path, monkeypatch):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: spice.DONE)
    with pytest.raises(FileNotFoundError):
        bench_slicer.simulate_cycles(header, tmp_path / "cell.spice", tmp_path, 0.47, 0.02, [0.0], "run")


def test_truncated_waveform_raises(tmp_path, monkeypatch):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=0.7\n")
    time = np.linspace(0, 200e-12, 50)
    rows = np.column_stack([time, time, time, time, time, time, time, time])
    np.savetxt(tmp_path / "timing.txt", rows)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: spice.DONE)
    with pytest.raises(ValueError, match="before the stop time"):
        bench_slicer.simulate_cycles(header, tmp_path / "cell.spice", tmp_path, 0.47, 0.02, [0.0], "run")


def test_header_without_vdd_raises(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(SpiceError):
        bench_slicer.corner_vdd(header)


# transistor run

@pytest.mark.slow
def test_sampling_instant_at_tt(tmp_path):
    import subprocess
    subprocess.run(["python3", str(ROOT / "scripts" / "netlist.py"), str(ROOT / "xschem" / "agarin_slicer.sch"),
                    "--out", str(tmp_path)], check=True)
    header = tmp_path / "tt.spice"
    header.write_text(f".include {CARD}\n.temp 25\n"
                      ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    timing = sampling_instant(header, tmp_path / "agarin_slicer.spice", tmp_path / "run", 0.47, 0.02,
                              count=6, rounds=2)
    assert 2e-12 < timing.instant < 16e-12
    assert timing.resolution < 1e-12
    assert 20e-12 < timing.clock_to_q < 45e-12
    assert timing.clock_to_q == max(timing.clock_to_q_rise, timing.clock_to_q_fall)


# resolve deck on stand-in cells

RESOLVE_DECK = ROOT / "benches" / "slicer" / "slicer_resolve.sp"
STANDINS = ROOT / "tests" / "cases" / "slicer_standins.spice"
CARD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
INPUT_RISE = 439.0
INPUT_FALL = 564.0


def run_resolve(folder, qmode, tfast=80, tslow=95, cmratio=2.0):
    body = RESOLVE_DECK.read_text().splitlines()[1:]
    text = ["resolve deck on stand-in cells", f".include {CARD}", ".temp 25",
            f".param vdd=0.7 rscale=1 cscale=1 qmode={qmode} tfast={tfast}p tslow={tslow}p cmratio={cmratio}",
            f".include {STANDINS}", *body, ""]
    return spice.run("\n".join(text), folder, "resolve")


@pytest.mark.parametrize("qmode, rise_delay, fall_delay", [(0, 95, 80), (1, 80, 95)])
def test_resolve_deck_known_delays_in_both_orders(tmp_path, qmode, rise_delay, fall_delay):
    log = run_resolve(tmp_path, qmode)
    edge = spice.figure(log, "edge4_ps")
    rise = INPUT_RISE + rise_delay - edge
    fall = INPUT_FALL + fall_delay - (edge + 125)
    assert spice.figure(log, "rise_ps") == pytest.approx(rise, abs=0.6)
    assert spice.figure(log, "fall_ps") == pytest.approx(fall, abs=0.6)
    assert spice.figure(log, "resolve_ps") == pytest.approx(max(rise, fall), abs=0.6)
    assert abs(rise - fall) > 10


def test_resolve_deck_takes_the_ctle_common_mode(tmp_path):
    log = run_resolve(tmp_path, 0, cmratio=1.5)
    assert spice.figure(log, "ctle_out_cm_v") == pytest.approx(0.7 * 1.5 / 2.5, abs=1e-4)
    assert spice.figure(log, "input_cm_v") == pytest.approx(0.7 * 1.5 / 2.5, abs=1e-3)


def test_resolve_deck_fails_when_q_never_rises(tmp_path):
    with pytest.raises(SpiceError):
        spice.figure(run_resolve(tmp_path, 0, tslow=2000), "resolve_ps")
