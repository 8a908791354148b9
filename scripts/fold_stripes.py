#!/usr/bin/env python3
"""Fold the per-stripe MOS devices of a Magic extraction back into one device with ng fingers."""

import os
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class FoldError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise FoldError("continuation line before any element")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, body, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, separator, text = field.partition("=")
        if not separator:
            raise FoldError(f"unparsed MOS parameter {field!r} in: {line}")
        parameters[key.lower()] = text
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise FoldError(f"{name} has no {key}: {line}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "parameters": parameters}


def group_key(device):
    kept = {key: text for key, text in device["parameters"].items() if key not in AREAS + ("w", "ng")}
    return (device["model"], device["gate"], device["body"], frozenset((device["drain"], device["source"])),
            value(device["parameters"]["w"]) / int(device["parameters"].get("ng", "1")),
            tuple(sorted(kept.items())))


def fold(devices):
    """One device: widths and fingers added, each stripe's areas put on the side that it feeds."""
    first = devices[0]
    totals = dict.fromkeys(AREAS, 0.0)
    width, fingers = 0.0, 0
    for device in devices:
        parameters = device["parameters"]
        width += value(parameters["w"])
        fingers += int(parameters.get("ng", "1"))
        swapped = device["drain"] != first["drain"]
        totals["ad"] += value(parameters["as" if swapped else "ad"])
        totals["as"] += value(parameters["ad" if swapped else "as"])
        totals["pd"] += value(parameters["ps" if swapped else "pd"])
        totals["ps"] += value(parameters["pd" if swapped else "ps"])
    rest = " ".join(f"{key}={text}" for key, text in first["parameters"].items()
                    if key not in AREAS + ("w", "ng", "l"))
    line = (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['body']} {first['model']}"
            f" w={width * 1e6:.6g}u l={first['parameters']['l']} ng={fingers}"
            f" ad={totals['ad'] * 1e12:.6g}p as={totals['as'] * 1e12:.6g}p"
            f" pd={totals['pd'] * 1e6:.6g}u ps={totals['ps'] * 1e6:.6g}u")
    return line + (f" {rest}" if rest else "")


def fold_netlist(text):
    lines = join_continuations(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FoldError("no .subckt in the netlist")
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None or device["drain"] == device["source"]:
            out.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append(device)
    if not groups:
        raise FoldError("no MOS device in the netlist")
    folded = [fold(groups[entry]) if isinstance(entry, tuple) else entry for entry in out]
    stripes = sum(len(group) for group in groups.values())
    return "\n".join(folded) + "\n", stripes, len(groups)


def main(arguments):
    if len(arguments) != 2:
        print("usage: fold_stripes.py EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        return 2
    source, target = arguments
    if not os.path.isfile(source):
        print(f"fold_stripes: {source}: no such file", file=sys.stderr)
        return 1
    try:
        with open(source) as handle:
            text, stripes, devices = fold_netlist(handle.read())
    except FoldError as error:
        print(f"fold_stripes: {source}: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* Written by scripts/fold_stripes.py from {source}: {stripes} stripes in {devices} devices\n")
        handle.write(text)
    print(f"fold_stripes: {source}: {stripes} stripes folded into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
