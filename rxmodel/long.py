"""Command bench `model_long`: the runs that transistors can't make in CI, on the model fitted at
signoff's corner. Long PRBS7 and PRBS15 eyes with noise drawn from the .noise density, the bathtub
over the sampling delay, and the sensitivity at a bit error rate of 1e-12.

Noise figures are estimates from .noise: ngspice's devices are silent in a transient.
"""

import os
import sys
from pathlib import Path

import numpy as np

from rxmodel import bench, blocks, channel, eye, noise, spice
from rxmodel.prbs import prbs7, prbs15

PRBS7_BITS = 80 * 127  # 10160
PRBS15_BITS = 32767
TARGET_BER = 1e-12
SEEDS = {"prbs7": 7, "prbs15": 15}
AMPLITUDE = 40e-6


def noisy_run(model, bits, code, amplitude, seed):
    """Clean and noisy outputs of the model for `bits` at `amplitude` peak to peak."""
    time, current, step = channel.light(bits, low=20e-6 - amplitude / 2, high=20e-6 + amplitude / 2)
    spread = noise.draw(model.noise_frequency, model.noise_density, len(current), step, seed)
    return time, model.run(current, step, code), model.run(current + spread, step, code, rest=current[0])


def best_rate(model, bits, code, amplitude, seed):
    time, clean, noisy = noisy_run(model, bits, code, amplitude, seed)
    centre = eye.measure(time, clean, bits, channel.BIT_TIME).delay
    _, rates, _ = noise.bathtub(time, clean, noisy, bits, channel.BIT_TIME, centre)
    return float(rates.min())


def sensitivity(model, bits, code, seed, low=1e-6, high=80e-6, steps=14):
    """Smallest amplitude, peak to peak, whose best sampling delay reaches TARGET_BER."""
    if best_rate(model, bits, code, high, seed) > TARGET_BER:
        return float("inf")
    if best_rate(model, bits, code, low, seed) <= TARGET_BER:
        return low
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if best_rate(model, bits, code, middle, seed) <= TARGET_BER:
            high = middle
        else:
            low = middle
    return high


def finish(figure, axis, path, labels, grid=True):
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(labels[2])
    if grid:
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plots(folder, model, code, responses, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for each in sorted(responses):
        frequency, nodes = responses[each]
        keep = frequency >= 1e7
        axis.semilogx(frequency[keep], 20 * np.log10(np.abs(nodes["stage3_out"][keep])), label=f"code {each}",
                      linewidth=1.6 if each == code else 0.8)
    axis.set_ylim(40, 85)
    axis.legend(fontsize=6, ncol=2)
    finish(figure, axis, folder / "transimpedance.png",
           ("frequency (Hz)", "transimpedance (dBOhm)", f"channel transimpedance, transistors, {corner}"))

    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    keep = model.noise_frequency <= 1e10
    axis.loglog(model.noise_frequency[keep], model.noise_density[keep] * 1e12)
    axis.axvline(1.9e9, color="grey", linewidth=0.6)
    finish(figure, axis, folder / "noise_density.png",
           ("frequency (Hz)", "input noise (pA/sqrt(Hz))", f"input-referred noise density, .noise, {corner}"))

    time, noisy = results["eye_wave"]
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=90)
    fold = 2 * channel.BIT_TIME
    start = results["eye_delay"] - channel.BIT_TIME
    shown = time > 8 * channel.BIT_TIME
    phase = np.mod(time[shown] - start, fold)
    axis.hist2d(phase * 1e12, noisy[shown] * 1e3, bins=(128, 120), cmap="Blues", cmin=1)
    finish(figure, axis, folder / "noisy_eye.png",
           ("time (ps)", "output (mV)", f"PRBS7 eye, model with noise, 40 uApp, {corner}"), grid=False)

    delays, rates = results["bathtub"]
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    axis.semilogy((delays - results["eye_delay"]) * 1e12, np.maximum(rates, 1e-30))
    axis.axhline(TARGET_BER, color="grey", linewidth=0.6)
    axis.set_ylim(1e-30, 1)
    finish(figure, axis, folder / "bathtub.png",
           ("sampling delay from the best eye height (ps)", "bit error rate", f"bathtub, PRBS7 at 40 uApp, model, {corner}"))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("model_long: SIGNOFF_DIR is not set; it runs as a signoff command bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        code = bench.default_code()
        model, errors, responses = bench.simulate_blocks(folder, code)
    except (spice.SpiceError, blocks.FitError, bench.ModelError) as error:
        print(f"model_long: {error}", file=sys.stderr)
        return 1
    if bench.worst_fit(errors)[1] > bench.FIT_LIMIT_DB:
        print(f"model_long: a block's fit misses its response by more than {bench.FIT_LIMIT_DB} dB", file=sys.stderr)
        return 1
    bench.report(model, errors)
    analyse(folder, model, code, responses)
    return 0


def analyse(folder, model, code, responses):
    results = {}
    for name, pattern, count in (("prbs7", prbs7, PRBS7_BITS), ("prbs15", prbs15, PRBS15_BITS)):
        bits = pattern(count)
        time, clean, noisy = noisy_run(model, bits, code, AMPLITUDE, SEEDS[name])
        quiet = eye.measure(time, clean, bits, channel.BIT_TIME)
        loud = eye.measure(time, noisy, bits, channel.BIT_TIME)
        delays, rates, sigmas = noise.bathtub(time, clean, noisy, bits, channel.BIT_TIME, quiet.delay,
                                              phases=128, span=2.0)
        print(f"{name}_bits = {count}")
        print(f"{name}_eye_mv = {quiet.height * 1e3:.2f}")
        print(f"{name}_noisy_eye_mv = {loud.height * 1e3:.2f}")
        print(f"{name}_noisy_errors = {loud.errors}")
        print(f"{name}_out_noise_mv = {1e3 * float(sigmas[np.argmin(np.abs(delays - quiet.delay))]):.3f}")
        print(f"{name}_ber_best = {rates.min():.3g}")
        print(f"{name}_width_ps = {noise.opening(delays, rates, TARGET_BER) * 1e12:.1f}")
        if name == "prbs7":
            results["eye_wave"] = (time, noisy)
            results["eye_delay"] = quiet.delay
            results["bathtub"] = (delays, rates)
    print(f"in_rms_ua = {model.input_noise_rms() * 1e6:.4f}")
    print(f"sensitivity_uapp = {sensitivity(model, prbs7(PRBS7_BITS), code, SEEDS['prbs7']) * 1e6:.2f}")
    plots(folder, model, code, responses, results)


if __name__ == "__main__":
    sys.exit(main())
