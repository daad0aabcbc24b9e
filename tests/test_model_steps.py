import numpy as np
import pytest

from agarin import prbs
from model import synthetic
from model.assumptions import Assumptions
from model.stateye import CursorTable
from model.timedomain import LOOKUP_STEPS, LaneModel, step_from_pulse

UI = 62.5
QUIET = Assumptions(tx_rj_ps_rms=0.0, clock_rj_ps_rms=0.0)


def ramp_blocks(ramp_uis=3, height_mv=100.0, first_step=64, units=12, ripple=0.0):
    """Pulse of a linear step that rises over ramp_uis UIs, so each bit reaches ramp_uis + 1 UIs.

    Its rising and falling edges mirror each other, so the refined pulses of a run add up to a flat
    level at every fine point, and the superposition has no refinement ripple to hide an error.
    ripple scales the step by 1 + ripple sin(4 pi t / UI), which the pulse's own span carries but
    whose settled level ripples at twice the bit rate, as with the slicers clocking.
    """
    time = np.arange(units * 32) * UI / 32
    edge = first_step * UI / 32

    def step(t):
        return np.clip(t / (ramp_uis * UI), 0.0, 1.0) * (1 + ripple * np.sin(4 * np.pi * t / UI))

    pulse = 2 * height_mv * (step(time - edge) - step(time - edge - UI)) - 250.0
    return synthetic.rectangle(height_mv, first_step=first_step, units=units, pulse_mv=pulse)


def superposition(blocks, times):
    """sum_n s_n h(t - n UI) over the repeated PRBS7, from the fine cursor table alone."""
    table = CursorTable(blocks, 1.0, LOOKUP_STEPS)
    signs = 2.0 * prbs.prbs7() - 1.0
    reach = len(table.values) * table.step_ps / UI
    levels = np.zeros(len(times))
    for index, time in enumerate(times):
        bits = np.arange(int((time - table.start_ps) // UI - reach) - 1, int(time // UI) + 2)
        points = np.rint((time - bits * UI - table.start_ps) / table.step_ps).astype(int)
        inside = (points >= 0) & (points < len(table.values))
        levels[index] = signs[bits[inside] % 127] @ table.values[points[inside]]
    return levels


def test_step_sums_the_pulse_over_whole_uis():
    assert np.array_equal(step_from_pulse([1, 2, 3, 4, 5, 6, 7], 3), [1, 2, 3, 5, 7, 9, 12])
    assert np.array_equal(step_from_pulse([4.0, -1.0], 5), [4.0, -1.0])


@pytest.mark.parametrize("pulse, per_ui", [([], 4), ([[1.0, 2.0]], 4), ([1.0, 2.0], 0)])
def test_bad_pulse_for_the_step_fails(pulse, per_ui):
    with pytest.raises(ValueError):
        step_from_pulse(pulse, per_ui)


def test_step_of_a_linear_ramp_settles_at_the_swing():
    model = LaneModel(ramp_blocks(), assumptions=QUIET)
    assert model.settled_mv == pytest.approx(100.0, abs=1e-9)


def test_long_run_under_transmitter_jitter_holds_its_level():
    # 5 ps rms of RJ and of SJ (7.07 ps amplitude, 0.226 UIpp) move every edge, but a run has none
    jittery = Assumptions(tx_rj_ps_rms=5.0, clock_rj_ps_rms=0.0)
    sj_uipp = 2 * 5.0 * np.sqrt(2) / UI
    blocks = ramp_blocks()
    model = LaneModel(blocks, pattern="zeros", assumptions=jittery, sj_uipp=sj_uipp, sj_hz=200e6)
    times = 500.0 + np.arange(4000) * 1.37
    levels = model.levels(times)
    assert np.ptp(levels) < 1e-12
    assert levels == pytest.approx(-100.0, abs=1e-9)

    # the same jitter does move the levels of a PRBS7, so the run above is not trivially flat
    moved = LaneModel(blocks, pattern="prbs7", assumptions=jittery, sj_uipp=sj_uipp, sj_hz=200e6).levels(times)
    still = LaneModel(blocks, pattern="prbs7", assumptions=QUIET).levels(times)
    assert np.abs(moved - still).max() > 5.0


@pytest.mark.parametrize("blocks", [ramp_blocks(3), ramp_blocks(1), synthetic.rectangle(100.0),
                                    ramp_blocks(3, ripple=0.05)], ids=["ramp3", "ramp1", "rectangle", "ripple"])
def test_steps_without_jitter_equal_the_pulse_superposition(blocks):
    model = LaneModel(blocks, pattern="prbs7", assumptions=QUIET)
    step_ps = UI / 32 / LOOKUP_STEPS
    points = np.sort(np.random.default_rng(3).integers(round(300 / step_ps), round(20000 / step_ps), 3000))
    times = points * step_ps
    expected = superposition(blocks, times)
    assert np.ptp(expected) > 150
    assert model.levels(times) == pytest.approx(expected, abs=1e-9)


def test_rippled_settled_level_ignores_the_jitter_of_settled_bits():
    # the run's level ripples by 10 mV with the sampling phase, but the RJ of bits long sent must not move it
    blocks = ramp_blocks(3, ripple=0.05)
    times = 500.0 + np.arange(4000) * 1.37
    jittery = LaneModel(blocks, pattern="zeros", assumptions=Assumptions(tx_rj_ps_rms=5.0, clock_rj_ps_rms=0.0))
    still = LaneModel(blocks, pattern="zeros", assumptions=QUIET)
    levels = still.levels(times)
    assert np.ptp(levels) == pytest.approx(10.0, abs=0.5)
    assert jittery.levels(times) == pytest.approx(levels, abs=1e-9)


def test_transition_crossing_moves_by_its_jitter_shift():
    # SJ of 10 ps at 500 MHz shifts bit n by 10 sin(2 pi n / 32) ps, a different shift on every bit
    amplitude = 10.0
    model = LaneModel(synthetic.rectangle(100.0), pattern="prbs7", assumptions=QUIET,
                      sj_uipp=2 * amplitude / UI, sj_hz=500e6)

    # the rectangle's step rises half a pulse step before sample 64
    delay = 63.5 * UI / 32
    signs = 2 * prbs.prbs7().astype(int) - 1
    step_ps = UI / 32 / LOOKUP_STEPS
    window = np.arange(-round(15 / step_ps), round(15 / step_ps) + 1) * step_ps
    checked = 0
    for bit in range(20, 180):
        before, after = signs[(bit - 1) % 127], signs[bit % 127]
        if before == after:
            continue
        shift = amplitude * np.sin(2 * np.pi * bit / 32)
        nominal = bit * UI + delay
        levels = model.levels(nominal + window)

        # the level holds each side of the edge and crosses once, in the direction of the new bit
        assert levels[0] == pytest.approx(100.0 * before, abs=1e-9)
        assert levels[-1] == pytest.approx(100.0 * after, abs=1e-9)
        sides = np.sign(levels) == after
        crossing = int(np.argmax(sides))
        assert sides[crossing:].all() and not sides[:crossing].any()
        low, high = levels[crossing - 1], levels[crossing]
        found = window[crossing - 1] + step_ps * low / (low - high)
        assert found == pytest.approx(shift, abs=2 * step_ps)
        checked += 1
    assert checked > 60


@pytest.mark.parametrize("times", [[], [[1000.0]], [1000.0, np.nan]])
def test_bad_times_fail(times):
    with pytest.raises(ValueError):
        LaneModel(synthetic.rectangle(100.0)).levels(times)
