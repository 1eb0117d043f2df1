"""Noise drawn from a spectral density, band noise of a .noise run, and bit error rates through the Gaussian Q function."""

import argparse
import sys

import numpy as np
from scipy import special

from rxmodel import spice

BAND = (1e6, 1.9e9)  # input noise band of the specification, Hz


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


def checked(frequency, density, positive=False):
    """Frequencies and densities as arrays, refused where they can't describe a spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("noise frequencies and densities differ in shape or are too few")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("noise frequencies must rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or (positive and np.any(density == 0)):
        raise NoiseError("the noise density holds negative, zero or non-finite values")
    return frequency, density


def draw(frequency, density, count, step, seed):
    """`count` samples every `step` seconds of Gaussian noise whose one-sided density is `density`.

    The density (unit/sqrt(Hz)) is interpolated on a log-frequency scale and taken as zero outside
    the given frequencies. The same seed gives the same samples.
    """
    frequency, density = checked(frequency, density)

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


def band_rms(frequency, density, low, high):
    """Root of the integral of density^2 from `low` to `high`.

    Between points the power density is taken as a power law (a straight line in log-log), which is
    exact for flat, 1/f and other power-law stretches and within 0.1 % for one pole's roll-off at 50
    points a decade. The band's edges are interpolated the same way, so the points need not fall on
    them, but they must cover the band.
    """
    frequency, density = checked(frequency, density, positive=True)
    if not 0 < low < high:
        raise NoiseError(f"a band from {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"points from {frequency[0]:g} to {frequency[-1]:g} Hz do not cover "
                         f"{low:g} to {high:g} Hz")

    log_f = np.log(frequency)
    log_p = 2 * np.log(density)
    edges = np.log([low, high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    log_f_band = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    log_p_band = np.interp(log_f_band, log_f, log_p)

    f1, f2 = np.exp(log_f_band[:-1]), np.exp(log_f_band[1:])
    p1 = np.exp(log_p_band[:-1])
    slope = np.diff(log_p_band) / np.diff(log_f_band)
    ratio = f2 / f1
    # integral of p1 (f/f1)^slope from f1 to f2
    near_one = np.abs(slope + 1) < 1e-9
    rise = np.where(near_one, 1.0, slope + 1)
    power = np.where(near_one, p1 * f1 * np.log(ratio), p1 * f1 * (ratio ** rise - 1) / rise)
    return float(np.sqrt(power.sum()))


def main(argv=None):
    """Print the input- and output-referred noise of a .noise table over the specified band."""
    parser = argparse.ArgumentParser(description="band noise of a wrdata table of .noise densities")
    parser.add_argument("table", nargs="?", help="default: $SIGNOFF_DIR/noise.txt")
    args = parser.parse_args(argv)

    path = spice.run_file(parser, args.table, "noise.txt")
    try:
        frequency, columns = spice.read_table(path, ["inoise_spectrum", "onoise_spectrum"])
        input_rms = band_rms(frequency, np.real(columns["inoise_spectrum"]), *BAND)
        output_rms = band_rms(frequency, np.real(columns["onoise_spectrum"]), *BAND)
    except (spice.SpiceError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    print(f"in_rms_ua = {input_rms * 1e6:.5g}")
    print(f"out_rms_mv = {output_rms * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
