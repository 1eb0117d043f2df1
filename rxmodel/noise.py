"""Noise drawn from a spectral density, and bit error rates through the Gaussian Q function."""

import numpy as np
from scipy import special


class NoiseError(Exception):
    """A density or a sample set that can't be used."""


def q_function(x):
    """Probability that a unit Gaussian exceeds x."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def q_for_ber(ber):
    """The Q that gives `ber`, the inverse of q_function."""
    if not 0 < ber < 0.5:
        raise NoiseError(f"a bit error rate of {ber} has no positive Q")
    return float(np.sqrt(2) * special.erfcinv(2 * ber))


def draw(frequency, density, count, step, seed):
    """`count` samples every `step` seconds of Gaussian noise whose one-sided density is `density`.

    The density (unit/sqrt(Hz)) is interpolated on a log-frequency scale and taken as zero outside
    the given frequencies. The same seed gives the same samples.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("noise frequencies and densities differ in shape or are too few")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("noise frequencies must rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("the noise density holds negative or non-finite values")

    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    shape = np.zeros_like(bins)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    shape[inside] = np.interp(np.log(bins[inside]), np.log(frequency), density)
    # unit white noise has a one-sided density of 2 step
    return np.fft.irfft(np.fft.rfft(white) * shape / np.sqrt(2 * step), count)


def sample(time, value, bits, bit_time, delay):
    """Value at `delay` after the start of each bit, with its decision sign (+1 for ones)."""
    bits = np.asarray(bits)
    index = np.arange(len(bits))
    at = index * bit_time + delay
    keep = at <= time[-1]
    values = np.interp(at[keep], time, value)
    return values, np.where(bits[: len(values)] == 1, 1.0, -1.0)


def ber(values, signs, sigma):
    """Mean error probability of samples `values` decided against zero under Gaussian noise `sigma`."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise NoiseError("no samples to judge")
    if not sigma > 0:
        raise NoiseError(f"a noise of {sigma} gives no bit error rate")
    return float(np.mean(q_function(np.asarray(signs) * values / sigma)))


def bathtub(time, clean, noisy, bits, bit_time, centre, skip=8, phases=64, span=1.0):
    """Bit error rate against the sampling delay, over `span` bit times about the delay `centre`.

    `clean` is the noiseless waveform and `noisy` the same run with noise; the noise at each delay
    is the spread of their difference there. Returns delays, rates and the noise at each delay.
    """
    bits = np.asarray(bits)
    delays = centre + (np.arange(phases) / phases - 0.5) * span * bit_time
    rates, sigmas = [], []
    for delay in delays:
        shift = delay + skip * bit_time
        values, signs = sample(time, clean, bits[skip:], bit_time, shift)
        spread, _ = sample(time, noisy - clean, bits[skip:], bit_time, shift)
        sigma = float(np.std(spread))
        rates.append(ber(values, signs, sigma))
        sigmas.append(sigma)
    return delays, np.array(rates), np.array(sigmas)


def opening(delays, rates, target):
    """Width of the longest run of delays whose rate is at or below `target`."""
    good = np.asarray(rates) <= target
    if good.size < 2:
        raise NoiseError("a bathtub needs two delays or more")
    longest = run = 0
    for flag in good:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest * (delays[1] - delays[0])
