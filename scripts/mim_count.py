#!/usr/bin/env python3
"""Count the MIM plates below babrect from the cells' netlists."""

import argparse
import glob
import os
import re
import sys
from collections import namedtuple
from decimal import Decimal

TOP = "babrect"
TOP_FILE = "cells/babrect.spice"
LIBRARY = "cells/*.spice"

# KIT CAPACITANCE
# Typical cap_cmim from the kit's ngspice models ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models).
# cmim_core in capacitors_mod.lib has CJ=cap_carea and CJSW=40E-18, and the cap_typ section of
# cornerCAP.lib sets cap_carea = 1.5E-15. The kit hands w and l to cmim_core in um (l/sf with
# sf=1E-6), so CJ is per um2 and CJSW per um, and ngspice applies CJSW to the whole perimeter.
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04

# AREA LIMITS
PLATE_LIMIT_UM2 = Decimal(5625)  # MIM.g, 75 x 75 um
KIT_TOTAL_UM2 = Decimal(174800)  # MIM.gR, recommended per chip
BUDGET_UM2 = Decimal(150000)

MIM = "cap_cmim"
MIM_PARAMETERS = {"w", "l", "m", "ic", "mm_ok"}

# kit leaves that hold no MIM
NOT_MIM = {
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
    "rhigh", "rppd", "cparasitic", "sg13g2_inv_1",
}

SCALES = {
    "": Decimal(1), "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"),
    "k": Decimal("1e3"), "mil": Decimal("25.4e-6"), "m": Decimal("1e-3"), "u": Decimal("1e-6"),
    "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
PARAMETER = re.compile(r"([a-z_]\w*)=(.+)$", re.IGNORECASE)

Subcircuit = namedtuple("Subcircuit", "name ports instances where")
Instance = namedtuple("Instance", "name nodes cell parameters where")
Plate = namedtuple("Plate", "path part width length count")
Row = namedtuple("Row", "part plates area capacitance")


class CountError(Exception):
    pass


# READING
def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$", text, maxsplit=1)[0]


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = strip_comment(text).strip()
            if not text:
                continue
            if text.startswith("+"):
                if not lines:
                    raise CountError(f"{path}:{number}: continuation line with no line to continue")
                lines[-1][1] += " " + text[1:]
            else:
                lines.append([number, text])
    return lines


def fields(text, where):
    text = re.sub(r"\s*=\s*", "=", text)
    result, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise CountError(f"{where}: unbalanced braces")
        elif character.isspace() and depth == 0:
            if current:
                result.append(current)
            current = ""
            continue
        current += character
    if depth or quote:
        raise CountError(f"{where}: unbalanced braces or quotes")
    if current:
        result.append(current)
    return result


def split_parameters(items, where):
    positional, parameters = [], {}
    for item in items:
        if item.lower() == "params:":
            continue
        match = PARAMETER.match(item)
        if match:
            key = match.group(1).lower()
            if key in parameters:
                raise CountError(f"{where}: {key} given twice")
            parameters[key] = match.group(2)
        elif parameters or "=" in item:
            raise CountError(f"{where}: cannot read {item!r}")
        else:
            positional.append(item)
    return positional, parameters


def read_file(path, subcircuits, seen, included_from=None):
    key = os.path.normpath(path)
    if key in seen:
        return
    if not os.path.isfile(path):
        origin = f"{included_from}: " if included_from else ""
        raise CountError(f"{origin}{path}: no such file")
    seen.add(key)

    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        items = fields(text, where)
        head = items[0].lower()

        if head in (".include", ".inc"):
            if len(items) != 2:
                raise CountError(f"{where}: {items[0]} takes one file")
            if current:
                raise CountError(f"{where}: {items[0]} inside subcircuit {current.name}")
            read_file(items[1].strip("'\""), subcircuits, seen, where)

        elif head == ".subckt":
            if current:
                raise CountError(f"{where}: .subckt inside subcircuit {current.name}")
            positional, _ = split_parameters(items[1:], where)
            if not positional:
                raise CountError(f"{where}: .subckt without a name")
            name = positional[0]
            if name.lower() in subcircuits:
                raise CountError(f"{where}: {name} is also defined at {subcircuits[name.lower()].where}")
            current = Subcircuit(name, positional[1:], [], where)

        elif head == ".ends":
            if not current:
                raise CountError(f"{where}: .ends outside a subcircuit")
            if len(items) > 1 and items[1].lower() != current.name.lower():
                raise CountError(f"{where}: .ends {items[1]} closes {current.name}")
            subcircuits[current.name.lower()] = current
            current = None

        elif head == ".param":
            continue

        elif head.startswith("."):
            raise CountError(f"{where}: {items[0]} is not read by this count")

        elif not head[0].isalpha():
            raise CountError(f"{where}: cannot read {text!r}")

        elif current and head[0] == "x":
            positional, parameters = split_parameters(items, where)
            if len(positional) < 3:
                raise CountError(f"{where}: instance without nodes or subcircuit")
            if any(instance.name.lower() == head for instance in current.instances):
                raise CountError(f"{where}: {items[0]} is used twice in {current.name}")
            current.instances.append(Instance(positional[0], positional[1:-1], positional[-1], parameters, where))

    if current:
        raise CountError(f"{current.where}: {current.name} has no .ends")


def read_netlists(paths):
    subcircuits, seen = {}, set()
    for path in paths:
        read_file(path, subcircuits, seen)
    return subcircuits


# FLATTENING
def micrometres(instance, key):
    text = instance.parameters[key]
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALES:
        raise CountError(f"{instance.where}: {instance.name} has {key}={text}, which is not a plain number; "
                         "parameters and expressions are not evaluated")
    value = Decimal(match.group(1)) * SCALES[match.group(2).lower()] * Decimal("1e6")
    if value <= 0:
        raise CountError(f"{instance.where}: {instance.name} has {key}={text}")
    return value


def plate(instance, path, part):
    unknown = set(instance.parameters) - MIM_PARAMETERS
    if unknown:
        raise CountError(f"{instance.where}: {instance.name} has {', '.join(sorted(unknown))}, not counted")
    if len(instance.nodes) != 2:
        raise CountError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, cap_cmim has 2")
    for key in ("w", "l"):
        if key not in instance.parameters:
            raise CountError(f"{instance.where}: {instance.name} has no {key}; the kit's default is not assumed")

    count = 1
    if "m" in instance.parameters:
        match = NUMBER.match(instance.parameters["m"])
        value = Decimal(match.group(1)) if match and not match.group(2) else None
        if value is None or value < 1 or value != value.to_integral_value():
            raise CountError(f"{instance.where}: {instance.name} has m={instance.parameters['m']}, "
                             "not a whole number of plates")
        count = int(value)
    return Plate(path, part, micrometres(instance, "w"), micrometres(instance, "l"), count)


def walk(subcircuits, cell, path, part, stack, plates):
    for instance in cell.instances:
        here = path + (instance.name,)
        name = instance.cell.lower()
        owner = part or (instance.name, subcircuits[name].name if name in subcircuits else instance.cell)

        if name == MIM:
            plates.append(plate(instance, here, owner))
        elif name in NOT_MIM:
            continue
        elif name in subcircuits:
            child = subcircuits[name]
            if name in stack:
                raise CountError(f"{instance.where}: {child.name} instantiates itself")
            if "m" in instance.parameters:
                raise CountError(f"{instance.where}: m= on subcircuit instance {instance.name} is not counted")
            if len(instance.nodes) != len(child.ports):
                raise CountError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                 f"{child.name} has {len(child.ports)}")
            walk(subcircuits, child, here, owner, stack + (name,), plates)
        else:
            raise CountError(f"{instance.where}: {instance.name} instantiates {instance.cell}, which is neither "
                             "defined in the netlists read nor a kit device known to hold no MIM")


def flatten(subcircuits, top=TOP):
    if top not in subcircuits:
        raise CountError(f"no subcircuit {top} in the netlists read")
    plates = []
    walk(subcircuits, subcircuits[top], (), None, (top,), plates)
    if not plates:
        raise CountError(f"no {MIM} below {top}")
    return plates


# FIGURES
def plate_area(item):
    return item.width * item.length


def plate_capacitance(item):
    width, length = float(item.width), float(item.length)
    femtofarads = AREA_FF_PER_UM2 * width * length + PERIMETER_FF_PER_UM * 2 * (width + length)
    return femtofarads * item.count / 1000


def parts(plates):
    groups = {}
    for item in plates:
        groups.setdefault(item.part, []).append(item)
    names = [cell for _, cell in groups]
    rows = []
    for (instance, cell), members in groups.items():
        label = cell if names.count(cell) == 1 else f"{cell} ({instance})"
        rows.append(Row(label,
                        sum(item.count for item in members),
                        sum(plate_area(item) * item.count for item in members),
                        sum(plate_capacitance(item) for item in members)))
    return rows


def total(rows):
    return Row("total", sum(row.plates for row in rows), sum(row.area for row in rows),
               sum(row.capacitance for row in rows))


def largest(plates):
    best = plates[0]
    for item in plates[1:]:
        if plate_area(item) > plate_area(best):
            best = item
    return best


def oversized(plates):
    return [item for item in plates if plate_area(item) > PLATE_LIMIT_UM2]


# OUTPUT
def cells(row):
    return [row.part, str(row.plates), f"{row.area:,.0f}", f"{row.capacitance:,.2f}"]


HEADER = ["part", "plates", "area (um2)", "C (pF)"]


def text_table(rows):
    body = [cells(row) for row in rows + [total(rows)]]
    widths = [max(len(line[column]) for line in [HEADER] + body) for column in range(len(HEADER))]
    lines = []
    for line in [HEADER] + body:
        padded = [line[0].ljust(widths[0])] + [value.rjust(width) for value, width in zip(line[1:], widths[1:])]
        lines.append("  ".join(padded))
    return "\n".join(lines)


def rst_table(rows):
    body = [cells(row) for row in rows + [total(rows)]]
    header = ["Part", "Plates", "Area (um2)", "C (pF)"]
    body[-1][0] = "Total"
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(values):
        return "  ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip()

    lines = [".. Generated by scripts/mim_count.py; do not edit.", "", rule, line(header), rule]
    lines += [line(values) for values in body[:-1]] + [rule, line(body[-1]), rule]
    return "\n".join(lines) + "\n"


def against(limit, area):
    if area > limit:
        return f"{limit:,.0f} um2 (over by {area - limit:,.0f} um2)"
    return f"{limit:,.0f} um2 ({limit - area:,.0f} um2 to spare)"


def summary(plates, rows):
    overall = total(rows)
    biggest = largest(plates)
    over = oversized(plates)
    line = (f"mim_count: {overall.area:,.0f} um2 of MIM in {overall.plates} plates, "
            f"largest plate {plate_area(biggest):,.0f} um2 ({biggest.part[1]}); "
            f"budget {against(BUDGET_UM2, overall.area)}, kit total {against(KIT_TOTAL_UM2, overall.area)}, "
            f"kit plate {PLATE_LIMIT_UM2:,.0f} um2")
    if over:
        line += f" ({len(over)} over)"
    return line


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help=f"netlists to read (default {TOP_FILE} and {LIBRARY})")
    parser.add_argument("--table", metavar="FILE", help="also write the table as reStructuredText")
    options = parser.parse_args(arguments)
    paths = options.netlists or [TOP_FILE] + sorted(glob.glob(LIBRARY))

    try:
        plates = flatten(read_netlists(paths))
    except (CountError, OSError, UnicodeDecodeError) as error:
        print(f"mim_count: {error}", file=sys.stderr)
        return 1

    rows = parts(plates)
    print(text_table(rows))
    if options.table:
        with open(options.table, "w") as handle:
            handle.write(rst_table(rows))
    print(summary(plates, rows))

    over = oversized(plates)
    for item in over:
        print(f"mim_count: {'.'.join(item.path)} is {item.width:g} x {item.length:g} um "
              f"({plate_area(item):,.0f} um2), over the kit's {PLATE_LIMIT_UM2:,.0f} um2 per plate (MIM.g)",
              file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
