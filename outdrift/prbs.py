"""PRBS7 generation and the bit compare of a received stream against the bits sent."""

import numpy as np


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, oldest first."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & 0x7F
    return bits


def compare(received, sent, min_bits):
    """Best alignment of `sent` inside `received`; returns (errors, bits_compared, offset).

    Every offset that leaves at least `min_bits` of overlap is tried, and the one with the fewest
    errors wins (the longer overlap on a tie). Too short a stream is an error, never a pass.
    """
    received = np.asarray(received, dtype=np.int64)
    sent = np.asarray(sent, dtype=np.int64)
    if received.ndim != 1 or sent.ndim != 1 or not len(sent):
        raise ValueError("bit streams must be one-dimensional and non-empty")
    if np.any((received != 0) & (received != 1)) or np.any((sent != 0) & (sent != 1)):
        raise ValueError("bit streams hold only 0 and 1")
    best = None
    for offset in range(len(received)):
        overlap = min(len(sent), len(received) - offset)
        if overlap < min_bits:
            break
        errors = int(np.count_nonzero(received[offset:offset + overlap] != sent[:overlap]))
        if best is None or (errors, -overlap) < (best[0], -best[1]):
            best = (errors, overlap, offset)
    if best is None:
        raise ValueError(f"received {len(received)} bits, fewer than the {min_bits} to compare")
    return best
