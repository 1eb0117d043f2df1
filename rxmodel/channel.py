"""Channel model of schooner-rx: linear blocks, limiter stages with their static curves, and noise.

The photocurrent i(t) passes through

    v_tia = Z_in(s) H_tia(s) i          photodiode and IN pole, TIA load pole and coupling high-pass
    v_eq  = H_eq(s) v_tia               equalizer zero and poles at the chosen code
    v_k   = P_k(s) F_k(v_(k-1))         limiter stage k: static curve F_k, then its poles P_k,
                                        with the offset loop's closed-loop response in P_1

where P_k has unity gain in the band, because F_k carries the stage's gain and limiting.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

from rxmodel import blocks
from rxmodel.prbs import light_current

BIT_TIME = 400e-12
SAMPLES_PER_BIT = 64

# FACTORS OF EACH BLOCK
# Starting corners in hertz (and quality factors), in the order of the factors.
FORMS = {
    "input": (["pole", "pole", "zero"], [3e9, 1e10, 1e10]),
    "tia": (["highpass", "resonance", "zero", "resonance"], [1e5, 1.5e9, 0.7, 3e9, 5e9, 0.7]),
    "equalizer": (["zero", "resonance", "resonance", "zero"], [3e8, 2e9, 0.8, 1e10, 0.5, 5e9]),
    "stage1": (["two_pole_loop", "pole", "resonance", "zero"], [1e4, 2e6, 30, 3e9, 2e10, 0.5, 1e10]),
    "stage": (["pole", "resonance", "zero"], [3e9, 2e10, 0.5, 1e10]),
}
BANDS = {"input": (1e6, 2e10), "tia": (1e3, 2e10), "equalizer": (1e5, 2e10), "stage1": (1e3, 2e10), "stage": (1e7, 2e10)}
CHECK_BAND = (1e6, 5e9)


@dataclass
class Stage:
    curve: blocks.Curve
    poles: blocks.Block  # unity gain in the band

    @property
    def gain(self):
        return self.curve.small_gain


@dataclass
class Channel:
    input: blocks.Block  # photocurrent to IN, ohm
    tia: blocks.Block  # IN to the coupled TIA output
    equalizers: dict  # code to equalizer Block
    stages: list  # three Stage
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))  # input-referred, A/sqrt(Hz)

    def linear_response(self, frequency, code):
        """Small-signal transimpedance from the photocurrent to the limiter output, ohm."""
        value = self.input.response(frequency) * self.tia.response(frequency)
        value = value * self.equalizers[code].response(frequency)
        for stage in self.stages:
            value = value * stage.gain * stage.poles.response(frequency)
        return value

    def run(self, current, step, code, linear=False, rest=None):
        """Differential output (V) for photocurrent samples (A) taken every `step` seconds.

        The channel starts settled at the photocurrent `rest`, by default the first sample. With
        `linear` each stage's curve is replaced by its small-signal gain.
        """
        return self.trace(current, step, code, linear, rest)["stage3_out"]

    def trace(self, current, step, code, linear=False, rest=None):
        """As run, with the equalizer output and each stage output."""
        current = np.asarray(current, dtype=float)
        rest = current[0] if rest is None else rest
        value = signal.sosfilt(self.input.discrete(step), current - rest)
        value = signal.sosfilt(self.tia.discrete(step), value)
        taps = {"eq_out": signal.sosfilt(self.equalizers[code].discrete(step), value)}
        value = taps["eq_out"]
        for index, stage in enumerate(self.stages, 1):
            value = stage.gain * value if linear else stage.curve(value)
            value = signal.sosfilt(stage.poles.discrete(step), value)
            taps[f"stage{index}_out"] = value
        return taps

    def with_photodiode(self, added):
        """The channel with `added` farads more on IN: the input pole moves as gm over the node's capacitance."""
        first = min(range(len(self.input.factors)), key=lambda index: (self.input.factors[index][0] != "pole",
                                                                           self.input.factors[index][1]))
        kind, corner = self.input.factors[first][:2]
        if kind != "pole":
            raise blocks.FitError("the input block has no pole")
        node = 1 / (2 * np.pi * abs(self.input.gain) * corner)
        if node + added <= 0:
            raise ValueError(f"{added:g} F leaves no capacitance on IN")
        factors = list(self.input.factors)
        factors[first] = ("pole", corner * node / (node + added))
        return Channel(blocks.Block(self.input.gain, factors), self.tia, self.equalizers, self.stages,
                       self.noise_frequency, self.noise_density)

    def input_noise_rms(self, band=(1e6, 1.9e9)):
        inside = (self.noise_frequency >= band[0]) & (self.noise_frequency <= band[1])
        return float(np.sqrt(np.trapezoid(self.noise_density[inside] ** 2, self.noise_frequency[inside])))


def fit_block(name, frequency, response):
    kinds, guess = FORMS[name]
    best = None
    for scale in (1.0, 0.5, 2.0):
        try:
            block, _ = blocks.fit(frequency, response, kinds, [g * scale for g in guess], band=BANDS[name])
        except (ValueError, np.linalg.LinAlgError, blocks.FitError):
            continue
        error = band_error(block, frequency, response)
        if best is None or error < best[1]:
            best = (block, error)
    if best is None:
        raise blocks.FitError(f"the {name} response could not be fitted")
    return best


def band_error(block, frequency, response, band=CHECK_BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.max(np.abs(20 * np.log10(np.abs(block.response(frequency[inside]) / response[inside])))))


def unity(block):
    """The block's factors alone, so that its gain is 1 in the band."""
    return blocks.Block(1.0, [factor for factor in block.factors])


def build(responses, curves, noise=None, reference=None):
    """Fit a Channel to block responses and stage curves.

    `responses` maps each code to (frequency, dict of in_out, tia_out, eq_out, stage1_out,
    stage2_out, stage3_out); `curves` holds eq_out and stageK_out of a slow sweep. The input,
    TIA and stages are fitted at the `reference` code (by default the lowest). The equalizer at
    each code is fitted from the reference code's TIA output, so it carries the change in its own
    loading of the TIA. Returns the channel and each fit's worst error in decibels over CHECK_BAND.
    """
    if not responses:
        raise blocks.FitError("no block responses")
    reference = min(responses) if reference is None else reference
    if reference not in responses:
        raise blocks.FitError(f"no block responses at the reference code {reference}")
    errors = {}
    frequency, nodes = responses[reference]
    input_block, errors["input"] = fit_block("input", frequency, nodes["in_out"])
    tia_block, errors["tia"] = fit_block("tia", frequency, nodes["tia_out"] / nodes["in_out"])
    front = nodes["tia_out"]

    equalizers = {}
    for code, (frequency_code, nodes_code) in sorted(responses.items()):
        if not np.array_equal(frequency_code, frequency):
            raise blocks.FitError(f"code {code} was swept at other frequencies")
        equalizers[code], errors[f"equalizer{code}"] = fit_block("equalizer", frequency, nodes_code["eq_out"] / front)

    stages = []
    chain = ["eq_out", "stage1_out", "stage2_out", "stage3_out"]
    for index in range(3):
        ratio = nodes[chain[index + 1]] / nodes[chain[index]]
        block, errors[f"stage{index + 1}"] = fit_block("stage1" if index == 0 else "stage", frequency, ratio)
        shape = blocks.curve(curves[chain[index]], curves[chain[index + 1]])
        stages.append(Stage(shape, unity(block)))

    channel = Channel(input_block, tia_block, equalizers, stages)
    if noise is not None:
        channel.noise_frequency, channel.noise_density = noise
    return channel, errors


def light(bits, low=0.0, high=40e-6, edge=80e-12, samples_per_bit=SAMPLES_PER_BIT):
    """Sample times and photocurrent of an NRZ pattern, as the eye bench drives it."""
    step = BIT_TIME / samples_per_bit
    time = np.arange(len(bits) * samples_per_bit) * step
    return time, light_current(bits, time, BIT_TIME, edge, low, high), step
