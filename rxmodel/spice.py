"""Block benches of the channel model, run in ngspice at the corner that signoff gives."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)|error:|\bfailed\b|unknown subckt|could not find|timestep too small",
                     re.IGNORECASE)


class SpiceError(Exception):
    """A bench that did not run, or a result that is missing or garbled."""


def expand(path, seen=()):
    """Deck body of `path` with the project's own includes written out and $ROOT replaced."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"bench file {path} is missing")
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines += expand(ROOT / match.group(1), seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def run_file(parser, given, name):
    """The file that a post reads: `given`, or `name` in the run folder that signoff sets in $SIGNOFF_DIR."""
    if given is not None:
        return given
    if "SIGNOFF_DIR" not in os.environ:
        parser.error(f"no file given, and SIGNOFF_DIR is not set to find {name}")
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def corner_files():
    """Header and cell netlist that signoff wrote for this corner."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set; the model runs as a signoff command bench")
        if not os.path.isfile(value):
            raise SpiceError(f"{name} names {value}, which is missing")
        files.append(value)
    return files


def write_spiceinit(folder):
    """The kit's start-up file, with one thread a run."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise SpiceError(f"the kit's {kit} is missing")
    text = kit.read_text()
    text += "\nset num_threads=1\nset ng_nomodcheck\n"
    (folder / ".spiceinit").write_text(text)


def run(bench, folder, minutes=20):
    """Run benches/model/BENCH.sp (or another deck path) in `folder`; return the printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(bench) if str(bench).endswith(".sp") else ROOT / "benches" / "model" / f"{bench}.sp"
    body = expand(deck)
    header, netlist = corner_files()
    text = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    write_spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name} ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failures = [line for line in log.splitlines()
                if FAILURE.search(line) and not FIGURE.match(line) and not line.startswith("Circuit:")]
    if result.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"exit status {result.returncode}"
        raise SpiceError(f"{deck.name} failed in {folder}: {reason}")
    return dict(FIGURE.match(line).groups() for line in log.splitlines() if FIGURE.match(line))


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, complex ones joined."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"result file {path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"result file {path} is not numeric: {error}") from None
    if data.shape[0] < 2:
        raise SpiceError(f"result file {path} holds no data")
    if data.shape[1] != len(header):
        raise SpiceError(f"result file {path} has {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"result file {path} holds NaN or infinite values")
    columns = {}
    index = 1
    scale = data[:, 0]
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in names if name not in columns]
    if missing:
        raise SpiceError(f"result file {path} lacks {', '.join(missing)}")
    return np.real(scale), {name: columns[name] for name in names}
