#!/usr/bin/env python3
"""Print the README's results table from a sign-off run's spec/values.csv, one column a corner."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/schooner_rx/spec/values.csv")
    if not path.is_file():
        sys.exit(f"results_table: {path} is missing; run signoff first")
    values = defaultdict(lambda: defaultdict(list))
    units = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
            units[record["row"]] = record["unit"]

    print("| row | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for row, by_corner in values.items():
        cells = []
        for corner in CORNERS:
            found = by_corner.get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.3g} to {max(found):.3g}")
        print(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
