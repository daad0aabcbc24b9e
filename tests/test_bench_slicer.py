import os
from pathlib import Path

import numpy as np
import pytest

from agarin import bench_slicer, slicer_bench, spice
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
    # the stand-ins have no TSPC nodes, so the deck's start lines are left out
    body = [line for line in RESOLVE_DECK.read_text().splitlines()[1:]
            if not line.startswith((".ic ", ".nodeset ", "+ v("))]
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


# four slicers on the ctle: timing of the clocks and flips

def test_firing_times_by_offset():
    for offset in (0, 16, 30):
        fires = bench_slicer.firing_times(offset, 3)
        lag = offset * bench_slicer.PERIOD / 64
        assert fires["d0"][0] == pytest.approx(bench_slicer.ORIGIN)
        assert np.allclose(fires["d180"] - fires["d0"], 62.5e-12)
        assert np.allclose(fires["d0"] - fires["e270"], lag)
        assert np.allclose(fires["e90"] - fires["d0"], 62.5e-12 - lag)
        assert np.allclose(np.diff(fires["e90"]), 125e-12)
    assert bench_slicer.firing_times(16, 1)["e90"][0] - bench_slicer.ORIGIN == pytest.approx(31.25e-12)
    assert bench_slicer.firing_times(30, 1)["e90"][0] - bench_slicer.ORIGIN == pytest.approx(3.90625e-12)


@pytest.mark.parametrize("offset", [-1, 33, 2.5])
def test_firing_times_reject_offsets(offset):
    with pytest.raises(ValueError):
        bench_slicer.firing_times(offset, 1)


@pytest.mark.parametrize("offset", [0, 16, 30])
def test_schedule_flips_after_each_targets_previous_clock(offset):
    plan = bench_slicer.schedule(offset)
    fires = bench_slicer.firing_times(offset, 40)
    assert [(slicer, polarity) for slicer, polarity, _ in plan.measured] == list(bench_slicer.TARGETS)
    assert plan.flips[0][0] >= bench_slicer.START
    for (flip, sign), (slicer, polarity, edge) in zip(plan.flips, plan.measured):
        assert sign == polarity
        assert np.min(np.abs(fires[slicer] - edge)) < 1e-15
        assert flip == pytest.approx(edge - bench_slicer.PERIOD + bench_slicer.GAP)
    edges = [edge for _, _, edge in plan.measured]
    flips = [flip for flip, _ in plan.flips]
    assert all(later >= edge + bench_slicer.PERIOD for edge, later in zip(edges, flips[1:]))
    assert plan.stop > edges[-1] + bench_slicer.PERIOD


def test_targets_cover_each_slicer_and_polarity_once():
    assert sorted(bench_slicer.TARGETS) == sorted((name, sign) for name in bench_slicer.SLICERS for sign in (1, -1))


@pytest.mark.parametrize("targets", [(("d0", -1), ("d0", 1)), (("d0", 1), ("e90", 1)), (("d1", 1),), ()])
def test_schedule_rejects_bad_targets(targets):
    with pytest.raises(ValueError):
        bench_slicer.schedule(16, targets)


def test_input_points_known_levels():
    points = bench_slicer.input_points([(300e-12, 1), (500e-12, -1)], 0.03, -0.02)
    assert np.allclose(points, [(0, -0.02), (300e-12, -0.02), (301e-12, 0.03), (500e-12, 0.03), (501e-12, -0.02)],
                       rtol=0, atol=1e-15)


def test_clock_pulse_rises_at_first():
    words = bench_slicer.clock_pulse(150e-12)[len("PULSE("):-1].split()
    assert words[:2] == ["0", "{vdd}"]
    start, ramp, width, period = (float(words[k][:-1]) for k in (2, 3, 5, 6))
    assert start + ramp / 2 + 62.5 == pytest.approx(150 - 62.5 + 62.5)
    assert start + ramp + width + ramp / 2 == pytest.approx(150)
    assert period == pytest.approx(125)
    with pytest.raises(ValueError):
        bench_slicer.clock_pulse(60e-12)


def test_bench_devices_carry_junctions():
    line = bench_slicer.device("Nx", "a", "b", "0", "0", "nmos_lvt", 12)
    assert all(f" {word}=" in line for word in ("adej", "asej", "pdej", "psej"))
    lines = bench_slicer.lane_slicers({name: bench_slicer.IDLE for name in bench_slicer.SLICERS}, "_3")
    assert all(" adej=" in line for line in lines if line.startswith("N"))
    assert "Xd0_3 slp_3 sln_3 clk_d0_3 q_d0_3 qb_d0_3 vdd 0 agarin_slicer" in lines
    nets = {line.split()[1] for line in lines if line.startswith("Cw_")}
    assert {"clk_d0_3", "q_e90_3", "qload_d180_3", "divload_d0_3", "cka_e270_3"} <= nets
    assert "divload_e90_3" not in nets


# four slicers on the ctle: measurements

def made_up_run(plan, delays, vdd=0.7, chain=22e-12, level=0.02, latch=0.6):
    """Waves of a made-up run: each clock 22 ps after its source, q moving delays[(slicer, polarity)] after
    each measured clock and the latch output that falls at `latch` of that, the input flipping 25 ps
    after each flip."""
    time = np.arange(0, plan.stop, 0.25e-12)
    fires = bench_slicer.firing_times(plan.offset, 40)
    waves = {}
    for name in bench_slicer.SLICERS:
        phase = (time - fires[name][0] - chain) % bench_slicer.PERIOD
        waves[f"v(clk_{name})"] = np.where(phase < bench_slicer.PERIOD / 2, vdd, 0.0)
        mine = [(polarity, edge) for slicer, polarity, edge in plan.measured if slicer == name]
        q = np.full_like(time, 0.0 if mine[0][0] > 0 else vdd)
        outputs = {"outp": np.full_like(time, vdd), "outn": np.full_like(time, vdd)}
        for polarity, edge in mine:
            q[time >= edge + chain + delays[name, polarity]] = vdd if polarity > 0 else 0.0
            start = edge + chain + latch * delays[name, polarity]
            outputs["outn" if polarity > 0 else "outp"][(time >= start) & (time < start + 30e-12)] = 0.0
        waves[f"v(q_{name})"] = q
        for side, wave in outputs.items():
            waves[f"v(x{name}.{side})"] = wave
    difference = np.full_like(time, -level)
    for flip, polarity in plan.flips:
        difference[time >= flip + 25e-12] = polarity * level
    waves["v(slp)"], waves["v(sln)"] = 0.47 + difference / 2, 0.47 - difference / 2
    return time, waves


DELAYS = {("d0", 1): 31e-12, ("d0", -1): 44e-12, ("e90", 1): 29e-12, ("e90", -1): 47e-12,
          ("d180", 1): 33e-12, ("d180", -1): 41e-12, ("e270", 1): 52e-12, ("e270", -1): 38e-12}


def test_decisions_known_delays():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS)
    found = bench_slicer.decisions(time, waves, 0.7, plan)
    assert [(d.slicer, d.polarity) for d in found] == list(bench_slicer.TARGETS)
    for decision in found:
        assert decision.delay == pytest.approx(DELAYS[decision.slicer, decision.polarity], abs=0.3e-12)
        assert decision.latch == pytest.approx(0.6 * DELAYS[decision.slicer, decision.polarity], abs=0.3e-12)
        assert decision.input_before == pytest.approx(0.02 * decision.polarity, abs=1e-6)
    worst = bench_slicer.slowest(found)
    assert (worst.slicer, worst.polarity) == ("e270", 1)
    assert worst.label() == "e270 with q rising at data offset 16"


def test_decisions_time_a_late_decision():
    plan = bench_slicer.schedule(0)
    delays = dict(DELAYS)
    delays["d180", 1] = 71e-12
    found = bench_slicer.decisions(*made_up_run(plan, delays), 0.7, plan)
    assert bench_slicer.slowest(found).delay == pytest.approx(71e-12, abs=0.3e-12)


def test_slowest_of_unequal_delays_in_both_orders():
    decisions = [bench_slicer.Decision(16, "d0", 1, 41e-12, 0.02), bench_slicer.Decision(0, "e90", -1, 47e-12, -0.02),
                 bench_slicer.Decision(30, "d180", 1, 39e-12, 0.02)]
    assert bench_slicer.slowest(decisions).slicer == "e90"
    assert bench_slicer.slowest(decisions[::-1]).slicer == "e90"
    with pytest.raises(ValueError):
        bench_slicer.slowest([])


def test_decisions_fail_when_the_decision_before_took_the_new_sign():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS)
    waves["v(q_d0)"] = np.where(time > 200e-12, 0.7, 0.0)
    with pytest.raises(SpiceError, match="old sign"):
        bench_slicer.decisions(time, waves, 0.7, plan)


def test_decisions_fail_when_q_never_moves():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS)
    waves["v(q_e90)"] = np.full_like(time, 0.7)
    with pytest.raises(SpiceError):
        bench_slicer.decisions(time, waves, 0.7, plan)


def test_decisions_take_the_side_that_falls():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS)
    waves["v(xd0.outn)"], waves["v(xd0.outp)"] = waves["v(xd0.outp)"], waves["v(xd0.outn)"]
    with pytest.raises(SpiceError, match="latch"):
        bench_slicer.decisions(time, waves, 0.7, plan)


def test_decisions_fail_without_the_clock_edge():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS, chain=50e-12)
    with pytest.raises(SpiceError, match="clock edges"):
        bench_slicer.decisions(time, waves, 0.7, plan)


def test_transition_times_known_edges():
    time = np.arange(0, 400e-12, 0.05e-12)
    wave = np.interp(time, [0, 100e-12, 105e-12, 200e-12, 210e-12, 300e-12, 305e-12],
                     [0, 0, 0.7, 0.7, 0, 0, 0.7])
    assert np.allclose(bench_slicer.transition_times(time, wave, 0.7, rising=True), 4e-12, atol=0.06e-12)
    assert np.allclose(bench_slicer.transition_times(time, wave, 0.7, rising=False), 8e-12, atol=0.06e-12)
    assert len(bench_slicer.transition_times(time, wave, 0.7, rising=True)) == 2


# four slicers on stand-in cells

FOUR_STANDINS = ROOT / "tests" / "cases" / "four_slicer_standins.spice"


def standin_header(folder, qmode=0, tfast=27, tslow=38, ctlegain=0.8, tout=15, vos=0.0):
    header = Path(folder) / "tt.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f".include {CARD}\n.temp 25\n.param vdd=0.7 rscale=1 cscale=1\n"
                      f".param qmode={qmode} tfast={tfast}p tslow={tslow}p ctlegain={ctlegain} tout={tout}p "
                      f"vos={vos}\n")
    return header


def test_front_end_gain_of_stand_ins(tmp_path):
    gain, mode = bench_slicer.front_end_gain(standin_header(tmp_path), FOUR_STANDINS, tmp_path)
    assert gain == pytest.approx(0.5 * 0.8, abs=1e-3)
    assert mode == pytest.approx(0.49, abs=1e-4)


@pytest.mark.parametrize("qmode, rise, fall", [(0, 38e-12, 27e-12), (1, 27e-12, 38e-12)])
def test_four_slicers_on_stand_ins_in_both_orders(tmp_path, qmode, rise, fall):
    header = standin_header(tmp_path, qmode)
    found, time, waves = bench_slicer.run_four_slicers(header, FOUR_STANDINS, tmp_path / "run", 16, (0.02, -0.02),
                                                       0.4)
    for decision in found:
        assert decision.delay == pytest.approx(rise if decision.polarity > 0 else fall, abs=1e-12)
        assert decision.latch == pytest.approx(15e-12, abs=1e-12)
        assert decision.input_before == pytest.approx(0.02 * decision.polarity, abs=1e-3)
    assert bench_slicer.slowest(found).polarity == (1 if rise > fall else -1)


def test_four_slicers_fail_when_q_never_moves(tmp_path):
    with pytest.raises(SpiceError):
        bench_slicer.run_four_slicers(standin_header(tmp_path, tslow=2000), FOUR_STANDINS, tmp_path, 16,
                                      (0.02, -0.02), 0.4)


def test_four_slicers_need_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FOUR_STANDINS.read_text().replace("agarin_ctle", "agarin_other"))
    with pytest.raises(SpiceError, match="agarin_ctle"):
        bench_slicer.front_end_gain(standin_header(tmp_path), netlist, tmp_path)


# slicer bench figures

def trapezoids(time, first, rise, fall, vdd=0.7, period=125e-12):
    """A clock whose 10-90 % rise and fall take rise and fall."""
    phase = (time - first + period / 4) % period - period / 4
    up = np.clip((phase + rise / 1.6) / (rise / 0.8), 0, 1)
    down = np.clip((phase - period / 2 + fall / 1.6) / (fall / 0.8), 0, 1)
    return vdd * (up - down)


def test_common_mode_after_the_start():
    time = np.arange(0, 1.05e-9, 0.5e-12)
    mode = 0.47 + 0.006 * np.sin(2 * np.pi * time / 125e-12)
    mode[time < 100e-12] = 0.9
    waves = {"v(slp)": mode + 0.01, "v(sln)": mode - 0.01}
    mean, swing = slicer_bench.common_mode(time, waves)
    assert mean == pytest.approx(0.47, abs=2e-4)
    assert swing == pytest.approx(0.012, abs=2e-5)
    with pytest.raises(ValueError):
        slicer_bench.common_mode(time[:100], {name: wave[:100] for name, wave in waves.items()})


def test_clock_edges_by_kind():
    time = np.arange(0, 1e-9, 0.02e-12)
    waves = {f"v(clk_{name})": trapezoids(time, 150e-12, 6e-12, 5e-12) for name in ("d0", "d180")}
    waves.update({f"v(clk_{name})": trapezoids(time, 120e-12, 4e-12, 4.5e-12) for name in ("e90", "e270")})
    edges = slicer_bench.clock_edges(time, waves, 0.7)
    assert edges["data_clock_rise_ps"] == pytest.approx(6, abs=0.05)
    assert edges["data_clock_fall_ps"] == pytest.approx(5, abs=0.05)
    assert edges["edge_clock_rise_ps"] == pytest.approx(4, abs=0.05)
    assert edges["edge_clock_fall_ps"] == pytest.approx(4.5, abs=0.05)


def test_clock_edges_fail_on_a_flat_clock():
    time = np.arange(0, 1e-9, 0.1e-12)
    waves = {f"v(clk_{name})": trapezoids(time, 150e-12, 6e-12, 5e-12) for name in SLICER_NAMES}
    waves["v(clk_e90)"] = waves["v(clk_e270)"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="edge clocks"):
        slicer_bench.clock_edges(time, waves, 0.7)


SLICER_NAMES = ("d0", "e90", "d180", "e270")


def test_resolve_figures_slowest_of_each_in_both_orders():
    found = [bench_slicer.Decision(offset, name, polarity, (30 + 3 * index + offset / 4) * 1e-12,
                                   polarity * (0.018 + 0.0005 * index))
             for offset in (0, 16) for index, (name, polarity) in enumerate(bench_slicer.TARGETS)]
    for order in (found, found[::-1]):
        figures, worst = slicer_bench.resolve_figures(order)
        assert figures["resolve_d0_rise_ps"] == pytest.approx(34)
        assert figures["resolve_d180_fall_ps"] == pytest.approx(55)
        assert figures["input_before_clock_min_mv"] == pytest.approx(18)
        assert figures["input_before_clock_max_mv"] == pytest.approx(21.5)
        assert (worst.slicer, worst.polarity, worst.offset) == ("d180", -1, 16)


def test_resolve_figures_need_every_slicer_and_polarity():
    found = [bench_slicer.Decision(16, name, polarity, 40e-12, 0.02 * polarity)
             for name, polarity in bench_slicer.TARGETS if (name, polarity) != ("e270", 1)]
    with pytest.raises(ValueError, match="e270"):
        slicer_bench.resolve_figures(found)


def test_smallest_step_known_answer():
    calls = []

    def follows(level):
        calls.append(level)
        return level > 1.37e-3

    step = slicer_bench.smallest_step(follows)
    assert 1.37e-3 < step <= 1.37e-3 + slicer_bench.SMALL_RESOLUTION
    assert calls[0] == slicer_bench.SMALL_SPAN and len(calls) <= 12


def test_smallest_step_fails_when_the_span_is_not_followed():
    with pytest.raises(ValueError, match="does not follow"):
        slicer_bench.smallest_step(lambda level: False)


def test_follows_on_made_up_runs():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS)
    assert bench_slicer.follows(time, waves, 0.7, plan)
    waves["v(q_e90)"] = np.full_like(time, 0.7)
    assert not bench_slicer.follows(time, waves, 0.7, plan)
    time, waves = made_up_run(plan, DELAYS)
    waves["v(q_d180)"] = np.where(time > 200e-12, 0.7, 0.0)
    assert not bench_slicer.follows(time, waves, 0.7, plan)


def test_follows_needs_the_clock():
    plan = bench_slicer.schedule(16)
    time, waves = made_up_run(plan, DELAYS, chain=50e-12)
    with pytest.raises(SpiceError, match="clock edges"):
        bench_slicer.follows(time, waves, 0.7, plan)


@pytest.mark.parametrize("vos", [0.0013, -0.0021])
def test_edge_step_on_stand_ins(tmp_path, vos):
    header = standin_header(tmp_path, vos=vos)
    step = slicer_bench.edge_step(header, FOUR_STANDINS, tmp_path / "step", 0.4, 0.7)
    assert abs(vos) < step <= abs(vos) + slicer_bench.SMALL_RESOLUTION + 0.05e-3


