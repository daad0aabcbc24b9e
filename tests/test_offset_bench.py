import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from agarin import bench_slicer, offset_bench, spice
from agarin.offset_bench import (FIRST_EDGE, IDLE, PERIOD, card_geometry, copy_clocks, device_sigma, devices,
                                 input_points, kickback_shift, offset_deck, read_decisions, sequence,
                                 shifted_copy, shifts_by_seed, statistics, thresholds, worst_offset)
from agarin.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


def comparator(offsets, calls):
    """A noiseless comparator per copy, high above its own offset."""
    def decide(points):
        calls.append(np.array(points))
        return np.asarray(points) > np.asarray(offsets)[:, None]
    return decide


# threshold search

def test_search_finds_known_offsets():
    offsets = np.array([0.0123, -0.0217, 0.0004, -0.0499, 0.0333])
    calls = []
    found, half_width = thresholds(comparator(offsets, calls), len(offsets))
    assert np.all(np.abs(found - offsets) <= half_width)
    assert np.all(half_width < 1.1e-3)
    assert len(calls) == 2 and calls[0].shape == (5, 8)
    assert all(call.shape[0] == 5 and call.shape[1] >= 8 for call in calls[1:])
    assert all(np.all(np.diff(call, axis=1) > 0) for call in calls)


def test_search_keeps_the_sign():
    found, _ = thresholds(comparator([0.010, -0.010], []), 2)
    assert found[0] == pytest.approx(0.010, abs=0.3e-3)
    assert found[1] == pytest.approx(-0.010, abs=0.3e-3)


@pytest.mark.parametrize("offsets", [[0.070], [-0.070]])
def test_search_fails_outside_the_span(offsets):
    with pytest.raises(ValueError, match="not low"):
        thresholds(comparator(offsets, []), 1)


def test_search_fails_on_an_inverted_comparator():
    with pytest.raises(ValueError):
        thresholds(lambda points: np.asarray(points) < 0.001, 1)


def hysteretic(offsets, shift):
    """Each decision's threshold moves up by `shift` after a high decision, as in a slicer with memory."""
    def decide(points):
        decided = np.zeros(np.shape(points), bool)
        for index, row in enumerate(np.asarray(points)):
            previous = False
            for k, point in enumerate(row):
                decided[index, k] = previous = point > offsets[index] + (shift if previous else 0.0)
        return decided
    return decide


def test_search_trusts_only_decisions_after_a_low_one():
    offsets = [0.0071, -0.0133]
    found, half_width = thresholds(hysteretic(offsets, 1e-3), 2)
    assert np.all(np.abs(found - offsets) <= half_width)


def test_search_fails_on_a_low_decision_well_above_the_flip():
    def decide(points):
        points = np.asarray(points)
        return (points > 0.001) ^ ((points > 0.020) & (points < 0.040))
    with pytest.raises(ValueError, match="after the first high"):
        thresholds(decide, 1)


def test_search_fails_on_a_short_answer():
    with pytest.raises(ValueError, match="shape"):
        thresholds(lambda points: np.asarray(points)[:, :-1] > 0, 2)


def test_sequence_starts_at_the_floor():
    levels = sequence([[-0.064, -0.0384, 0.0], [-0.02, -0.01, 0.02]], -0.064)
    assert levels.tolist() == [[-0.064, -0.064, -0.0384, 0.0], [-0.064, -0.02, -0.01, 0.02]]
    with pytest.raises(ValueError):
        sequence([[0.002, 0.001]], -0.064)
    with pytest.raises(ValueError):
        sequence([0.001, 0.002], -0.064)
    with pytest.raises(ValueError):
        sequence([[-0.07, 0.002]], -0.064)


def test_ladder_rungs_below_the_sweep():
    rungs = offset_bench.ladder([[0.0010, 0.0012, 0.0014], [0.0050, 0.0052, 0.0054]], 0.0002, -0.064)
    assert np.allclose(rungs, [[0.0010 - 0.0128, 0.0010 - 0.0016, 0.0008], [0.0050 - 0.0128, 0.0050 - 0.0016, 0.0048]],
                       rtol=0, atol=1e-12)
    steps = np.diff(np.hstack([rungs, [[0.0010], [0.0050]]]), axis=1)
    gaps = np.array([[0.0010], [0.0050]]) - rungs
    assert np.all(steps[:, :-1] <= 7 * gaps[:, 1:] + 1e-12)
    assert offset_bench.ladder([[-0.0635, -0.06]], 0.001, -0.064).shape == (1, 0)


# statistics

@pytest.mark.parametrize("sign", [1, -1])
def test_statistics_magnitude_of_mean_plus_three_sigma(sign):
    mean, sigma, sigma3 = statistics(sign * np.array([1.0, 2.0, 3.0, 4.0]))
    assert mean == pytest.approx(sign * 2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert sigma3 == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("offsets", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0]]])
def test_statistics_rejects_bad_input(offsets):
    with pytest.raises(ValueError):
        statistics(offsets)


# sigma from the card

def test_device_sigma_by_hand():
    # 24 fins of the typical card: W = 24 x 70.5 nm = 1.692 um, sqrt(W L) = 0.18396 um
    assert device_sigma(24, 32e-9, 6.5e-9) == pytest.approx(6.523e-3, rel=1e-3)
    assert device_sigma(64, 30e-9, 6e-9) == pytest.approx(4.129e-3, rel=1e-3)
    assert device_sigma(96, 30e-9, 6e-9) == pytest.approx(device_sigma(24, 30e-9, 6e-9) / 2)


@pytest.mark.parametrize("nfin, hfin, tfin", [(0, 30e-9, 6e-9), (4, 0, 6e-9), (4, 30e-9, -1e-9)])
def test_device_sigma_rejects_bad_geometry(nfin, hfin, tfin):
    with pytest.raises(ValueError):
        device_sigma(nfin, hfin, tfin)


CARD = """* test card
.model nmos_rvt bsimcmg_va type = 1
+eot     = 1.25e-009       tfin    = 6e-009
+hfin    = 3e-008          deltaw  = 0
.model pmos_rvt bsimcmg_va type = -1
+tfin = 7e-009 hfin = 3.2e-008
"""


def write_header(folder, card_text):
    card = folder / "card.pm"
    card.write_text(card_text)
    header = folder / "header.spice"
    header.write_text(f"* corner\n.include {card}\n.temp 125\n.param vdd=0.665\n")
    return header


def test_card_geometry_of_each_model(tmp_path):
    header = write_header(tmp_path, CARD)
    assert card_geometry(header, "nmos_rvt") == (30e-9, 6e-9)
    assert card_geometry(header, "PMOS_RVT") == (32e-9, 7e-9)


@pytest.mark.parametrize("card_text, model", [
    (CARD, "nmos_lvt"),
    (CARD.replace("+hfin    = 3e-008", "+hfinx   = 3e-008"), "nmos_rvt"),
    ("", "nmos_rvt"),
])
def test_card_geometry_fails_when_not_found(tmp_path, card_text, model):
    with pytest.raises(SpiceError):
        card_geometry(write_header(tmp_path, card_text), model)


def test_card_geometry_fails_on_a_missing_card(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'nokit.pm'}\n")
    with pytest.raises(SpiceError):
        card_geometry(header, "nmos_rvt")
    with pytest.raises(SpiceError):
        card_geometry(tmp_path / "none.spice", "nmos_rvt")


# netlist handling

CELL = """.subckt agarin_slicer inp inn clk q qb vdd vss
Ninp xn inp tail vss nmos_rvt nfin=64 l=20n
Ntail tail clk vss vss nmos_lvt nfin=7 l=20n
Cwire_0 inp 0 {0.15f *cscale}
.ends
"""


def test_devices_and_shifted_copy():
    lines = CELL.splitlines()
    assert devices(lines) == [("Ninp", "nmos_rvt", 64), ("Ntail", "nmos_lvt", 7)]
    copy = shifted_copy(lines, "_3", [0.004, -0.002])
    assert copy[0].startswith(".subckt agarin_slicer_3 ")
    assert copy[1].endswith("delvtrand=4.000000e-03")
    assert copy[2].endswith("delvtrand=-2.000000e-03")
    assert copy[3] == lines[3]
    with pytest.raises(ValueError):
        shifted_copy(lines, "_3", [0.004])


def test_devices_fail_on_a_garbled_line():
    with pytest.raises(SpiceError):
        devices(["Ninp xn inp tail vss nmos_rvt l=20n"])
    with pytest.raises(SpiceError):
        devices([".subckt agarin_slicer a b", ".ends"])


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL.replace("agarin_slicer", "agarin_other"))
    with pytest.raises(SpiceError):
        offset_bench.subckt(netlist, "agarin_slicer")


def test_gain_needs_the_front_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    with pytest.raises(SpiceError, match="agarin_ctle"):
        bench_slicer.front_end_gain(tmp_path / "header.spice", netlist, tmp_path)


# copies in one deck

def test_input_points_change_after_the_tested_clock():
    points = input_points([0.1, 0.2, 0.3], first=200e-12)
    change = 200e-12 + bench_slicer.GAP
    assert np.allclose(points, [(0.0, 0.1), (change, 0.1), (change + 1e-12, 0.2),
                                (change + PERIOD, 0.2), (change + PERIOD + 1e-12, 0.3)], rtol=0, atol=1e-15)


def test_copy_clocks_idle_and_firing():
    idle = copy_clocks(IDLE)
    assert idle["d0"].startswith("PULSE(") and all(idle[name] == bench_slicer.IDLE for name in ("e90", "d180", "e270"))
    firing = copy_clocks(16)
    assert all(firing[name].startswith("PULSE(") for name in bench_slicer.SLICERS)
    alone = copy_clocks(IDLE, subject="e90")
    assert [name for name, source in alone.items() if source != bench_slicer.IDLE] == ["e90"]


def test_copy_clocks_follow_the_offset():
    def first_rise(source):
        words = source[len("PULSE("):-1].split()
        return float(words[2][:-1]) * 1e-12 + PERIOD / 2 + 0.5e-12
    for offset in (0, 16, 30):
        clocks = copy_clocks(offset)
        assert first_rise(clocks["d0"]) == pytest.approx(FIRST_EDGE)
        assert first_rise(clocks["d0"]) - first_rise(clocks["e270"]) == pytest.approx(offset * PERIOD / 64)
        assert first_rise(clocks["e90"]) - first_rise(clocks["d0"]) == pytest.approx(PERIOD / 2 - offset * PERIOD / 64)


def test_offset_deck_copies(tmp_path):
    lines = CELL.splitlines()
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=0.665\n")
    levels = np.array([[-0.064, 0.0, 0.01], [0.064, 0.002, 0.004]])
    deck, stop = offset_deck(header, tmp_path / "n.spice", lines, [[0.004, -0.002], [0.0, 0.0]],
                             [IDLE, 16], levels, 0.5)
    assert ".nodeset v(q_d0_0)=0 v(qb_d0_0)=0.665 v(xd0_0.outp)=0 v(xd0_0.outn)=0.665" in deck
    assert ".nodeset v(q_e90_0)=0 v(qb_e90_0)=0.665" in deck.splitlines()
    assert ".nodeset v(q_e90_1)=0.665 v(qb_e90_1)=0 v(xe90_1.outp)=0.665 v(xe90_1.outn)=0" in deck
    assert ".subckt agarin_slicer_0 " in deck and ".subckt agarin_slicer_1 " in deck
    assert "Xd0_0 slp_0 sln_0 clk_d0_0 q_d0_0 qb_d0_0 vdd 0 agarin_slicer_0" in deck
    assert "Xe90_1 slp_1 sln_1 clk_e90_1 q_e90_1 qb_e90_1 vdd 0 agarin_slicer" in deck
    assert "Vck_e90_0 cksrc_e90_0 0 {vdd}" in deck
    assert "-0.128" in deck.split("Vdiff_0")[1].splitlines()[0]
    for line in deck.splitlines():
        if line.startswith("N") and not line.startswith(("Ninp", "Ntail")):
            assert all(f"{word}=" in line for word in ("adej", "asej", "pdej", "psej")), line
    assert stop == pytest.approx(FIRST_EDGE + 2 * PERIOD + offset_bench.READ_DELAY + 5e-12)


def test_offset_deck_rejects_copies_that_clock_apart(tmp_path):
    (tmp_path / "h.spice").write_text(".param vdd=0.665\n")
    levels = np.zeros((2, 3))
    with pytest.raises(ValueError, match="same times"):
        offset_deck(tmp_path / "h.spice", tmp_path / "n.spice", CELL.splitlines(), np.zeros((2, 2)), [0, 16],
                    levels, 0.5, subject="e90")
    with pytest.raises(ValueError):
        offset_deck(tmp_path / "h.spice", tmp_path / "n.spice", CELL.splitlines(), np.zeros((2, 2)), [0],
                    levels, 0.5)


def hysteretic_pipeline(monkeypatch, after_low, after_high):
    """decide() through transistor_decisions with a made-up slicer whose threshold follows its last decision."""
    seen = {}

    def deck(header, netlist, lines, shifts, offsets, levels, gain, subject):
        seen["levels"] = np.asarray(levels)
        return "deck", 1e-9

    def decisions(time, clock, q, vdd, cycles, first, unresolved):
        levels = seen["levels"]
        decided = np.zeros(levels.shape, bool)
        for row, copy in zip(levels, decided):
            state = row[0] > 0
            for k, level in enumerate(row):
                state = copy[k] = level > (after_high if state else after_low)
        return decided

    monkeypatch.setattr(offset_bench, "offset_deck", deck)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: spice.DONE)
    monkeypatch.setattr(offset_bench, "read_wrdata", lambda path, stop, vectors: (np.zeros(2), np.zeros((2, vectors))))
    monkeypatch.setattr(offset_bench, "read_decisions", decisions)


@pytest.mark.parametrize("after_low, after_high", [(0.0011, -0.0007), (-0.0007, 0.0011)])
def test_transistor_decisions_each_direction(monkeypatch, tmp_path, after_low, after_high):
    hysteretic_pipeline(monkeypatch, after_low, after_high)
    found = {}
    for sign in (1, -1):
        decide = offset_bench.transistor_decisions("h", "n", [], np.zeros((1, 2)), [IDLE], 0.5, 0.7, tmp_path,
                                                   sign=sign)
        threshold, half_width = thresholds(decide, 1, rounds=4)
        found[sign] = (sign * threshold[0], half_width[0])
    assert found[1][0] == pytest.approx(after_low, abs=found[1][1])
    assert found[-1][0] == pytest.approx(after_high, abs=found[-1][1])


def test_transistor_decisions_fail_high_at_the_floor(monkeypatch, tmp_path):
    hysteretic_pipeline(monkeypatch, -0.070, -0.070)
    decide = offset_bench.transistor_decisions("h", "n", [], np.zeros((1, 2)), [IDLE], 0.5, 0.7, tmp_path)
    with pytest.raises(SpiceError, match="-64 mV"):
        decide(np.array([[-0.01, 0.0, 0.01]]))


def test_search_follows_a_threshold_that_moves_below_its_bracket():
    rounds = []

    def decide(points):
        rounds.append(points)
        threshold = 0.0066 if len(rounds) < 2 else -0.012
        return np.asarray(points) > threshold

    # the second round's rungs sit 1 and 8 spacings below the first round's bracket (-9.14, 9.14) mV
    found, half_width = thresholds(decide, 1)
    assert found[0] == pytest.approx(-0.012, abs=half_width[0])
    assert half_width[0] == pytest.approx(128e-3 / 7 / 9 * 3.5)


# kickback shift and the worst offset

def test_kickback_shift_pairs_the_seeds():
    idle = np.array([0.004, -0.011, 0.002])
    shift, error = kickback_shift(idle + [0.0005, 0.0007, 0.0006], idle)
    assert shift == pytest.approx(0.0006)
    assert error == pytest.approx(0.0001 / math.sqrt(3))
    shift, _ = kickback_shift(idle, idle + [0.0005, 0.0007, 0.0006])
    assert shift == pytest.approx(-0.0006)


@pytest.mark.parametrize("firing, idle", [([0.001, 0.002], [0.001]), ([0.001], [0.002]), ([[0.001, 0.002]], [[0.0, 0.0]])])
def test_kickback_shift_rejects_unpaired_offsets(firing, idle):
    with pytest.raises(ValueError):
        kickback_shift(firing, idle)


def test_worst_offset_by_mean_plus_three_sigma_in_both_orders():
    wide = [0.001, -0.009, 0.011, -0.002]
    shifted = [0.004, 0.005, 0.006, 0.005]
    narrow = [0.0, -0.001, 0.001, 0.0]
    assert worst_offset({0: shifted, 16: narrow, 30: wide}) == 30
    assert worst_offset({30: wide, 16: narrow, 0: shifted}) == 30
    assert worst_offset({0: [-x for x in wide], 16: narrow}) == 0
    assert worst_offset({16: narrow, 0: [-x for x in wide]}) == 0
    with pytest.raises(ValueError):
        worst_offset({})


def test_kickback_gain_known_slope():
    idle = np.array([0.004, -0.011, 0.002, 0.019])
    assert offset_bench.kickback_gain(1.12 * idle + 0.0003, idle) == pytest.approx(1.12)
    assert offset_bench.kickback_gain(0.5 * idle, idle) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        offset_bench.kickback_gain(idle[:3], idle)
    with pytest.raises(ValueError):
        offset_bench.kickback_gain([0.001, 0.002], [0.003, 0.003])


def test_shifts_by_seed_are_fixed():
    sigma = np.array([0.004, 0.001, 0.002])
    shifts = shifts_by_seed([1, 2], sigma)
    assert np.array_equal(shifts[0], np.random.default_rng(1).standard_normal(3) * sigma)
    assert np.array_equal(shifts_by_seed([2], sigma)[0], shifts[1])
    assert not np.allclose(shifts[0], shifts[1])


# decisions from a waveform

def waveform(decisions, vdd=0.665, delay=12e-12, clock_to_q=35e-12):
    cycles = decisions.shape[1]
    time = np.arange(0, FIRST_EDGE + cycles * PERIOD, 0.5e-12)
    phase = (time - FIRST_EDGE - delay) % PERIOD
    clock = np.where((time > FIRST_EDGE + delay - PERIOD / 2) & (phase < PERIOD / 2), vdd, 0.0)
    q = np.zeros((len(time), len(decisions)))
    for k in range(cycles):
        after = time >= FIRST_EDGE + delay + k * PERIOD + clock_to_q
        q[after] = vdd * decisions[:, k]
    return time, clock, q


def test_read_decisions_known_pattern():
    pattern = np.array([[0, 0, 1, 1, 0], [0, 1, 0, 1, 1]], bool)
    time, clock, q = waveform(pattern)
    assert np.array_equal(read_decisions(time, clock, q, 0.665, 5), pattern)


def test_read_decisions_fails_on_missing_edges():
    time, clock, q = waveform(np.zeros((1, 4), bool))
    with pytest.raises(SpiceError, match="clock edges"):
        read_decisions(time, clock, q, 0.665, 5)


def test_read_decisions_fails_on_a_late_clock():
    time, clock, q = waveform(np.zeros((1, 4), bool), delay=40e-12)
    with pytest.raises(SpiceError):
        read_decisions(time, clock, q, 0.665, 4)


def test_read_decisions_fails_between_rails():
    pattern = np.array([[0, 1, 0, 1]], bool)
    time, clock, q = waveform(pattern)
    with pytest.raises(SpiceError, match="between the rails"):
        read_decisions(time, clock, q * 0.5 + 0.1, 0.665, 4)


def test_read_decisions_takes_one_reading_between_rails_by_its_side():
    pattern = np.array([[0, 0, 1, 1, 0], [0, 1, 0, 1, 1]], bool)
    time, clock, q = waveform(pattern)
    stuck = (time > FIRST_EDGE + 2 * PERIOD + 60e-12) & (time < FIRST_EDGE + 3 * PERIOD)
    q[stuck, 0] = 0.31
    q[stuck, 1] = 0.36
    unresolved = []
    decided = read_decisions(time, clock, q, 0.665, 5, unresolved=unresolved)
    assert decided.tolist() == [[0, 0, 0, 1, 0], [0, 1, 1, 1, 1]]
    assert unresolved == [2]


# transistor run

@pytest.mark.slow
def test_known_threshold_shifts_at_tt(tmp_path):
    for cell in ("agarin_slicer", "agarin_term", "agarin_ctle", "agarin_bias"):
        subprocess.run(["python3", str(ROOT / "scripts" / "netlist.py"), str(ROOT / "xschem" / f"{cell}.sch"),
                        "--out", str(tmp_path)], check=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((tmp_path / f"{cell}.spice").read_text()
                               for cell in ("agarin_slicer", "agarin_term", "agarin_ctle", "agarin_bias")))
    card = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    header = tmp_path / "tt.spice"
    header.write_text(f".include {card}\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    gain, _ = bench_slicer.front_end_gain(header, netlist, tmp_path / "gain")
    lines = offset_bench.subckt(netlist, offset_bench.CELL)
    names = [name.lower() for name, _, _ in devices(lines)]
    shifts = np.zeros((3, len(names)))
    shifts[1, names.index("ninp")] = 0.010
    shifts[2, names.index("ninn")] = 0.010
    decide = offset_bench.transistor_decisions(header, netlist, lines, shifts, [IDLE, 16, 16], gain, 0.7,
                                               tmp_path / "run")
    found, half_width = thresholds(decide, 3)
    assert abs(found[0]) < 2e-3
    assert 8e-3 < abs(found[1] - found[0]) < 12e-3
    assert 8e-3 < abs(found[2] - found[0]) < 12e-3
    assert np.sign(found[1] - found[0]) == -np.sign(found[2] - found[0])
    assert np.all(half_width < 1.1e-3)


def test_paired_seeds_search_finer_than_the_others():
    offsets = np.array([0.0123, -0.0217])
    coarse_calls, fine_calls = [], []
    coarse, coarse_width = offset_bench.search(comparator(offsets, coarse_calls), 2)
    fine, fine_width = offset_bench.search(comparator(offsets, fine_calls), 2, fine=True)
    assert np.all(np.abs(coarse - offsets) <= coarse_width) and np.all(np.abs(fine - offsets) <= fine_width)
    assert len(coarse_calls) == 2 and len(fine_calls) == 3
    assert np.all(coarse_width == pytest.approx(128e-3 / 7 / 9 / 2))
    assert np.all(fine_width == pytest.approx(128e-3 / 5 / 7 / 7 / 2))
