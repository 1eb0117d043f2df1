#!/usr/bin/env python3
"""Print the results table of a sign-off run from its spec/values.csv, one column a corner.

Markdown for the README by default; with --rst a list-table for the datasheet, with each row's limit
and status from the run's spec/table.md (matched through the row's "about" text in the configuration)
and the kind of netlist that its figure comes from.
"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
SOURCES = {
    "model_agreement": "model against transistors",
    "bias_startup": "transistors, bias alone",
    "bias_headroom": "transistors, bias alone",
    "bias_loop_margin": "transistors, bias alone",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "logic_setup_slack": "routed sequencer",
    "logic_hold_slack": "routed sequencer",
    "logic_route": "routed sequencer",
    "adapt_code_distance": "model, blocks from transistor benches",
    "adapt_eye_ratio": "model, blocks from transistor benches",
    "adapt_dark_moves": "model, blocks from transistor benches",
    "adapt_cycles": "model, blocks from transistor benches",
    "adapt_logic_cycles": "RTL in Icarus",
    "reference_limiting": "transistors, block alone",
    "adapt_comparator_select": "transistors, block alone",
    "adapt_offset": "transistors, detectors and comparator",
    "adapt_power": "transistors, loop's blocks alone",
}
NETLISTS = {"schematic": "transistors, equalizer extracted"}


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    units, netlists = {}, {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
            units[record["row"]] = record["unit"]
            netlists[record["row"]] = record.get("netlist", "")
    return values, units, netlists


def read_about(config):
    """Row name to its "about" text, from a configuration and the files that it includes."""
    about = {}
    data = tomllib.loads(config.read_text())
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        about.update(read_about(Path(include)))
    for spec in data.get("spec", []):
        about[spec["name"]] = spec.get("about", spec["name"])
    return about


def read_table(path):
    """Limit and status of each row from spec/table.md, keyed by the row's about text."""
    rows = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        sys.exit(f"results_table: {path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for name in ("Row", "Limit", "Status"):
        if name not in header:
            sys.exit(f"results_table: {path} has no column {name}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        record = dict(zip(header, cells))
        rows[record["Row"]] = record
    return rows


def cells_of(by_corner, corners):
    cells = []
    for corner in corners:
        found = by_corner.get(corner)
        if not found:
            cells.append("")
        elif len(found) == 1:
            cells.append(f"{found[0]:.4g}")
        else:
            cells.append(f"{min(found):.3g} to {max(found):.3g}")
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", type=Path, default=Path("build/signoff/schooner_rx/spec/values.csv"))
    parser.add_argument("--rst", action="store_true")
    parser.add_argument("--config", type=Path, default=Path("signoff/schooner_rx.toml"))
    parser.add_argument("--corners", default=",".join(CORNERS), help="columns, comma-separated")
    args = parser.parse_args()
    corners = args.corners.split(",")
    if not args.values.is_file():
        sys.exit(f"results_table: {args.values} is missing; run signoff first")
    values, units, netlists = read_values(args.values)

    if not args.rst:
        print("| row | unit | " + " | ".join(corners) + " |")
        print("|---|---|" + "---|" * len(corners))
        for row, by_corner in values.items():
            print(f"| {row} | {units[row]} | " + " | ".join(cells_of(by_corner, corners)) + " |")
        return

    table_path = args.values.parent / "table.md"
    if not table_path.is_file():
        sys.exit(f"results_table: {table_path} is missing")
    table = read_table(table_path)
    about = read_about(args.config)
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ["row", "limit", "unit", "from"] + corners + ["status"]:
        print(f"   {'* -' if cell == 'row' else '  -'} {cell}")
    for row, by_corner in values.items():
        record = table.get(about.get(row, row))
        if record is None:
            sys.exit(f"results_table: row {row} is not in {table_path}")
        source = SOURCES.get(row) or NETLISTS.get(netlists[row], netlists[row])
        cells = [row, record.get("Limit", ""), units[row], source] + cells_of(by_corner, corners) + [record.get("Status", "")]
        for index, cell in enumerate(cells):
            print(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())


if __name__ == "__main__":
    main()
