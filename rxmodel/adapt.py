"""Adaptive boost loop of schooner-rx on the channel model: spectrum balancing between the limiter
input and a fully limited copy of the limiter output.

    p(t) = sat tanh(A(s) v_eq / sat)        preamp off the limiter input: gain, poles, compression
    r(t) = E(s) S(W) sign(v_out)            reference limiter: swing S(W) per tail word W, edge E(s)
    y    = k (mean(|B(s) x|^2))^(n/2)       each detector band: filter B(s), transfer k, law n

The comparator sees y_in - y_ref plus the detectors' offset, and its own offset, which changes sign
with SWAP and so turns into a dead band. The loop's steps are those of rtl/rx_ctrl.sv.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

from rxmodel import blocks, channel, eye
from rxmodel.prbs import prbs7

# LOGIC, as in rtl/rx_ctrl.sv
SETTLE_CYCLES = 4
COMPARISONS = 8
SWING_RESET = 181
SWING_MIN = 32
SWING_MAX = 1023
MAX_DECISIONS = 39
START_CYCLES = 3  # synchronizer and start
DECISION_CYCLES = SETTLE_CYCLES + COMPARISONS + 1

COARSE, MEDIUM, FINE = 0, 1, 2
MORE, LESS, HOLD = "more", "less", "hold"

PERIOD_BITS = 127


@dataclass
class Detector:
    high: blocks.Block  # band filters, unity in their pass band
    low: blocks.Block
    high_gain: float  # output volts for 1 V^2 of band power
    low_gain: float
    high_law: float = 2.0
    low_law: float = 2.0

    def outputs(self, value, step):
        """Settled high- and low-band outputs for one period of a periodic waveform, V."""
        result = []
        for band, gain, law in ((self.high, self.high_gain, self.high_law), (self.low, self.low_gain, self.low_law)):
            filtered = signal.sosfilt(band.discrete(step), np.tile(value, 3))[2 * len(value):]
            result.append(gain * np.mean(filtered ** 2) ** (law / 2))
        return tuple(result)


@dataclass
class Loop:
    preamp: blocks.Block  # limiter input to preamp output
    saturation: float  # preamp output where it compresses, differential V
    edge: blocks.Block  # reference limiter's edge, unity gain
    swing_words: np.ndarray  # tail words W of the swing table
    swing_volts: np.ndarray  # differential output amplitude at each word, V
    detector: Detector
    detector_offset: tuple = (0.0, 0.0)  # input less reference, high and low band, V
    comparator_offset: tuple = (0.0, 0.0)  # high and low band, V
    rng_seed: int = 1
    comparator_noise: float = 0.0  # rms at the comparator's input, V

    def swing(self, word):
        """Reference limiter's differential amplitude at tail word `word`, V."""
        return float(np.exp(np.interp(np.log(word), np.log(self.swing_words), np.log(self.swing_volts))))


@dataclass
class Case:
    """Band outputs of the input detector at every code and of the reference at unit swing."""

    input_high: dict
    input_low: dict
    reference_high: dict
    reference_low: dict
    eyes: dict = field(default_factory=dict)  # code to Eye


def periodic_nodes(model, code, amplitude, mean=None, bits=None):
    """Limiter input and output over the last of three PRBS7 periods, and the sample step."""
    bits = prbs7(3 * PERIOD_BITS) if bits is None else bits
    mean = amplitude / 2 if mean is None else mean
    time, current, step = channel.light(bits, low=mean - amplitude / 2, high=mean + amplitude / 2)
    taps = model.trace(current, step, code)
    keep = slice(len(current) - PERIOD_BITS * channel.SAMPLES_PER_BIT, len(current))
    return taps["eq_out"][keep], taps["stage3_out"][keep], step


def reference_wave(loop, output, step):
    """Unit-swing limited copy of the limiter output, through the reference limiter's edge."""
    limited = np.where(output >= 0, 1.0, -1.0)
    return signal.sosfilt(loop.edge.discrete(step), np.tile(limited, 3))[2 * len(limited):]


def preamp_wave(loop, eq_out, step):
    amplified = signal.sosfilt(loop.preamp.discrete(step), np.tile(eq_out, 3))[2 * len(eq_out):]
    return loop.saturation * np.tanh(amplified / loop.saturation)


def characterize(model, loop, amplitude, codes=range(8), eyes=True):
    """Band outputs of both detectors and the model's eye at every code for one light amplitude."""
    case = Case({}, {}, {}, {})
    for code in codes:
        if amplitude > 0:
            eq_out, output, step = periodic_nodes(model, code, amplitude)
            high, low = loop.detector.outputs(preamp_wave(loop, eq_out, step), step)
            ref_high, ref_low = loop.detector.outputs(reference_wave(loop, output, step), step)
        else:
            high = low = ref_high = ref_low = 0.0
        case.input_high[code], case.input_low[code] = high, low
        case.reference_high[code], case.reference_low[code] = ref_high, ref_low
        if eyes and amplitude > 0:
            bits = prbs7(2 * PERIOD_BITS)
            time, current, step = channel.light(bits, low=0.0, high=amplitude)
            case.eyes[code] = eye.measure(time, model.run(current, step, code), bits, channel.BIT_TIME)
    return case


def reference_output(loop, case, code, word, band):
    """Reference detector's band output at `word`: a limited copy scales with the swing squared."""
    unit = case.reference_high[code] if band == "high" else case.reference_low[code]
    law = loop.detector.high_law if band == "high" else loop.detector.low_law
    return unit * loop.swing(word) ** law


def decide(loop, case, code, word, band, rng):
    """Eight comparisons with SWAP toggling; returns MORE, LESS or HOLD."""
    index = 0 if band == "high" else 1
    given = case.input_high[code] if band == "high" else case.input_low[code]
    difference = given - reference_output(loop, case, code, word, band) + loop.detector_offset[index]
    exceeds = 0
    for comparison in range(COMPARISONS):
        swapped = comparison % 2 == 1
        own = loop.comparator_offset[index] * (-1 if swapped else 1)
        noise = loop.comparator_noise * rng.standard_normal() if loop.comparator_noise > 0 else 0.0
        exceeds += int(difference + own + noise > 0)
    if exceeds >= COMPARISONS - 1:
        return MORE
    if exceeds <= 1:
        return LESS
    return HOLD


def swing_step(word, gear):
    if gear == COARSE:
        return max(1, word >> 2)
    if gear == MEDIUM:
        return max(1, word >> 4)
    return max(1, (word >> 6) + (word >> 7))


@dataclass
class Outcome:
    code: int
    word: int
    cycles: int
    decisions: int
    ending: str  # hold, rail, turn (a step back), count, or range when the light is outside the swing range
    codes: list  # code after every decision


def run_loop(loop, case, start_code):
    """The loop from ADAPT_EN's rise to ADAPT_DONE, as rtl/rx_ctrl.sv steps it."""
    rng = np.random.default_rng(loop.rng_seed)
    code, word, gear = start_code, SWING_RESET, COARSE
    history = []
    cycles = START_CYCLES

    # LIGHT CHECK
    # With no light both detectors read their own offsets, whatever the swing, so one comparison
    # cannot tell. The input must lose to the largest copy and beat the smallest.
    for word_checked, wanted in ((SWING_MAX, LESS), (SWING_MIN, MORE)):
        cycles += DECISION_CYCLES
        history.append(code)
        if decide(loop, case, code, word_checked, "low", rng) != wanted:
            return Outcome(code, word, cycles, len(history), "range", history)

    balanced, starved, direction, band, code_move = False, False, 0, "low", 0
    for decision in range(3, MAX_DECISIONS + 1):
        cycles += DECISION_CYCLES
        result = decide(loop, case, code, word, band, rng)
        if band == "low":
            # Short of the smallest copy: dark, or the test tone alone, so the code must stay.
            if result == LESS and word == SWING_MIN:
                starved = True
            step = {MORE: 1, LESS: -1}.get(result, 0)
            if result == HOLD:
                balanced = True
            elif step:
                if direction and step != direction:
                    if gear == FINE:
                        balanced = True
                    gear = min(gear + 1, FINE)
                direction = step
                word = int(np.clip(word + step * swing_step(word, gear), SWING_MIN, SWING_MAX))
            if starved:
                balanced = False
            if balanced:
                gear = FINE
                band = "high"
        else:
            if result == HOLD:
                history.append(code)
                return Outcome(code, word, cycles, decision, "hold", history)
            move = 1 if result == LESS else -1
            if not 0 <= code + move <= 7:
                history.append(code)
                return Outcome(code, word, cycles, decision, "rail", history)
            turning = code_move not in (0, move)
            code, code_move = code + move, move
            if turning:
                history.append(code)
                return Outcome(code, word, cycles, decision, "turn", history)
            # The code's step moves the low band too, so the swing balances again first.
            balanced, direction, band = False, 0, "low"
        history.append(code)
    return Outcome(code, word, cycles, MAX_DECISIONS, "count", history)


def best_code(case):
    """Code with the largest eye, the lower code on a tie."""
    return max(sorted(case.eyes), key=lambda code: case.eyes[code].height)
