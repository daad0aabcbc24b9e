from typing import NamedTuple

import numpy as np

WORD_BITS = 16
SLOTS = 8
KINDS = ("data", "edge")


class Comparison(NamedTuple):
    bits: int
    errors: int
    latency: int


def check_stream(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    return bits.astype(np.uint8)


def compare(sent, received, max_latency, min_latency=0, minimum_bits=32):
    """Errors of received[k] against sent[k - latency] at the best latency.

    Every latency in the window is scored on the same received bits. Polarity
    is never searched, so an inverted lane fails.
    """
    sent = check_stream(sent, "sent bits")
    received = check_stream(received, "received bits")
    if not 0 <= min_latency <= max_latency:
        raise ValueError("latency window must satisfy 0 <= min_latency <= max_latency")
    first, stop = max_latency, min(len(received), len(sent) + min_latency)
    if stop - first < minimum_bits:
        raise ValueError(f"{stop - first} bits to compare, fewer than {minimum_bits}")

    best = None
    for latency in range(min_latency, max_latency + 1):
        errors = int(np.count_nonzero(received[first:stop] != sent[first - latency:stop - latency]))
        if best is None or errors < best.errors:
            best = Comparison(stop - first, errors, latency)
    return best


def check_order(order):
    """Bus order: order[i] = (kind, slot) of bus bit q[i], kind 'data' or 'edge', slot 0 to 7."""
    order = [tuple(entry) for entry in order]
    expected = {(kind, slot) for kind in KINDS for slot in range(SLOTS)}
    if len(order) != WORD_BITS or set(order) != expected:
        raise ValueError("bus order must name each data and edge slot 0 to 7 exactly once")
    return order


def word_bits(words):
    words = np.asarray(words)
    if words.ndim == 1:
        if words.dtype.kind not in "iu" or np.any(words < 0) or np.any(words >= 1 << WORD_BITS):
            raise ValueError("words must be 16-bit integers")
        words = (words[:, None] >> np.arange(WORD_BITS)) & 1
    if words.ndim != 2 or words.shape[1] != WORD_BITS or len(words) == 0 or not np.isin(words, (0, 1)).all():
        raise ValueError("words must be 16-bit integers or rows of 16 bits")
    return words.astype(np.uint8)


def assemble(words, order):
    """Serial data and edge streams from the 2 GHz bus words.

    Bit i of a word (or column i of a row) is bus bit q[i]. Each word holds
    eight UIs, and edge slot s lies between data slots s and s + 1.
    """
    words = word_bits(words)
    order = check_order(order)
    streams = {kind: np.zeros((len(words), SLOTS), dtype=np.uint8) for kind in KINDS}
    for position, (kind, slot) in enumerate(order):
        streams[kind][:, slot] = words[:, position]
    return streams["data"].ravel(), streams["edge"].ravel()


def edge_errors(sent, edges, latency):
    """Edge bits that differ from two equal sent bits on either side.

    Edge k lies between received data bits k and k + 1, that is sent bits
    k - latency and k + 1 - latency. Returns (edges checked, errors).
    """
    sent = check_stream(sent, "sent bits")
    edges = check_stream(edges, "edge bits")
    index = np.arange(len(edges)) - latency
    inside = (index >= 0) & (index + 1 < len(sent))
    if not inside.any():
        raise ValueError("no edge bit lies between two sent bits")
    before, after, edge = sent[index[inside]], sent[index[inside] + 1], edges[inside]
    steady = before == after
    return int(steady.sum()), int(np.count_nonzero(edge[steady] != before[steady]))
