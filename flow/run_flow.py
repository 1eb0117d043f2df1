import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "rx_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns")
DESIGN_FIGURES = ("cells", "area_um2", "die_width_um", "die_height_um", "core_width_um", "core_height_um")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class FlowError(Exception):
    pass


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=log.parent, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return log.read_text(errors="replace")


def read_figures(text, names):
    """Figures printed as 'name = number'; each wanted name exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} is out of range: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError("not printed: " + ", ".join(missing))
    return found


def count_route_violations(report, metrics):
    """Violations in the detailed router's report, checked against the count in its metrics."""
    if not report.is_file():
        raise FlowError(f"no routing report {report}")
    if not metrics.is_file():
        raise FlowError(f"no routing metrics {metrics}")
    count = 0
    for line in report.read_text(errors="replace").splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unread line in {report}: {line}")
    try:
        listed = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"no violation count in {metrics}: {error}") from None
    if not isinstance(listed, int) or listed != count:
        raise FlowError(f"{report} lists {count} violations, {metrics} {listed}")
    return count


def worst(per_corner):
    """Smallest value of each figure over the corners."""
    return {name: min(figures[name] for figures in per_corner.values()) for name in CORNER_FIGURES}


def flow_variable(name, make_command, env):
    output = subprocess.run(make_command + [f"print-{name}"], env=env, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", output.stdout, re.MULTILINE)
    if output.returncode != 0 or not match or not match.group(1).split():
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).split()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--image", type=Path, help="PNG of the routed layout")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Stale results would let make skip steps, so the flow always starts empty.
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(out / folder, ignore_errors=True)

    # Yosys's abc hangs under a long TMPDIR, and an outer make's flags must not reach the flow.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"
    make_command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}"]

    # STOCK FLOW
    start = time.monotonic()
    run(make_command, out / "flow.log", env)
    seconds = time.monotonic() - start

    variant = Path(PLATFORM, DESIGN, "base")
    results = out / "results" / variant
    reports = out / "reports" / variant
    violations = count_route_violations(reports / "5_route_drc.rpt", out / "logs" / variant / "5_2_route.json")

    # CORNERS
    # Each corner is timed by its own OpenROAD run, so no clock latency mixes the two libraries.
    timing = out / "timing"
    timing.mkdir()
    per_corner = {}
    design = None
    for corner in CORNERS:
        corner_env = dict(env)
        corner_env.update(
            FLOW_ODB=str(results / "6_final.odb"),
            FLOW_SPEF=str(results / "6_final.spef"),
            FLOW_SDC=str(FLOW / "rx_ctrl.sdc"),
            FLOW_LIBERTY=" ".join(flow_variable(f"{corner.upper()}_LIB_FILES", make_command, env)),
            FLOW_REPORT=str(timing / f"{corner}.rpt"),
        )
        for name in ("FLOW_ODB", "FLOW_SPEF"):
            if not Path(corner_env[name]).is_file():
                raise FlowError(f"the flow left no {corner_env[name]}")
        text = run(["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW / "time_corner.tcl")],
                   timing / f"{corner}.log", corner_env)
        per_corner[corner] = read_figures(text, CORNER_FIGURES)
        design = read_figures(text, DESIGN_FIGURES)

    if args.image:
        layer_props = Path(flow_home, "platforms", PLATFORM, "sg13g2.lyp")
        run(["klayout", "-zz", "-r", str(FLOW / "plot_layout.py"),
             "-rd", f"input_path={results / '6_final.gds'}", "-rd", f"output_path={args.image.resolve()}",
             "-rd", f"layer_props={layer_props}"], out / "plot.log", env)

    # FIGURES
    print(f"drc_violations = {violations}")
    for name, value in worst(per_corner).items():
        print(f"{name} = {value:.4f}")
    for corner, figures in per_corner.items():
        for name, value in figures.items():
            print(f"{name.removesuffix('_ns')}_{corner}_ns = {value:.4f}")
    print(f"cells = {int(design['cells'])}")
    for name in DESIGN_FIGURES[1:]:
        print(f"{name} = {design[name]:.2f}")
    print(f"flow run {seconds:.0f} s, timing in {timing}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
