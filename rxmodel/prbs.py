"""PRBS7 pattern (x^7 + x^6 + 1) as used by the eye benches and the channel model."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 from a Fibonacci register started at `seed`."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits
