#!/usr/bin/env python3
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_ROWS = {"model_agreement", "published_case"}


class TableError(Exception):
    pass


def rows_of(config):
    """Row name of each about text, over the configuration and the files it includes."""
    with open(os.path.join(ROOT, config), "rb") as stream:
        data = tomllib.load(stream)
    names = {}
    if "include" in data:
        names.update(rows_of(data["include"]))
    for row in data.get("spec", []):
        names[row.get("about") or row["name"]] = row["name"]
    return names


def kind_of(config):
    with open(os.path.join(ROOT, config), "rb") as stream:
        data = tomllib.load(stream)
    return data.get("kind") or (kind_of(data["include"]) if "include" in data else None)


def read_table(path):
    try:
        with open(path) as stream:
            lines = [line.rstrip("\n") for line in stream if line.startswith("|")]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    if [cell.strip() for cell in lines[0].strip("|").split("|")] != HEADER:
        raise TableError(f"{path}: unexpected header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip("|"))]
        if len(cells) != len(HEADER):
            raise TableError(f"{path}: unparsed row {line!r}")
        rows.append(dict(zip(HEADER, (cell.replace(r"\|", "|") for cell in cells))))
    return rows


def margin(limit, worst):
    """Distance of the worst value from the nearer bound, in the row's unit; negative where missed."""
    try:
        value = float(worst)
    except ValueError:
        raise TableError(f"worst value {worst!r} is not a number")
    bounds = re.fullmatch(r"(?:at least (\S+?))?(?:, )?(?:at most (\S+?))?", limit)
    if not bounds or not any(bounds.groups()):
        raise TableError(f"limit {limit!r} is not understood")
    distances = []
    if bounds.group(1):
        distances.append(value - float(bounds.group(1)))
    if bounds.group(2):
        distances.append(float(bounds.group(2)) - value)
    return min(distances)


def source(name, status, kind):
    """model; extracted where every block of the testbench is drawn; mixed where schematic blocks take part."""
    if name in MODEL_ROWS:
        return "model"
    if kind == "analog" or "schematic" not in status:
        return "extracted"
    return "mixed"


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet_tables.py signoff/NAME.toml build/signoff/NAME/spec/table.md", file=sys.stderr)
        return 2
    config, path = argv[1], argv[2]
    try:
        names = rows_of(config)
        kind = kind_of(config)
        lines = []
        for row in read_table(path):
            if row["Row"] not in names:
                raise TableError(f"no row of {config} has the text {row['Row']!r}")
            name = names[row["Row"]]
            status = row["Status"]
            # A row that no run measured (a leaf not drawn yet) is listed as such, never as a margin.
            if status == "not measured" and not row["Worst"]:
                lines.append([row["Row"], name, row["Limit"], "none", row["Unit"], "", "", "", status])
                continue
            lines.append([row["Row"], name, row["Limit"], row["Worst"], row["Unit"], row["Where"],
                          f"{margin(row['Limit'], row['Worst']):.4g}", source(name, status, kind), status])
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    header = ["Row", "Name", "Limit", "Worst", "Unit", "Where", "Margin", "Source", "Status"]
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    print(rule)
    for line in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
