"""PRBS patterns and the NRZ photocurrent that the eye benches and the channel model drive."""

import numpy as np

def prbs(order, count, seed):
    """`count` bits of the pattern x^order + x^(order-1) + 1 from a Fibonacci register started at `seed`."""
    if not 0 < seed < 1 << order:
        raise ValueError(f"PRBS{order} seed must be a non-zero {order}-bit value")
    mask = (1 << order) - 1
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        bits[index] = (state >> (order - 1)) & 1
        state = ((state << 1) | new) & mask
    return bits

def prbs7(count, seed=0x7F):
    return prbs(7, count, seed)

def prbs15(count, seed=0x7FFF):
    return prbs(15, count, seed)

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
