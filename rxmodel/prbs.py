"""PRBS patterns and the NRZ photocurrent that the eye benches and the channel model drive."""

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


def prbs15(count, seed=0x7FFF):
    """Return `count` bits of PRBS15 (x^15 + x^14 + 1) from a Fibonacci register started at `seed`."""
    if not 0 < seed < 1 << 15:
        raise ValueError("PRBS15 seed must be a non-zero 15-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        bits[index] = (state >> 14) & 1
        state = ((state << 1) | new) & 0x7FFF
    return bits


def light_points(bits, bit_time, edge, low, high):
    """Corners of the piecewise-linear photocurrent: from the mean at time 0, linear edges at each bit change."""
    level = [high if bit else low for bit in bits]
    points = [(0.0, (low + high) / 2), (edge / 2, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            points.append((index * bit_time, level[index - 1]))
            points.append((index * bit_time + edge, level[index]))
    points.append((len(bits) * bit_time, level[-1]))
    return points


def light_current(bits, time, bit_time, edge, low, high):
    """Photocurrent of `bits` at the sample `time`s."""
    corner_time, corner_current = zip(*light_points(bits, bit_time, edge, low, high))
    return np.interp(time, corner_time, corner_current)
