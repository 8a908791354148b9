#!/usr/bin/env python3
"""The crossings record's table: the worst figure of each row at each corner, as an RST list-table.

Reads signoff's output folder of make crossings (build/crossings/spec): spec/values.csv for the rows
that signoff measured at every corner, and each step and frontend run's printed figures (post.log),
since signoff gives a row no values when one of its runs gave none. A cell with no figure says so."""
import argparse
import csv
import glob
import os
import re
import sys

CORNERS = ["tt_cold", "tt_hot", "ss_hot", "ff_cold", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ff_hot_low",
           "ss_best_passives", "ff_worst_passives"]
NO_FIGURE = "no figure"
FIGURE_LINE = re.compile(r"(\w+) = (\S+)$")

# (label, limit text, source, name, worst): source "row" reads values.csv, a bench name its runs' figures
ROWS = [
    ("Efficiency (%)", "at least 60", "row", "efficiency", min),
    ("vrect peak, clamp testbench (V)", "at most 3.3", "row", "clamp", max),
    ("Limiter margin (deg)", "at least 45", "row", "limiter_phase_margin", min),
    ("Bias start ratio", "at least 0.95", "row", "bias_startup", min),
    ("Regulator margin (deg)", "at least 45", "row", "loop_phase_margin", min),
    ("Line deviation (%)", "at most 3", "row", "line_rail", max),
    ("Line, lowest rst_n (V)", "at least 0.6", "row", "line_reset", min),
    ("Undershoot (mV)", "at most 150", "step", "undershoot_mv", max),
    ("Release peak (V)", "at most 1.32", "step", "release_peak_v", max),
    ("Rail deviation, frontend (%)", "at most 3", "frontend", "rail_dev_pct", max),
    ("Carrier on to rail within 2% (us)", "at most 20", "frontend", "t_rail_us", max),
    ("Carrier on to reset released (us)", "at most 20", "frontend", "t_release_us", max),
    ("Release after the rail is within 2% (us)", "at least 0", "frontend", "release_margin_us", min),
    ("Highest rail from carrier on (V)", "at most 1.32", "frontend", "vout_peak_v", max),
]


class TableError(Exception):
    pass


def row_values(spec):
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), 2):
            try:
                corner = record["where"].split()[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            except (KeyError, IndexError, ValueError, AttributeError):
                raise TableError(f"{path}:{number}: unreadable line")
    return values


def run_figures(spec, bench, corner):
    """Figures printed by the bench's runs at that corner (folder CORNER or CORNER_...)."""
    figures = {}
    for folder in sorted(glob.glob(os.path.join(spec, bench, "*"))):
        name = os.path.basename(folder)
        if name != corner and not name.startswith(corner + "_"):
            continue
        # a corner whose name starts another's (ff_hot and ff_hot_low) is told apart by what follows
        if any(name == other or name.startswith(other + "_") for other in CORNERS
               if other != corner and other.startswith(corner + "_")):
            continue
        path = os.path.join(folder, "post.log")
        if not os.path.isfile(path):
            raise TableError(f"{path}: no such file")
        with open(path) as handle:
            for line in handle:
                match = FIGURE_LINE.match(line.strip())
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def table(spec):
    values = row_values(spec)
    lines = [".. list-table::", "   :header-rows: 1", "   :stub-columns: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, limit, source, name, worst in ROWS:
        lines += [f"   * - {label}", f"     - {limit}"]
        for corner in CORNERS:
            found = (values.get(name, {}).get(corner) if source == "row"
                     else run_figures(spec, source, corner).get(name))
            lines.append(f"     - {worst(found):.4g}" if found else f"     - {NO_FIGURE}")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="signoff's spec folder of make crossings, build/crossings/spec")
    options = parser.parse_args(arguments)
    try:
        print(table(options.spec))
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
