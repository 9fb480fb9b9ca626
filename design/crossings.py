#!/usr/bin/env python3
"""Print the crossings' worst figure of each row as an rst table, from signoff sim's values.csv files."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

# the locked rows, and the stretch rows that the configuration adds
SPECS = (Path("signoff/arete_linear.limits.toml"), Path("signoff/arete_linear.toml"))


def limits():
    import tomllib
    rows = [row for path in SPECS for row in tomllib.loads(path.read_text()).get("spec", [])]
    return {row["name"]: row for row in rows}


def worst(row, values):
    return min(values) if "min" in row else max(values)


def order(place):
    """Slow and cold first, then fast and hot at low supply, then passives against transistors."""
    first = {"ss_cold": 0}.get(place, 1 if "vdd=" in place else 2)
    return first, place


def read(paths):
    found = defaultdict(lambda: defaultdict(list))
    for path in paths:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
        if not records:
            raise SystemExit(f"{path} holds no figure")
        for record in records:
            place = record["where"].split(" sample")[0]
            found[record["row"]][place].append(float(record["value"]))
    return found


def main(paths):
    rows, found = limits(), read(paths)
    places = sorted({place for by_place in found.values() for place in by_place}, key=order)
    header = ["row", "limit", *places]
    lines, figures = [], set()
    for name, by_place in found.items():
        row = rows[name]
        # function_tt reads the same figure as function, and the stretch rows gain_aim and
        # s11_aim the same as gain and s11
        if row["figure"] in figures:
            continue
        figures.add(row["figure"])
        limit = f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"
        cells = [f"{worst(row, by_place[place]):.4g}" if place in by_place else "" for place in places]
        lines.append([name, f"{limit} {row.get('unit', '')}".strip(), *cells])
    print(".. list-table::\n   :header-rows: 1\n")
    for cells in [header, *lines]:
        print("   * - " + "\n     - ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
