"""Post step of the `adapt_run` bench: the code sequence, the swing word and the TCK cycles from
ADAPT_EN to ADAPT_DONE, read from the run's waveform table."""

import os
import sys
from pathlib import Path

import numpy as np

from rxmodel import spice

ADAPT_EN_RISE = 100.5e-9  # midpoint of the bench's ADAPT_EN edge
TCK_PERIOD = 20e-9
GLITCH = 1e-9
COLUMNS = ["code_applied", "word", "done_level", "band_level"]


class TraceError(Exception):
    """A run that left no usable table."""


def read(path):
    time, columns = spice.read_table(path, COLUMNS)
    return time, columns


def codes_in_order(time, code):
    """Each code held by the equalizer in turn, with the time it was first applied.

    The three code bits switch a few picoseconds apart, so a step can pass through another code in
    the table. A code held for less than GLITCH is left out.
    """
    held = np.rint(code).astype(int)
    changes = np.flatnonzero(np.diff(held)) + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [held.size - 1]])
    sequence = []
    for start, end in zip(starts, ends):
        if end < held.size - 1 and time[end] - time[start] < GLITCH:
            continue
        if sequence and sequence[-1][1] == held[start]:
            continue
        sequence.append((float(time[start]), int(held[start])))
    return sequence


def summary(time, columns, supply):
    """Code sequence, end code and word, and cycles to ADAPT_DONE (None when it never rose)."""
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise TraceError("the run's time axis is empty or out of order")
    done = np.flatnonzero(columns["done_level"] > supply / 2)
    finished = float(time[done[0]]) if done.size else None
    sequence = codes_in_order(time, columns["code_applied"])
    cycles = None if finished is None else int(np.rint((finished - ADAPT_EN_RISE) / TCK_PERIOD))
    return sequence, int(round(columns["code_applied"][-1])), int(round(columns["word"][-1])), cycles


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        time, columns = read(folder / "adapt_run.txt")
        sequence, code, word, cycles = summary(time, columns, supply)
    except (KeyError, ValueError):
        print("adapt_trace: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    except (spice.SpiceError, TraceError) as error:
        print(f"adapt_trace: {error}", file=sys.stderr)
        return 1
    print("# codes: " + ", ".join(f"{code} from {start * 1e9:.0f} ns" for start, code in sequence))
    print(f"code_end = {code}")
    print(f"word_end = {word}")
    if cycles is None:
        print(f"# ADAPT_DONE did not rise by {time[-1] * 1e9:.0f} ns")
        print("adapt_done = 0")
    else:
        print("adapt_done = 1")
        print(f"cycles_to_done = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
