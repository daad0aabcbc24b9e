import math
import os
from pathlib import Path

import numpy as np
import pytest

from agarin import spice
from agarin.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rl" / "rl.sp"
STANDINS = ROOT / "tests" / "cases" / "rl_standins.spice"
CARD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"


def run_deck(folder, cscale, rterm, cseries, cells=STANDINS, deck=None):
    """The rl deck on stand-in cells, as signoff would assemble it: header, cells, then the deck."""
    body = (deck or DECK.read_text()).splitlines()[1:]
    text = ["rl deck on stand-in cells", f".include {CARD}", ".temp 25",
            f".param vdd=0.7 rscale=1 cscale={cscale} rterm={rterm} cseries={cseries}",
            f".include {cells}", *body, ""]
    return spice.run("\n".join(text), folder, "rl")


def expected_db(frequency, rterm, cseries, cpad):
    omega = 2 * math.pi * frequency
    side = 1 / (1 / (rterm + 1 / (1j * omega * cseries)) + 1j * omega * cpad)
    gamma = (2 * side - 100) / (2 * side + 100)
    return -20 * math.log10(abs(gamma))


def test_matched_load_has_a_very_high_return_loss(tmp_path):
    log = run_deck(tmp_path, cscale=1e-6, rterm=50, cseries=1)
    assert spice.figure(log, "min_db") > 60


def test_25_ohm_a_side_gives_9_54_db(tmp_path):
    log = run_deck(tmp_path, cscale=1e-6, rterm=25, cseries=1)
    assert spice.figure(log, "min_db") == pytest.approx(20 * math.log10(3), abs=0.01)


def test_worst_at_the_top_of_the_band(tmp_path):
    log = run_deck(tmp_path, cscale=1, rterm=50, cseries=1)
    assert spice.figure(log, "min_db") == pytest.approx(expected_db(8e9, 50, 1, 200e-15), abs=0.02)
    assert spice.figure(log, "min_db") < expected_db(1e9, 50, 1, 200e-15) - 5


def test_worst_at_the_bottom_of_the_band(tmp_path):
    log = run_deck(tmp_path, cscale=1e-6, rterm=50, cseries=10e-12)
    low = expected_db(100e6, 50, 10e-12, 0)
    assert low < expected_db(8e9, 50, 10e-12, 0) - 20
    assert spice.figure(log, "min_db") == pytest.approx(low, abs=0.02)


def test_expected_values_by_hand():
    assert expected_db(1e6, 25, 1, 0) == pytest.approx(9.542, abs=0.001)
    assert np.isclose(expected_db(1e6, 100, 1, 0), 9.542, atol=0.001)


def test_a_band_that_starts_late_prints_no_figure(tmp_path):
    deck = DECK.read_text().replace("ac dec 50 100meg 8g", "ac dec 50 200meg 8g")
    assert "200meg" in deck
    log = run_deck(tmp_path, cscale=1e-6, rterm=50, cseries=1, deck=deck)
    assert "band:" in log
    with pytest.raises(SpiceError):
        spice.figure(log, "min_db")


def test_a_band_that_stops_early_fails(tmp_path):
    deck = DECK.read_text().replace("ac dec 50 100meg 8g", "ac dec 50 100meg 6g")
    assert "6g" in deck
    with pytest.raises(SpiceError):
        spice.figure(run_deck(tmp_path, cscale=1e-6, rterm=50, cseries=1, deck=deck), "min_db")


def test_a_missing_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    text = STANDINS.read_text()
    cells.write_text(text[:text.index(".subckt agarin_ctle")])
    with pytest.raises(SpiceError):
        run_deck(tmp_path / "run", cscale=1e-6, rterm=50, cseries=1, cells=cells)


@pytest.mark.parametrize("log", ["min_db = \n", "min_db = nan\n", "min_db = 9.1\nmin_db = 9.2\n", "rl_min = 9\n"])
def test_garbled_figure_fails(log):
    with pytest.raises(SpiceError):
        spice.figure(log, "min_db")
