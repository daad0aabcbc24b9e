import numpy as np
import pytest

from agarin import bits, lane, prbs
from model import synthetic, timedomain
from model.assumptions import Assumptions
from model.timedomain import LaneModel

UI = 62.5


def run(model, words, codes=None):
    edge, data = codes or model.centred_codes()
    rows = []
    for _ in range(words):
        for word in model.word(edge, data):
            rows.append([(word >> k) & 1 for k in range(16)])
    return np.array(rows, dtype=np.uint8)


def sent_prbs7(first, count):
    return prbs.prbs7()[np.arange(first, first + count) % 127]


def test_bus_words_carry_prbs7_in_the_datasheet_slots():
    # without RJ an edge sample between two equal bits sees the full 100 mV, however sharp the edge
    steady = Assumptions(tx_rj_ps_rms=0.0, clock_rj_ps_rms=0.0)
    model = LaneModel(synthetic.rectangle(100.0), pattern="prbs7", assumptions=steady)
    rows = run(model, 40)
    data, edges = lane.serial(rows)
    sent = sent_prbs7(8, len(data) + 16)
    compared = bits.compare(sent, data, max_latency=16)
    assert compared.errors == 0
    assert compared.bits >= 600

    # an edge between two equal bits must read that bit, so a swapped E90 and E270 fails here
    checked, wrong = bits.edge_errors(sent, edges, compared.latency)
    assert checked > 200
    assert wrong == 0
    assert model.errors == 0
    assert model.bits_checked == 40 * 16


def test_first_data_bit_lands_in_q0():
    blocks = synthetic.rectangle(100.0)
    model = LaneModel(blocks, pattern="prbs7")
    edge, data = model.centred_codes()
    first, second = model.word(edge, data)

    # D0 of period 0 samples the bit whose eye holds that instant
    instant = blocks.data_rise_ps[data] + blocks.sampling_instant_ps
    bit = round((instant - model.centre_ps) / UI)
    expected = sent_prbs7(bit, 16)
    assert [(first >> k) & 1 for k in (0, 8, 1, 9, 2, 10, 3, 11)] == list(expected[:8])
    assert [(second >> k) & 1 for k in (0, 8, 1, 9, 2, 10, 3, 11)] == list(expected[8:])


def test_zeros_pattern_sends_zeros():
    model = LaneModel(synthetic.rectangle(100.0), pattern="zeros")
    rows = run(model, 10)
    assert not rows.any()
    assert model.offset_mv == -30.0
    assert model.errors == 0


def test_closed_eye_makes_errors():
    model = LaneModel(synthetic.rectangle(100.0), amplitude=0.1)
    run(model, 50)
    assert model.error_rate() > 0.3


def test_data_skew_moves_the_recorded_phase():
    blocks = synthetic.rectangle(100.0)
    plain = LaneModel(blocks, seed=3)
    skewed = LaneModel(blocks, seed=3, data_skew_ps=10.0)
    codes = plain.centred_codes()
    run(plain, 20, codes)
    run(skewed, 20, codes)
    assert skewed.histogram().mean_ps() - plain.histogram().mean_ps() == pytest.approx(10.0, abs=0.06)
    assert plain.histogram().mean_ps() == pytest.approx(plain.centre_ps, abs=UI / 64 + 0.05)


@pytest.mark.parametrize("ppm", [100.0, -100.0])
def test_ppm_moves_the_phase_against_the_transmitter(ppm):
    model = LaneModel(synthetic.rectangle(100.0), ppm=ppm)
    codes = model.centred_codes()
    run(model, 1, codes)
    start = model.histogram().mean_ps()
    run(model, 100, codes)
    later = LaneModel(synthetic.rectangle(100.0), ppm=ppm)
    run(later, 101, codes)

    # 101 words of 1000 ps: a slower transmitter (ppm > 0) arrives later, so the sampling phase falls
    histogram = later.histogram()
    assert histogram.peak_to_peak_ps() == pytest.approx(abs(ppm) * 1e-6 * 100e3, abs=0.2)
    assert histogram.mean_ps() - start == pytest.approx(-ppm * 1e-6 * 50e3, abs=0.2)


def test_data_code_wrap_keeps_the_clock_continuous():
    blocks = synthetic.rectangle(100.0)
    model = LaneModel(blocks, assumptions=Assumptions(clock_rj_ps_rms=0.0, tx_rj_ps_rms=0.0))
    edge, data = model.centred_codes()
    codes = [(data + step) % 64 for step in range(70)]
    for code in codes:
        model.word((code - 16) % 64, code)

    # 70 steps of one code move the data clock 70 x 125 / 64 ps, through one wrap of the code
    phases, weights = model.histogram().points()
    assert phases.max() - phases.min() == pytest.approx(UI - 125 / 64, abs=0.2)
    assert model.error_rate() < 0.5


def test_histogram_by_offset():
    model = LaneModel(synthetic.rectangle(100.0))
    edge, data = model.centred_codes()
    for _ in range(5):
        model.word(edge, data)
    for _ in range(3):
        model.word((edge + 1) % 64, data)
    assert model.histogram(16).total == 10
    assert model.histogram(15).total == 6
    assert model.histogram().total == 16

    model.clear()
    model.word(edge, data)
    assert model.histogram().total == 2
    assert model.bits_checked == 16


def test_seed_repeats_and_changes_the_noise():
    blocks = synthetic.rectangle(100.0)
    noisy = Assumptions(slicer_noise_mv_rms=60.0)
    one = run(LaneModel(blocks, seed=1, assumptions=noisy), 20)
    again = run(LaneModel(blocks, seed=1, assumptions=noisy), 20)
    other = run(LaneModel(blocks, seed=2, assumptions=noisy), 20)
    assert np.array_equal(one, again)
    assert not np.array_equal(one, other)


@pytest.mark.parametrize("complement", [False, True])
def test_worse_offset_direction_from_either_side(complement):
    # a one after two zeros keeps 40 mV; the pattern has no zero after two ones, so zeros keep 80 mV
    pattern = np.array([0, 0, 1, 0, 1, 0], dtype=np.uint8)
    if complement:
        pattern = 1 - pattern
    sign = timedomain.worse_offset_sign(pattern, [0, 1, 2], [100.0, 40.0, 20.0])
    assert sign == (-1 if complement else 1)


def test_cost_per_word_runs_its_count():
    model = LaneModel(synthetic.rectangle(100.0), block_words=16)
    cost = timedomain.cost_per_word(model, words=200)
    assert model.words == 200
    assert 0 < cost < 0.01


@pytest.mark.parametrize("codes", [(64, 10), (0, -1), (2.5, 10), ("a", 3)])
def test_bad_codes_fail(codes):
    model = LaneModel(synthetic.rectangle(100.0))
    with pytest.raises((ValueError, TypeError)):
        model.word(*codes)


def test_bad_pattern_or_block_size_fails():
    with pytest.raises(ValueError):
        LaneModel(synthetic.rectangle(100.0), pattern="prbs9")
    with pytest.raises(ValueError):
        LaneModel(synthetic.rectangle(100.0), block_words=0)
    with pytest.raises(RuntimeError):
        LaneModel(synthetic.rectangle(100.0)).error_rate()


def test_error_rate_at_the_eye_edge_matches_the_statistical_eye():
    from model import stateye

    # clock RJ alone moves every sample as the statistical eye assumes
    blocks = synthetic.rectangle(100.0)
    assumptions = Assumptions(tx_rj_ps_rms=0.0, clock_rj_ps_rms=2.5)
    model = LaneModel(blocks, pattern="prbs15", assumptions=assumptions, seed=7)
    eye = stateye.StatEye(blocks, assumptions)
    for _ in range(3000):
        model.word(50, 2)
    histogram = model.histogram()
    assert histogram.mean_ps() == pytest.approx(125 + 2 * 125 / 64, abs=0.05)
    # 4.9 ps inside the crossing, that is about half of Q(1.96), moved a little by offset and band
    expected = eye.mean_ber(histogram)
    assert 0.011 < expected < 0.018
    assert model.error_rate() == pytest.approx(expected, rel=0.15)


def alexander_vote(word):
    """Early-late vote of one bus word, from the data-edge-data triples within it."""
    data = [(word >> k) & 1 for k in (0, 8, 1, 9, 2, 10, 3, 11)]
    edges = [(word >> k) & 1 for k in (4, 13, 5, 14, 6, 15, 7)]
    return sum((1 if edges[s] == data[s] else -1) for s in range(7) if data[s] != data[s + 1])


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_tracking_loop_follows_drift_through_code_wraps(ppm):
    model = LaneModel(synthetic.rectangle(100.0), ppm=ppm, pattern="prbs15")
    edge, data = model.centred_codes()
    moved = 0
    stream = []
    for _ in range(1000):
        first, second = model.word(edge, data)
        stream += [(word >> k) & 1 for word in (first, second) for k in (0, 8, 1, 9, 2, 10, 3, 11)]
        vote = alexander_vote(first) + alexander_vote(second)
        step = (vote > 0) - (vote < 0)
        moved += step
        edge, data = (edge + step) % 64, (data + step) % 64

    # 1000 words at 1000 ppm is 1000 ps of drift, 512 codes or eight wraps, later for a slower transmitter
    assert moved == pytest.approx(ppm / 1000 * 512, abs=6)
    assert model.errors == 0
    assert model.histogram().peak_to_peak_ps() < 8.0

    # the bus stream stays one PRBS15, so no wrap repeats or drops a clock period
    stream = np.array(stream)
    assert np.array_equal(stream[15:], stream[:-15] ^ stream[1:-14])


def test_drift_sweeps_the_eye_and_counts_errors_like_the_statistical_eye():
    from model import stateye

    # 1000 ppm over 6000 words sweeps the UI 96 times and takes the delay to 6 ns, where picking the
    # sent bit with the delay of the sampling time instead of the send time would be 6 ps off
    blocks = synthetic.rectangle(100.0)
    assumptions = Assumptions(tx_rj_ps_rms=0.0, clock_rj_ps_rms=2.5)
    model = LaneModel(blocks, ppm=1000.0, pattern="prbs15", assumptions=assumptions, seed=4)
    for _ in range(6000):
        model.word(50, 2)
    histogram = model.histogram()
    assert histogram.peak_to_peak_ps() == pytest.approx(UI, abs=0.2)
    assert histogram.mean_ps() == pytest.approx(model.centre_ps, abs=1.0)
    expected = stateye.StatEye(blocks, assumptions).mean_ber(histogram)
    assert 0.01 < expected < 0.05
    assert model.error_rate() == pytest.approx(expected, rel=0.1)
