"""Command bench `adapt_model`: the adaptive boost loop closed on the channel model at signoff's
corner. The channel and the loop's four blocks come from their block benches at the same corner.
Each case starts the loop at code 0 and at code 7 with the detectors' offset at both signs of the
offset row's limit and the comparator's offset at that limit (a dead band, since SWAP turns its sign),
and compares the code it ends at with the code of the model's largest eye."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from rxmodel import adapt, bench, blocks, spice

PHOTODIODES = (0.15e-12, 0.25e-12, 0.40e-12)  # the channel's benches carry 0.25 pF
AMPLITUDES = (20e-6, 40e-6, 200e-6)
STARTS = (0, 7)
OFFSET_LIMIT_DB = 0.12  # offset row: a quarter of the smallest code step near the default code
BENCH_PHOTODIODE = 0.25e-12


class AdaptError(Exception):
    """A block bench of the loop that printed no usable figure."""


def number(figures, name, deck):
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        raise AdaptError(f"{deck} printed no number for {name}") from None
    if not np.isfinite(value):
        raise AdaptError(f"{deck} printed {name} = {value}")
    return value


PREAMP_STAGES = 3


def preamp_block(figures):
    """One equal pole a stage, placed to give the measured -3 dB point, the low corner and the gain."""
    gain = 10 ** (number(figures, "gain_db", "adapt_preamp") / 20)
    pole = number(figures, "bw_ghz", "adapt_preamp") * 1e9 / np.sqrt(2 ** (1 / PREAMP_STAGES) - 1)
    corner = number(figures, "low_corner_mhz", "adapt_preamp") * 1e6
    return blocks.Block(gain, [("highpass", corner)] + [("pole", pole)] * PREAMP_STAGES)


def swing_table(figures):
    words = np.array([32, 64, 128, 256, 512, 1023], dtype=float)
    swing = np.array([number(figures, f"swing_w{int(w)}_mv", "reference_limiter") for w in words]) * 1e-3
    if np.any(swing <= 0) or np.any(np.diff(swing) <= 0):
        raise AdaptError(f"the reference limiter's swing does not rise with its word: {swing}")
    return words, swing


def edge_block(figures):
    """First-order edge with the measured 20-80 % rise time."""
    rise = number(figures, "rise_ps", "reference_limiter") * 1e-12
    return blocks.Block(1.0, [("pole", np.log(4) / (2 * np.pi * rise))])


BAND_FREQUENCIES = {"100m": 0.1e9, "300m": 0.3e9, "1g25": 1.25e9, "2g": 2e9, "3g": 3e9, "5g": 5e9}
# The high band has two high-pass corners (degeneration and coupling) and its poles above 2 GHz,
# which the tones at 3 and 5 GHz pin. The low band is read up to 2 GHz.
BAND_TONES = {"high": ("100m", "300m", "1g25", "2g", "3g", "5g"), "low": ("100m", "300m", "1g25", "2g")}
BAND_FORMS = {
    "high": (["highpass", "highpass", "pole", "pole"], [0.2e9, 0.5e9, 3e9, 5e9]),
    "low": (["pole", "pole"], [0.1e9, 1e9]),
}


def band_filter(outputs, law, band):
    """Unity-gain filter of one detector band from its outputs (V) for equal tones at BAND_FREQUENCIES.

    A law-n detector gives out ~ |H|^n, so |H|^2 ~ out^(2/n) up to a constant that the fit absorbs.
    """
    frequency = np.array([BAND_FREQUENCIES[name] for name in outputs])
    power = np.array([outputs[name] for name in outputs]) ** (2 / law)
    if np.any(~np.isfinite(power)) or np.any(power <= 0):
        raise AdaptError(f"the {band} band's outputs are not positive: {outputs}")
    kinds, guess = BAND_FORMS[band]

    def residual(parameters):
        block = blocks.Block(1.0, list(zip(kinds, np.exp(parameters[:-1]))))
        return np.log(np.abs(block.response(frequency)) ** 2) + parameters[-1] - np.log(power)

    result = optimize.least_squares(residual, list(np.log(guess)) + [0.0],
                                    bounds=([np.log(1e7)] * len(guess) + [-np.inf], [np.log(1e11)] * len(guess) + [np.inf]))
    block = blocks.Block(1.0, list(zip(kinds, np.exp(result.x[:-1]))))
    peak = np.max(np.abs(block.response(np.logspace(7, 10.5, 351))))
    return blocks.Block(1.0 / peak, block.factors)


def detector(figures):
    amplitude = number(figures, "tone_mv", "power_detector") * 1e-3 / 2
    bands = {}
    for band in ("high", "low"):
        law = number(figures, f"{band}_law", "power_detector")
        outputs = {name: number(figures, f"{band}_{name}_mv", "power_detector") * 1e-3 for name in BAND_TONES[band]}
        shape = band_filter(outputs, law, band)
        reference = "1g25" if band == "high" else "100m"
        response = abs(shape.response(np.array([BAND_FREQUENCIES[reference]]))[0])
        gain = outputs[reference] / ((response * amplitude) ** 2 / 2) ** (law / 2)
        bands[band] = (shape, gain, law)
    return adapt.Detector(bands["high"][0], bands["low"][0], bands["high"][1], bands["low"][1],
                          bands["high"][2], bands["low"][2])


def loop_blocks(folder):
    preamp = spice.run(spice.ROOT / "benches" / "adapt_preamp.sp", folder / "adapt_preamp")
    limiter = spice.run(spice.ROOT / "benches" / "reference_limiter.sp", folder / "reference_limiter")
    detector_figures = spice.run(spice.ROOT / "benches" / "power_detector.sp", folder / "power_detector")
    words, swing = swing_table(limiter)
    # sat_mv is peak to peak, and the model's compression takes the amplitude.
    return adapt.Loop(preamp_block(preamp), number(preamp, "sat_mv", "adapt_preamp") * 0.5e-3, edge_block(limiter),
                      words, swing, detector(detector_figures))


def offsets(loop, case, code, sign):
    """Detector offsets at the row's limit, in volts at the 20 uApp levels of `case`."""
    scale = 10 ** (OFFSET_LIMIT_DB / 10) - 1
    return (sign * scale * case.input_high[code], sign * scale * case.input_low[code])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("adapt_model: SIGNOFF_DIR is not set; the bench runs as a signoff command bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        model, errors, _ = bench.simulate_blocks(folder, bench.default_code())
        loop = loop_blocks(folder)
    except (spice.SpiceError, blocks.FitError, bench.ModelError, AdaptError) as error:
        print(f"adapt_model: {error}", file=sys.stderr)
        return 1
    name, error = bench.worst_fit(errors)
    if error > bench.FIT_LIMIT_DB:
        print(f"adapt_model: the {name} fit misses its response by {error:.2f} dB", file=sys.stderr)
        return 1

    # CASES
    distances, ratios, cycles = [], [], []
    for photodiode in PHOTODIODES:
        channel = model.with_photodiode(photodiode - BENCH_PHOTODIODE)
        weakest = adapt.characterize(channel, loop, AMPLITUDES[0], eyes=False)
        for amplitude in AMPLITUDES:
            case = adapt.characterize(channel, loop, amplitude)
            best = adapt.best_code(case)
            for start in STARTS:
                for sign in (1, -1):
                    loop.detector_offset = offsets(loop, weakest, best, sign)
                    loop.comparator_offset = offsets(loop, weakest, best, 1)
                    outcome = adapt.run_loop(loop, case, start)
                    ratio = case.eyes[outcome.code].height / case.eyes[best].height
                    distances.append(abs(outcome.code - best))
                    ratios.append(ratio)
                    cycles.append(outcome.cycles)
                    print(f"# {photodiode * 1e12:.2f} pF, {amplitude * 1e6:.0f} uApp, start {start}, offset "
                          f"{'+' if sign > 0 else '-'}: codes {' '.join(map(str, outcome.codes))}, end {outcome.ending} "
                          f"at W {outcome.word}, {outcome.cycles} TCK; best eye at code {best}, ratio {ratio:.3f}")

    # NO LIGHT
    dark = adapt.characterize(model, loop, 0.0, eyes=False)
    reference = adapt.characterize(model, loop, AMPLITUDES[0], eyes=False)
    moves = 0
    for start in STARTS + (bench.default_code(),):
        for sign in (1, -1):
            loop.detector_offset = offsets(loop, reference, bench.default_code(), sign)
            loop.comparator_offset = offsets(loop, reference, bench.default_code(), 1)
            outcome = adapt.run_loop(loop, dark, start)
            moves = max(moves, sum(1 for a, b in zip(outcome.codes, outcome.codes[1:]) if a != b))
            cycles.append(outcome.cycles)

    print(f"code_distance = {max(distances)}")
    print(f"eye_ratio = {min(ratios):.4f}")
    print(f"dark_moves = {moves}")
    print(f"cycles_max = {max(cycles)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
