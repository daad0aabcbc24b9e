import numpy as np

TAPS = {7: (7, 6), 15: (15, 14)}
DEFAULT_SEED = {7: 0x7F, 15: 0x7FFF}


def sequence(order, count, seed=None):
    """Bits of the PRBS of the given order, b[n] = b[n - 7] ^ b[n - 6] for PRBS7.

    The seed holds the first `order` bits, bit i of the seed being b[i].
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    if seed is None:
        seed = DEFAULT_SEED[order]
    if not 0 < seed < 1 << order:
        raise ValueError(f"PRBS{order} seed {seed} must be non-zero and below 2^{order}")
    if count < 0:
        raise ValueError("negative bit count")

    first, second = TAPS[order]
    bits = np.zeros(count + order, dtype=np.uint8)
    bits[:order] = [(seed >> i) & 1 for i in range(order)]
    for n in range(order, count + order):
        bits[n] = bits[n - first] ^ bits[n - second]
    return bits[:count]


def prbs7(count=127, seed=None):
    return sequence(7, count, seed)


def prbs15(count=32767, seed=None):
    return sequence(15, count, seed)
