#!/usr/bin/env python3
"""Plot the PRBS7 eye of an eye-bench waveform, folded at the measured sampling delay."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxmodel import eye  # noqa: E402
from rxmodel.prbs import prbs7  # noqa: E402


def run_corner(waveform):
    """Corner name and conditions of the run that wrote the waveform, from its own deck."""
    deck = Path(waveform).parent / "run.sp"
    try:
        first = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise eye.EyeError(f"no run deck beside {waveform}")
    if not first.startswith("* run at "):
        raise eye.EyeError(f"{deck} does not say its corner")
    conditions = first[len("* run at "):].split(", ")
    if len(conditions) < 3:
        raise eye.EyeError(f"{deck} does not say its corner")
    return Path(waveform).parent.name, ", ".join(conditions[:3])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--bit-time", type=float, default=400e-12)
    args = parser.parse_args()

    try:
        corner, conditions = run_corner(args.waveform)
        time, value = eye.read_waveform(args.waveform)
        result = eye.measure(time, value, prbs7(254), args.bit_time)
    except eye.EyeError as error:
        sys.exit(f"plot_eye: {error}")
    bit = args.bit_time
    start = 8 * bit + result.delay - bit
    keep = time >= start
    phase = np.mod(time[keep] - start, 2 * bit)
    trace = value[keep]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for segment_time, segment_value in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(segment_time * 1e12, segment_value * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(bit * 1e12, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(
        f"PRBS7 eye at {corner} ({conditions}): {result.height * 1e3:.0f} mV, {result.jitter * 1e12:.0f} ps pp, {result.errors} errors",
        fontsize=8,
    )
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
