"""PRBS7 generation and the compare of a delivered stream against the bits sent, by position."""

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


def compare(received, sent):
    """Every sent bit against the delivered stream at one alignment for the whole burst.

    The alignment places sent bit 0 at some position of the received stream (before its start or
    anywhere in it) and is the one with the fewest errors, a sent bit that falls outside the
    stream counting as an error; on a tie, the most bits delivered, then the earliest position.
    Returns (errors, bits_delivered, position).
    """
    received = np.asarray(received, dtype=np.int64)
    sent = np.asarray(sent, dtype=np.int64)
    if received.ndim != 1 or sent.ndim != 1 or not len(sent) or not len(received):
        raise ValueError("bit streams must be one-dimensional and non-empty")
    if np.any((received != 0) & (received != 1)) or np.any((sent != 0) & (sent != 1)):
        raise ValueError("bit streams hold only 0 and 1")
    best = None
    for position in range(-len(sent) + 1, len(received)):
        first = max(0, -position)
        last = min(len(sent), len(received) - position)
        delivered = last - first
        wrong = int(np.count_nonzero(received[first + position:last + position]
                                     != sent[first:last]))
        errors = wrong + len(sent) - delivered
        if best is None or (errors, -delivered) < (best[0], -best[1]):
            best = (errors, delivered, position)
    return best
