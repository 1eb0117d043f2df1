"""Poles, zeros and limiting curves of the channel's blocks, and their fit to ngspice responses.

Every block is a gain times a product of first- and second-order factors in s = j 2 pi f. Corner
frequencies are in hertz. A fit works on the logarithm of the response, so magnitude and phase
weigh alike at every frequency.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal


class FitError(Exception):
    """A response that can't be fitted, or a fit that misses its data."""


def pole(s, f):
    return 1 / (1 + s / (2 * np.pi * f))


def zero(s, f):
    return 1 + s / (2 * np.pi * f)


def highpass(s, f):
    """Coupling capacitor into a resistor: zero at DC, corner at f."""
    return s / (s + 2 * np.pi * f)


def resonance(s, f, q):
    """Pole pair at f with quality factor q."""
    w = 2 * np.pi * f
    return 1 / (1 + s / (w * q) + (s / w) ** 2)


def two_pole_loop(s, f_filter, f_gain, loop_gain):
    """Offset loop whose return ratio is loop_gain with the filter's pole and one pole for its gain
    stages: DC gain 1 / (1 + loop_gain), unity far above, and peaking between the two."""
    a, b = 2 * np.pi * f_filter, 2 * np.pi * f_gain
    return (s + a) * (s + b) / ((s + a) * (s + b) + loop_gain * a * b)


FACTORS = {"pole": (pole, 1), "zero": (zero, 1), "highpass": (highpass, 1), "resonance": (resonance, 2),
           "two_pole_loop": (two_pole_loop, 3)}


@dataclass
class Block:
    """A gain and a list of named factors, each ("pole", f) or ("resonance", f, q) and so on."""

    gain: float
    factors: list = field(default_factory=list)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for kind, *corners in self.factors:
            value *= FACTORS[kind][0](s, *corners)
        return value

    def corners(self, kind):
        return [corners for name, *corners in self.factors if name == kind]

    def bandwidth(self, reference=1e8, top=1e11):
        """Frequency above `reference` where the response falls 3 dB below its value there, Hz."""
        f = np.logspace(np.log10(reference), np.log10(top), 2001)
        magnitude = np.abs(self.response(f))
        below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
        if below.size == 0:
            raise FitError(f"the response does not fall 3 dB below {top:.3g} Hz")
        index = below[0]
        return float(np.interp(-magnitude[0] / np.sqrt(2), -magnitude[index - 1: index + 1], f[index - 1: index + 1]))

    def lowest(self, *kinds):
        """The lowest first corner among the factors of the given kinds, Hz."""
        found = [corners[0] for kind in kinds for corners in self.corners(kind)]
        if not found:
            raise FitError(f"the block has no factor of kind {' or '.join(kinds)}")
        return min(found)

    def zpk(self):
        """Zeros, poles (rad/s) and gain of the block, for discrete filters."""
        zeros, poles, gain = [], [], self.gain
        for kind, *corners in self.factors:
            w = [2 * np.pi * f for f in corners]
            if kind == "pole":
                poles.append(-w[0])
                gain *= w[0]
            elif kind == "zero":
                zeros.append(-w[0])
                gain /= w[0]
            elif kind == "highpass":
                zeros.append(0.0)
                poles.append(-w[0])
            elif kind == "resonance":
                pair = np.roots([1 / w[0] ** 2, 1 / (w[0] * corners[1]), 1])
                poles += list(pair)
                gain *= w[0] ** 2
            elif kind == "two_pole_loop":
                a, b, loop_gain = w[0], w[1], corners[2]
                zeros += [-a, -b]
                poles += list(np.roots([1, a + b, a * b * (1 + loop_gain)]))
        return np.array(zeros), np.array(poles), gain

    def discrete(self, step):
        """Second-order sections of the block sampled every `step` seconds (bilinear transform)."""
        zeros, poles, gain = self.zpk()
        zd, pd, kd = signal.bilinear_zpk(zeros, poles, gain, 1 / step)
        return signal.zpk2sos(zd, pd, kd)


def fit(frequency, measured, kinds, guess, gain=None, band=(1e3, 20e9)):
    """Fit a Block of the factor kinds `kinds` to a measured complex response.

    `guess` lists the starting corners in hertz, in the order of the factors. A fixed `gain`
    keeps the block's gain; otherwise the gain is fitted too. Returns the block and the largest
    error over the band in decibels.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.shape != measured.shape or frequency.ndim != 1:
        raise FitError("frequency and response differ in shape")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2 * len(guess) + 2:
        raise FitError(f"too few points between {band[0]:.3g} and {band[1]:.3g} Hz")
    if np.any(measured[inside] == 0) or not np.all(np.isfinite(measured[inside])):
        raise FitError("the response is zero or not finite inside the band")
    counts = [FACTORS[kind][1] for kind in kinds]
    if sum(counts) != len(guess):
        raise FitError(f"{len(guess)} starting corners for factors that take {sum(counts)}")
    f, h = frequency[inside], measured[inside]

    def build(parameters):
        corners = np.exp(parameters[: len(guess)])
        factors, index = [], 0
        for kind, count in zip(kinds, counts):
            factors.append((kind, *corners[index: index + count]))
            index += count
        block_gain = gain if gain is not None else parameters[-1]
        return Block(block_gain, factors)

    def residual(parameters):
        # Trial corners can run to zero or overflow; such a trial scores as a poor fit.
        with np.errstate(all="ignore"):
            error = np.log(build(parameters).response(f) / h)
        error.imag = np.angle(np.exp(1j * error.imag))
        error = np.concatenate([error.real, error.imag])
        return np.where(np.isfinite(error), error, 1e3)

    start = list(np.log(guess))
    if gain is None:
        middle = np.argmin(np.abs(np.log(f / np.sqrt(f[0] * f[-1]))))
        start.append(float(np.real(h[middle] / Block(1.0, []).response(f[middle]))[()]))
        start[-1] = start[-1] if start[-1] != 0 else 1.0
    result = optimize.least_squares(residual, start, method="lm", max_nfev=20000)
    with np.errstate(all="ignore"):
        block = build(result.x)
        fitted = block.response(f)
    if not np.all(np.isfinite(fitted)):
        raise FitError("the fit ran its corners out of range")
    worst = float(np.max(np.abs(20 * np.log10(np.abs(fitted / h)))))
    return block, worst


@dataclass
class Curve:
    """Static differential transfer of a limiter stage about its operating point."""

    inputs: np.ndarray
    outputs: np.ndarray

    def __call__(self, value):
        return np.interp(value, self.inputs, self.outputs)

    @property
    def small_gain(self):
        """Slope over the middle tenth of the sweep."""
        near = np.abs(self.inputs) <= 0.1 * min(-self.inputs[0], self.inputs[-1])
        if np.count_nonzero(near) < 3:
            raise FitError("too few curve points near the operating point")
        return float(np.polyfit(self.inputs[near], self.outputs[near], 1)[0])

    @property
    def limit(self):
        """The smaller output reached at the two ends of the sweep."""
        return float(min(abs(self.outputs[0]), abs(self.outputs[-1])))


def curve(inputs, outputs, points=101):
    """Static curve from a slow sweep that starts at the operating point.

    Rising and falling halves are averaged in bins. Input and output are taken relative to their
    first samples, the operating point that the offset loop holds in the channel.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 4 * points:
        raise FitError("a limiting curve needs matching sweeps of several hundred points")
    inputs = inputs - inputs[0]
    outputs = outputs - outputs[0]
    if not inputs.min() < 0 < inputs.max():
        raise FitError("the sweep does not cross its operating point")
    edges = np.linspace(inputs.min(), inputs.max(), points + 1)
    centres = 0.5 * (edges[1:] + edges[:-1])
    index = np.clip(np.digitize(inputs, edges) - 1, 0, points - 1)
    counts = np.bincount(index, minlength=points)
    if np.any(counts == 0):
        raise FitError("the sweep leaves gaps in its range")
    return Curve(centres, np.bincount(index, weights=outputs, minlength=points) / counts)
