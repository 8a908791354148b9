#!/usr/bin/env python3
"""Fold a Magic extraction back into the devices that it was drawn as.

The per-stripe MOS devices become one device with ng fingers. A resistor drawn as bars joined in
series becomes a few resistors (SECTIONS) of the bars' summed length, and the coupling capacitance
of each joint inside a section goes to the section's two ends in the proportion of the resistance
on either side.
"""

import os
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rhigh", "rppd", "rsil"}
SECTIONS = 8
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


def parse_parameters(fields, needed, kind, name, line):
    """key=value fields of one device; a field without '=' or a missing needed key fails."""
    parameters = {}
    for field in fields:
        key, separator, text = field.partition("=")
        if not separator:
            raise FoldError(f"unparsed {kind} parameter {field!r} in: {line}")
        parameters[key.lower()] = text
    for key in needed:
        if key not in parameters:
            raise FoldError(f"{name} has no {key}: {line}")
    return parameters


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, body, model = fields[:6]
    parameters = parse_parameters(fields[6:], ("w", "l") + AREAS, "MOS", name, line)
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


def element_nodes(fields):
    """Terminals of one element line: a subcircuit call lists them up to its model name."""
    kind = fields[0][:1].upper()
    if kind in "CRLVI":
        return fields[1:3]
    if kind == "X":
        end = len(fields)
        for index, field in enumerate(fields):
            if "=" in field:
                end = index
                break
        return fields[1:end - 1]
    raise FoldError(f"unknown element: {' '.join(fields)}")


def parse_resistor(line):
    fields = line.split()
    if len(fields) < 5 or fields[4] not in RESISTOR_MODELS:
        return None
    name, plus, minus, body, model = fields[:5]
    parameters = parse_parameters(fields[5:], ("w", "l"), "resistor", name, line)
    return {"name": name, "nodes": (plus, minus), "body": body, "model": model, "parameters": parameters,
            "length": value(parameters["l"])}


def bar_key(bar):
    kept = tuple(sorted((key, text) for key, text in bar["parameters"].items() if key != "l"))
    return bar["model"], bar["body"], kept


def fold_resistors(text):
    """Resistor bars joined in series by nets that nothing else touches become SECTIONS resistors.

    A chain of SECTIONS bars or fewer stays as it is. The part of a joint's capacitance that would
    land on the same node at both ends (between two joints of one section) drops out."""
    lines = text.splitlines()
    ports, uses, bars = set(), {}, {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
            continue
        if fields[0].startswith("."):
            continue
        bar = parse_resistor(line) if fields[0][:1] in "Xx" else None
        if bar is not None and bar["parameters"].get("b", "0") in ("0", "0.0"):
            bars[index] = bar
        if fields[0][:1] in "Cc":
            if len(fields) != 4:
                raise FoldError(f"unparsed capacitor: {line}")
            value(fields[3])
            continue
        for node in element_nodes(fields):
            uses.setdefault(node, []).append(index)
    joints = {}
    for node, users in uses.items():
        if node in ports or len(users) != 2 or users[0] == users[1]:
            continue
        first, second = users
        if first in bars and second in bars and bar_key(bars[first]) == bar_key(bars[second]):
            joints[node] = (first, second)
    if not joints:
        return text, 0, 0
    neighbours = {}
    for node, (first, second) in joints.items():
        neighbours.setdefault(first, []).append(node)
        neighbours.setdefault(second, []).append(node)
    places, merged, seen, folded = {}, {}, set(), set()
    for start in sorted(neighbours):
        if start in seen or len(neighbours[start]) != 1:
            continue
        chain, ends = [start], []
        here = start
        ends.append(next(node for node in bars[start]["nodes"] if node != neighbours[start][0]))
        node = neighbours[start][0]
        order = []
        while True:
            order.append(node)
            first, second = joints[node]
            here = second if first == here else first
            chain.append(here)
            onward = [other for other in neighbours[here] if other != node]
            if not onward:
                ends.append(next(other for other in bars[here]["nodes"] if other != node))
                break
            node = onward[0]
        # The chain is kept as SECTIONS resistors of about equal length, so that the line's
        # distributed capacitance stays distributed; the joints inside a section go to its ends.
        # On the clamp bench at tt and 4.0 V vrect's highest point read 3.0571 V with every bar,
        # 3.0542, 3.0462 and 3.023 V with 8, 4 and 2 sections: the error falls as 1/SECTIONS^2.
        seen.update(chain)
        if len(chain) <= SECTIONS:
            continue
        nodes = [ends[0]] + order + [ends[1]]
        total = sum(bars[index]["length"] for index in chain)
        count = SECTIONS
        cuts, walked = [0], 0.0
        for position, index in enumerate(chain[:-1]):
            walked += bars[index]["length"]
            if walked >= total * len(cuts) / count - 1e-12 and len(cuts) < count:
                cuts.append(position + 1)
        cuts.append(len(chain))
        for first, last in zip(cuts, cuts[1:]):
            section = chain[first:last]
            length = sum(bars[index]["length"] for index in section)
            walked = 0.0
            for position in range(first, last - 1):
                walked += bars[chain[position]]["length"]
                places[nodes[position + 1]] = (nodes[first], nodes[last], walked / length)
            merged[section[0]] = (section, (nodes[first], nodes[last]), length)
            folded.update(section)
    if seen != set(neighbours):
        raise FoldError("resistor bars joined in a ring")
    out, capacitors, names = [], {}, {}
    taken = {line.split()[0] for line in lines if line.split() and line.split()[0][:1] in "Cc"}
    for index, line in enumerate(lines):
        if index in folded and index not in merged:
            continue
        if index in merged:
            chain, ends, total = merged[index]
            bar = bars[index]
            rest = " ".join(f"{key}={text}" for key, text in bar["parameters"].items() if key != "l")
            out.append(f"{bar['name']} {ends[0]} {ends[1]} {bar['body']} {bar['model']} l={total * 1e6:.6g}u {rest}")
            continue
        fields = line.split()
        touches = fields and fields[0][:1] in "Cc" and (fields[1] in places or fields[2] in places)
        if touches:
            share = value(fields[3])
            sides = []
            for node in fields[1:3]:
                if node in places:
                    near, far, fraction = places[node]
                    sides.append(((near, 1.0 - fraction), (far, fraction)))
                else:
                    sides.append(((node, 1.0),))
            for one, weight_one in sides[0]:
                for two, weight_two in sides[1]:
                    if one == two or weight_one * weight_two == 0.0:
                        continue
                    pair = tuple(sorted((one, two)))
                    if pair not in capacitors:
                        names[pair] = fields[0] if fields[0] not in taken else f"{fields[0]}_{len(names)}"
                        taken.add(names[pair])
                        out.append(pair)
                        capacitors[pair] = 0.0
                    capacitors[pair] += share * weight_one * weight_two
            continue
        out.append(line)
    final = [f"{names[entry]} {entry[0]} {entry[1]} {capacitors[entry]:.6g}" if isinstance(entry, tuple) else entry
             for entry in out]
    return "\n".join(final) + "\n", sum(len(section) for section, _, _ in merged.values()), len(merged)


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
        text, resistor_bars, resistors = fold_resistors(text)
    except FoldError as error:
        print(f"fold_stripes: {source}: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* Written by scripts/fold_stripes.py from {source}: {stripes} stripes in {devices} devices,"
                     f" {resistor_bars} resistor bars in {resistors} resistors\n")
        handle.write(text)
    print(f"fold_stripes: {source}: {stripes} stripes folded into {devices} devices,"
          f" {resistor_bars} resistor bars into {resistors} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
