#!/usr/bin/env python3
"""Print the README's results table from a sign-off run's spec/table.md."""

import sys


def main(path):
    rows = []
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise SystemExit(f"{path}: unexpected header {header}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(expected):
            raise SystemExit(f"{path}: unparsed row {line!r}")
        rows.append(dict(zip(expected, cells)))
    print("| Row | Limit | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | {row['Status']} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: results_table.py build/signoff/babrect/spec/table.md")
    main(sys.argv[1])
