import numpy as np
import pytest

from agarin import bits, prbs

SENT = np.tile(prbs.prbs7(), 2)
ORDER = [("data", 0), ("edge", 0), ("data", 1), ("edge", 1), ("data", 2), ("edge", 2), ("data", 3), ("edge", 3),
         ("data", 4), ("edge", 4), ("data", 5), ("edge", 5), ("data", 6), ("edge", 6), ("data", 7), ("edge", 7)]


def received(latency, length=200, garbage=1):
    stream = np.full(length, garbage, dtype=np.uint8)
    stream[latency:] = SENT[:length - latency]
    return stream


def test_planted_latency_without_errors():
    result = bits.compare(SENT, received(23), max_latency=40)
    assert result == bits.Comparison(200 - 40, 0, 23)


def test_planted_errors_are_counted_exactly():
    stream = received(17)
    flips = [45, 46, 100, 171, 199]
    stream[flips] ^= 1
    stream[30] ^= 1
    result = bits.compare(SENT, stream, max_latency=40)
    assert result.latency == 17
    assert result.errors == len(flips)
    assert result.bits == 160


def test_latency_at_both_ends_of_the_window():
    assert bits.compare(SENT, received(5), max_latency=30, min_latency=5).latency == 5
    assert bits.compare(SENT, received(30), max_latency=30, min_latency=5).latency == 30


def test_inverted_lane_fails():
    result = bits.compare(SENT, 1 - received(12), max_latency=40)
    assert result.errors > result.bits // 4


def test_stream_too_short_for_the_window_raises():
    with pytest.raises(ValueError, match="fewer"):
        bits.compare(SENT, received(3, length=60), max_latency=40)


@pytest.mark.parametrize("stream", [[], [0, 1, 2] * 50, [[0, 1]] * 50])
def test_garbled_stream_raises(stream):
    with pytest.raises(ValueError):
        bits.compare(SENT, stream, max_latency=4)


def pack(data, edges, order):
    words = np.zeros((len(data) // 8, 16), dtype=np.uint8)
    for position, (kind, slot) in enumerate(order):
        words[:, position] = (data if kind == "data" else edges).reshape(-1, 8)[:, slot]
    return words


def edges_of(stream):
    # transitions sample as the later bit, steady edges as their neighbours
    return np.append(stream[1:], stream[-1])


def test_assemble_rows_and_integers():
    data = received(9, length=160)
    edges = edges_of(data)
    rows = pack(data, edges, ORDER)
    got_data, got_edges = bits.assemble(rows, ORDER)
    assert np.array_equal(got_data, data) and np.array_equal(got_edges, edges)

    integers = (rows.astype(np.int64) << np.arange(16)).sum(axis=1)
    got_data, got_edges = bits.assemble(integers, ORDER)
    assert np.array_equal(got_data, data) and np.array_equal(got_edges, edges)


def test_edge_check_counts_steady_edges():
    data = received(9, length=160)
    edges = edges_of(data)
    checked, errors = bits.edge_errors(SENT, edges, latency=9)
    assert errors == 0
    assert 40 < checked < 120

    edges[[20, 21, 22]] ^= 1
    steady = [k for k in (20, 21, 22) if data[k] == data[k + 1]]
    assert bits.edge_errors(SENT, edges, latency=9) == (checked, len(steady))


def test_swapped_bus_order_gives_edge_errors():
    data = received(9, length=160)
    rows = pack(data, edges_of(data), ORDER)
    swapped = list(ORDER)
    swapped[1], swapped[3] = swapped[3], swapped[1]
    got_data, got_edges = bits.assemble(rows, swapped)
    assert np.array_equal(got_data, data)
    assert bits.edge_errors(SENT, got_edges, latency=9)[1] > 0


@pytest.mark.parametrize("order", [ORDER[:-1], ORDER[:-1] + [("data", 0)], ORDER[:-1] + [("edge", 8)],
                                   ORDER[:-1] + [("clock", 7)]])
def test_bad_bus_order_raises(order):
    with pytest.raises(ValueError, match="bus order"):
        bits.assemble(np.zeros((2, 16), dtype=np.uint8), order)


@pytest.mark.parametrize("words", [np.array([1 << 16]), np.array([-1]), np.zeros((2, 15)), np.full((2, 16), 2),
                                   np.array([0.5])])
def test_bad_words_raise(words):
    with pytest.raises(ValueError, match="words"):
        bits.assemble(words, ORDER)
