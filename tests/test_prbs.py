from collections import Counter

import numpy as np
import pytest

from agarin import prbs


def runs(bits):
    counts = Counter()
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            counts[(int(bits[start]), index - start)] += 1
            start = index
    return counts


def cyclic_runs(bits):
    # rotate so the period starts on a run boundary
    shift = int(np.flatnonzero(bits != bits[-1])[0])
    return runs(np.roll(bits, -shift))


@pytest.mark.parametrize("order", [7, 15])
def test_period_is_maximal(order):
    period = 2**order - 1
    bits = prbs.sequence(order, 3 * period)
    assert np.array_equal(bits[:period], bits[period:2 * period])
    window = (1 << np.arange(order))[::-1]
    states = {int(bits[n:n + order] @ window) for n in range(period)}
    assert len(states) == period
    assert 0 not in states


@pytest.mark.parametrize("order", [7, 15])
def test_balance_and_run_lengths(order):
    period = 2**order - 1
    bits = prbs.sequence(order, period)
    assert int(bits.sum()) == 2 ** (order - 1)

    counts = cyclic_runs(bits)
    assert counts[(1, order)] == 1
    assert counts[(0, order - 1)] == 1
    assert counts[(0, order)] == 0
    assert counts[(1, order - 1)] == 0
    for length in range(1, order - 1):
        expected = 2 ** (order - length - 2)
        assert counts[(0, length)] == expected
        assert counts[(1, length)] == expected


def test_recurrence_of_the_trinomials():
    bits = prbs.prbs7(300, seed=0x35)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))
    bits = prbs.prbs15(300, seed=0x1234)
    assert all(bits[n] == bits[n - 15] ^ bits[n - 14] for n in range(15, 300))


def test_seed_sets_the_first_bits():
    bits = prbs.prbs7(7, seed=0b0000101)
    assert bits.tolist() == [1, 0, 1, 0, 0, 0, 0]


def test_default_seed_is_fixed_and_other_seeds_shift():
    default = prbs.prbs7()
    assert np.array_equal(default, prbs.prbs7(127, seed=0x7F))
    assert default[:7].tolist() == [1] * 7
    other = prbs.prbs7(127, seed=0x11)
    assert not np.array_equal(default, other)
    assert any(np.array_equal(np.roll(default, shift), other) for shift in range(127))


def test_output_is_zero_one():
    bits = prbs.prbs15(1000)
    assert set(np.unique(bits).tolist()) == {0, 1}


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


def test_unknown_order_raises():
    with pytest.raises(ValueError):
        prbs.sequence(9, 10)
