#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_table.py  README results table from a signoff run's values
# ---------------------------------------------------------------------------
"""Usage: results_table.py VALUES_CSV CONFIG [CONFIG ...]

Prints a Markdown table with one line a row of the configurations: its limit,
the worst figure at each corner (over vin points and samples), the margin of
the worst of all, and whether the figures came from a schematic or an
extracted netlist. Rows with no figure in VALUES_CSV say so.
"""

import csv
import sys

from datasheet_table import rows_of

CORNERS = ("tt", "slow_cold", "fast_hot")


def worst(spec, values):
    """The value nearest its limit (or past it): lowest for a min, highest for a max."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    low, high = spec["min"], spec["max"]
    return max(values, key=lambda value: max(low - value, value - high))


def margin(spec, value):
    parts = []
    if "min" in spec:
        parts.append(value - spec["min"])
    if "max" in spec:
        parts.append(spec["max"] - value)
    return min(parts)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    return f"<= {spec['max']:g}"


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: results_table.py VALUES_CSV CONFIG [CONFIG ...]")
    figures = {}
    with open(argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            corner = record["where"].split()[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(
                (value, record["netlist"]))
    specs = []
    for config in argv[2:]:
        specs += rows_of(config)
    print("| row | limit | unit | tt | slow_cold | fast_hot | margin | source |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in specs:
        found = figures.get(spec["name"], {})
        cells, everything, sources = [], [], set()
        for corner in CORNERS:
            values = [value for value, _ in found.get(corner, [])]
            sources |= {netlist for _, netlist in found.get(corner, [])}
            if values:
                value = worst(spec, values)
                everything.append(value)
                cells.append(f"{value:.4g}")
            else:
                cells.append("")
        if everything:
            gap = margin(spec, worst(spec, everything))
            state = f"{gap:+.3g}"
        else:
            state = "no figure"
        stretch = " (stretch)" if spec.get("stretch") else ""
        print(f"| {spec['name']}{stretch} | {limit_text(spec)} | {spec.get('unit', '')} | "
              + " | ".join(cells) + f" | {state} | {', '.join(sorted(sources))} |")


if __name__ == "__main__":
    main(sys.argv)
