import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/rx_ctrl.sv")
BENCHES = Path("benches/logic")

# testbench, figures it prints with its failure count first, line it prints just before the failure count
RUNS = [
    ("rx_ctrl_tb", ("failures", "adapt_cycles_max"), r"rx_ctrl_tb: \d+ checks, \d+ failed, \d+ TCK cycles"),
    ("rx_ctrl_reset_tb", ("unknown_outputs",), r"rx_ctrl_reset_tb: \d+ of \d+ outputs unknown after reset"),
]


def read_figure(bench, figure, lines, output, status):
    values = [m for m in (re.fullmatch(rf"{figure} = (\d+)", line) for line in lines) if m]
    if len(values) != 1:
        sys.exit(f"{bench} printed {figure} {len(values)} times (exit status {status}):\n"
                 + "\n".join(output.splitlines()[-10:]))
    return int(values[0].group(1))


def simulate(bench, figures, summary, folder):
    program = folder / f"{bench}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), str(RTL), str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"{bench} did not compile:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{bench}.log").write_text(ran.stdout + ran.stderr)
    lines = ran.stdout.splitlines()
    for line in lines:
        if line.startswith(("fail at", "unknown:")):
            print(f"{bench}: {line}")

    output = ran.stdout + ran.stderr
    if not any(re.fullmatch(summary, line) for line in lines):
        sys.exit(f"{bench} ended without its summary (exit status {ran.returncode}):\n"
                 + "\n".join(output.splitlines()[-10:]))
    values = {figure: read_figure(bench, figure, lines, output, ran.returncode) for figure in figures}

    # The testbench exits with status 1 when it counts a failure, and with no other status.
    failures = values[figures[0]]
    if ran.returncode != (1 if failures else 0):
        sys.exit(f"{bench} printed {figures[0]} = {failures} but exited with status {ran.returncode}")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for bench, names, summary in RUNS:
        figures.update(simulate(bench, names, summary, folder))
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
