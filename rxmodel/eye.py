"""Eye measurement of a differential NRZ waveform against its known bit pattern.

The eye is sampled once a bit at a common delay. The delay is searched over a
grid of `phases` steps a unit interval, up to `max_delay`, and the one with the
widest inner opening is kept. Bits are decided against zero, so a signal of the
wrong sign reads as errors, never as an open eye.
"""

import argparse
import os
import sys
import warnings
from dataclasses import dataclass

import numpy as np

from rxmodel import spice
from rxmodel.prbs import prbs7


class EyeError(Exception):
    """A waveform that can't be measured."""


@dataclass
class Eye:
    height: float  # inner opening at the best delay, V
    delay: float  # best sampling delay after each bit's start, s
    errors: int  # bits decided wrongly at that delay
    judged: int  # bits judged
    jitter: float  # peak-to-peak zero-crossing spread, s


def read_waveform(path):
    """Read time and differential voltage from the first two columns of a text file."""
    if not os.path.isfile(path):
        raise EyeError(f"waveform file {path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise EyeError(f"waveform file {path} is not numeric: {error}") from None
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise EyeError(f"waveform file {path} holds no usable waveform ({data.shape[0]} lines)")
    time, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EyeError(f"waveform file {path} holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise EyeError(f"waveform file {path} has time running backwards")
    return time, value


def zero_crossings(time, value):
    """Times at which the waveform crosses zero, by linear interpolation."""
    sign = np.signbit(value)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def crossing_spread(crossings, bit_time):
    """Peak-to-peak spread of crossing phases folded onto one unit interval."""
    if len(crossings) < 2:
        raise EyeError("fewer than two zero crossings in the judged window")
    angle = 2 * np.pi * np.mod(crossings, bit_time) / bit_time
    centre = np.angle(np.mean(np.exp(1j * angle)))
    offset = np.angle(np.exp(1j * (angle - centre)))
    return (offset.max() - offset.min()) * bit_time / (2 * np.pi)


def measure(time, value, bits, bit_time, skip=8, phases=64, max_delay=None):
    """Measure the eye of `value` against `bits`, the first of which starts at time 0."""
    bits = np.asarray(bits)
    if max_delay is None:
        max_delay = 4 * bit_time
    delays = np.arange(0, max_delay + bit_time / (2 * phases), bit_time / phases)
    last = min(len(bits), int(np.floor((time[-1] - max_delay) / bit_time)))
    if last - skip < 16:
        raise EyeError(f"waveform ends at {time[-1]:.4g} s, too short for {skip + 16} bits")
    index = np.arange(skip, last)
    ones = bits[index] == 1
    if ones.all() or not ones.any():
        raise EyeError("the judged bits are all of one value")

    best = None
    for delay in delays:
        sample = np.interp(index * bit_time + delay, time, value)
        height = sample[ones].min() - sample[~ones].max()
        if best is None or height > best[0]:
            best = (height, delay, sample)
    height, delay, sample = best
    errors = int(np.count_nonzero((sample > 0) != ones))

    window = (time >= skip * bit_time + delay) & (time <= last * bit_time + delay)
    crossings = zero_crossings(time[window], value[window])
    jitter = crossing_spread(crossings, bit_time)
    return Eye(height, delay, errors, len(index), jitter)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 eye of a two-column waveform (time, differential V)")
    parser.add_argument("waveform", nargs="?", help="default: $SIGNOFF_DIR/eye.txt")
    parser.add_argument("--bit-time", type=float, default=400e-12)
    parser.add_argument("--bits", type=int, default=254)
    parser.add_argument("--skip", type=int, default=8)
    args = parser.parse_args(argv)

    path = spice.run_file(parser, args.waveform, "eye.txt")
    try:
        time, value = read_waveform(path)
        eye = measure(time, value, prbs7(args.bits), args.bit_time, skip=args.skip)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 2
    print(f"height_mv = {eye.height * 1e3:.3f}")
    print(f"jitter_ps = {eye.jitter * 1e12:.3f}")
    print(f"bit_errors = {eye.errors}")
    print(f"bits_judged = {eye.judged}")
    print(f"sample_delay_ps = {eye.delay * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
