"""Command bench `model`: block benches at signoff's corner, the fitted channel, and its PRBS7 eye
against the transistors' eye from the same corner, bits and code."""

import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

from rxmodel import blocks, channel, eye, spice
from rxmodel.prbs import prbs7

CODES = range(8)
NODES = ["in_out", "tia_out", "eq_out", "stage1_out", "stage2_out", "stage3_out"]
CURVE_NODES = ["eq_out", "stage1_out", "stage2_out", "stage3_out"]
EYE_BITS = 254
FIT_LIMIT_DB = 1.0


class ModelError(Exception):
    """The model could not be built or compared."""


def default_code():
    text = (spice.ROOT / "benches" / "lib" / "code.sp").read_text()
    match = re.search(r"^\.param\s+default_code\s*=\s*(\d+)", text, re.MULTILINE)
    if not match:
        raise ModelError("benches/lib/code.sp sets no default_code")
    return int(match.group(1))


def pins(deck, figures, expected):
    """Check what a block bench printed of the channel's pins against what it was meant to apply."""
    for name, (value, tolerance) in expected.items():
        printed = figures.get(name)
        try:
            number = float(printed)
        except (TypeError, ValueError):
            raise ModelError(f"{deck} printed {name} = {printed}, not a number") from None
        if abs(number - value) > tolerance:
            raise ModelError(f"{deck} applied {name} = {number:g} where {value:g} was meant")


def simulate_blocks(folder, reference):
    """Run the block benches and fit the channel about the `reference` code.

    Returns the channel, each block's fit error and the responses that it was fitted to.
    """
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD is not set to a number") from None
    rest = {"supply_v": (supply, 1e-3), "light_ua": (20.0, 0.01)}

    figures = spice.run("blocks_ac", folder / "blocks_ac")
    responses = {}
    for code in CODES:
        pins("blocks_ac", figures, {f"code{code}_applied": (code, 0), f"supply{code}_v": rest["supply_v"],
                                    f"light{code}_ua": rest["light_ua"]})
        responses[code] = spice.read_table(folder / "blocks_ac" / f"ac_code{code}.txt", NODES)

    figures = spice.run("curves", folder / "curves")
    pins("curves", figures, {"code_applied": (reference, 0), "supply_v": rest["supply_v"],
                             "light_min_ua": (-60.0, 0.01), "light_max_ua": (100.0, 0.01)})
    _, sweep = spice.read_table(folder / "curves" / "curves.txt", CURVE_NODES)

    figures = spice.run("noise", folder / "noise")
    pins("noise", figures, {"code_applied": (reference, 0), **rest})
    frequency, density = spice.read_table(folder / "noise" / "noise.txt", ["inoise_spectrum"])

    print(f"supply_v = {float(figures['supply_v']):g}")
    model, errors = channel.build(responses, sweep, (frequency, density["inoise_spectrum"]), reference)
    return model, errors, responses


def model_eye(model, code, bits=EYE_BITS):
    bits = prbs7(bits)
    time, current, step = channel.light(bits)
    output = model.run(current, step, code)
    return eye.measure(time, output, bits, channel.BIT_TIME)


def transistor_eye(folder, result):
    try:
        figures = spice.run(spice.ROOT / "benches" / "eye.sp", folder, minutes=40)
        time, value = eye.read_waveform(folder / "eye.txt")
        result["eye"] = eye.measure(time, value, prbs7(EYE_BITS), channel.BIT_TIME)
        result["code"] = int(float(figures["code_applied"]))
    except (spice.SpiceError, eye.EyeError, KeyError, ValueError) as error:
        result["error"] = error


def worst_fit(errors):
    """Name and error of the block whose fit misses its response most."""
    if not errors:
        raise ModelError("no fits to judge")
    name = max(errors, key=errors.get)
    return name, errors[name]


def report(model, errors):
    worst, error = worst_fit(errors)
    print(f"fit_error_db = {error:.3f}")
    print(f"# worst fit: {worst}, {error:.2f} dB between 1 MHz and 5 GHz")
    for label, value in (("in_pole_ghz", model.input), ("tia_pole_ghz", model.tia)):
        print(f"{label} = {value.bandwidth() / 1e9:.3f}")
    print(f"coupling_khz = {model.tia.corners('highpass')[0][0] / 1e3:.2f}")
    for code in sorted(model.equalizers):
        print(f"eq_zero{code}_ghz = {model.equalizers[code].lowest('zero') / 1e9:.3f}")
    for index, stage in enumerate(model.stages, 1):
        print(f"stage{index}_gain = {stage.gain:.3f}")
        print(f"stage{index}_limit_mv = {stage.curve.limit * 1e3:.1f}")
        print(f"stage{index}_pole_ghz = {stage.poles.bandwidth() / 1e9:.3f}")
    filter_hz, _, loop_gain = model.stages[0].poles.corners("two_pole_loop")[0]
    print(f"loop_corner_khz = {filter_hz * (1 + loop_gain) / 1e3:.1f}")
    print(f"loop_gain = {loop_gain:.1f}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("model: SIGNOFF_DIR is not set; the model runs as a signoff command bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])

    # TRANSISTOR EYE, alongside the block benches
    result = {}
    worker = threading.Thread(target=transistor_eye, args=(folder / "eye", result))
    worker.start()
    try:
        model, errors, _ = simulate_blocks(folder, default_code())
    except (spice.SpiceError, blocks.FitError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        worker.join()
        return 1
    report(model, errors)
    if worst_fit(errors)[1] > FIT_LIMIT_DB:
        print(f"model: a block's fit misses its response by more than {FIT_LIMIT_DB} dB", file=sys.stderr)
        worker.join()
        return 1

    worker.join()
    if "error" in result:
        print(f"model: transistor eye: {result['error']}", file=sys.stderr)
        return 1
    code = result["code"]
    if code != default_code():
        print(f"model: the eye ran at code {code}, not at the default code {default_code()}", file=sys.stderr)
        return 1

    # MODEL AGAINST TRANSISTORS
    mine = model_eye(model, code)
    theirs = result["eye"]
    if theirs.height <= 0:
        print(f"model: the transistors' eye is closed ({theirs.height * 1e3:.1f} mV)", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"zt_dbohm = {20 * np.log10(abs(model.linear_response(np.array([1e8]), code)[0])):.3f}")
    print(f"in_rms_ua = {model.input_noise_rms() * 1e6:.4f}")
    print(f"eye_height_mv = {mine.height * 1e3:.2f}")
    print(f"transistor_eye_height_mv = {theirs.height * 1e3:.2f}")
    print(f"eye_error_pct = {100 * abs(mine.height - theirs.height) / theirs.height:.2f}")
    print(f"bit_errors = {mine.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
