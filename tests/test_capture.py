import math

import numpy as np
import pytest

from agarin import capture, spice

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Error: measure  t_q  when(WHEN) : out of interval
clock_to_q_rise = 1.05307E-11
setup = 8.769600e-12
hold = -4.603900e-12
agarin run complete
"""


def test_read_flop_known_answer():
    assert capture.read_flop(LOG, "run") == pytest.approx((8.7696, -4.6039))


@pytest.mark.parametrize("log", [
    LOG.replace("hold = -4.603900e-12\n", ""),
    LOG.replace("setup = 8.769600e-12", "setup = 8.7e-12\nsetup = 9.1e-12"),
    LOG.replace("agarin run complete\n", ""),
    LOG + "error: bisection in case 2 did not find a boundary\n",
    LOG.replace("t_q", "t_ck"),
])
def test_read_flop_fails_on_a_broken_log(log):
    with pytest.raises(spice.SpiceError):
        capture.read_flop(log, "run")


DECK = """flop deck
.include header.spice
.include agarin_ediv.spice
.include agarin_demux.spice
.tran 1p 750p uic
.control
print setup hold
.endc
.end
"""


def test_flop_deck_points_at_the_run_files(tmp_path):
    deck = capture.flop_deck(DECK, tmp_path / "h.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert lines[1] == f".include {(tmp_path / 'h.spice').resolve()}"
    assert lines[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert "agarin_demux.spice" not in deck and lines.index(f"echo {spice.DONE}") == lines.index(".endc") - 1


def test_flop_deck_without_a_control_block_fails(tmp_path):
    with pytest.raises(capture.CaptureError):
        capture.flop_deck(DECK.replace(".endc\n", ""), tmp_path / "h.spice", tmp_path / "cells.spice")


def test_spans_known_answer():
    changes = np.array([0.0, 250.0, 500.0, 750.0])
    clocks = np.array([60.0, 330.0, 570.0])
    assert capture.spans(changes, clocks) == pytest.approx((60.0, 170.0))


def test_spans_in_either_order():
    # the shortest span wins whichever clock edge carries it
    changes = np.array([0.0, 250.0, 500.0, 750.0])
    assert capture.spans(changes, np.array([60.0, 290.0, 570.0])) == pytest.approx((40.0, 180.0))
    assert capture.spans(changes, np.array([60.0, 330.0, 740.0])) == pytest.approx((60.0, 10.0))


def test_spans_need_clock_edges_between_changes():
    with pytest.raises(capture.CaptureError):
        capture.spans(np.array([0.0, 250.0]), np.array([60.0]))


def test_regeneration_known_answer():
    tau = 4.0
    delays = {(0.001, 1): 50.0, (0.010, 1): 50.0 - tau * math.log(10),
              (0.001, -1): 60.0, (0.010, -1): 60.0 - 2 * tau * math.log(10)}
    found = capture.regeneration(delays)
    assert found[1] == pytest.approx(tau) and found[-1] == pytest.approx(2 * tau)


def test_regeneration_of_a_faster_small_input_fails():
    delays = {(0.001, 1): 40.0, (0.010, 1): 45.0, (0.001, -1): 60.0, (0.010, -1): 50.0}
    with pytest.raises(capture.CaptureError):
        capture.regeneration(delays)


def test_unresolved_input_known_answer():
    # 2 tau more time than the 1 mV delay leaves 1 mV / e^2
    assert capture.unresolved_input(58.0, 50.0, 4.0) == pytest.approx(0.001 * math.exp(-2))
    assert capture.unresolved_input(50.0, 50.0, 4.0) == pytest.approx(0.001)
    with pytest.raises(capture.CaptureError):
        capture.unresolved_input(58.0, 50.0, 0.0)


def test_unresolved_probability_known_answer():
    # 1 mV/ps slope and 2 ps spread: density 1 / (2 sqrt(2 pi)) per mV
    value = capture.unresolved_probability(1e-6, 1e-3, 2.0)
    assert value == pytest.approx(2e-3 / (2 * math.sqrt(2 * math.pi)))
    assert capture.unresolved_probability(1.0, 1e-3, 2.0) == 1.0
    with pytest.raises(capture.CaptureError):
        capture.unresolved_probability(1e-6, 0.0, 2.0)


def test_crossing_statistics_known_answer():
    ui = 62.5e-12
    time = np.arange(0, 40 * ui, 0.05e-12)
    # a sine through zero every UI with slope 0.3 V / 10 ps, shifted by +-1 ps on alternate crossings
    shift = 1e-12 * np.cos(np.pi * time / ui)
    wave = 0.3 / (np.pi / ui) / 10e-12 * np.sin(np.pi * (time - shift) / ui)
    slope, spread = capture.crossing_statistics(time, wave, ui, 2 * ui)
    assert slope == pytest.approx(0.3 / 10e-12, rel=0.02)
    assert spread == pytest.approx(1e-12, rel=0.1)


def test_crossing_statistics_of_a_quiet_input_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(capture.CaptureError):
        capture.crossing_statistics(time, np.full_like(time, 0.1), 62.5e-12, 0.0)
