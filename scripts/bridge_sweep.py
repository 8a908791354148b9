#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

CONFIG = "signoff/babrect.toml"
CELL = "cells/rectifier.spice"
SCALES = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.6)
VDD = 2.5
HEADROOM_LOAD = "2.06m"
VRECT_AVG_MIN = 1.75
VRECT_TROUGH_MIN = 1.65
ETA_MIN = 60.0

# The headroom case swaps the 1 kOhm for a constant current, which the rect bench takes as rload and iextra.
CASES = (
    ("tt", "tt", ()),
    ("ss_cold", "ss_cold", ()),
    ("ff_hot", "ff_hot", ()),
    ("headroom", "ss_cold", ("rload=1G", f"iextra={HEADROOM_LOAD}")),
)

RESULT_LINE = re.compile(r"^bridge_sweep (\S+) (.*?): (.*)$")


def base_widths(path):
    text = open(path).read()
    widths = {}
    for kind in ("nmos", "pmos"):
        match = re.search(r"sg13_hv_%s w=\{([0-9.]+)u\*scale\}" % kind, text)
        if not match:
            raise SystemExit(f"bridge_sweep: no scaled sg13_hv_{kind} width in {path}")
        widths[kind] = float(match.group(1))
    return widths


def run_case(corner, extra, scales, out, cores):
    command = ["signoff", "sim", CONFIG, "bridge_sweep", "--schematic", "--corner", corner, "--out", out,
               "-j", str(cores),
               "--at", f"vdd={VDD}", "--at", "bridge_scale=" + ",".join(str(scale) for scale in scales)]
    for setting in extra:
        command += ["--at", setting]
    print(" ".join(command), file=sys.stderr)
    process = subprocess.run(command, capture_output=True, text=True, timeout=3600)

    figures = {}
    for line in process.stdout.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) != corner:
            continue
        where = dict(item.split("=", 1) for item in match.group(2).split())
        if "bridge_scale" not in where:
            continue
        values = {}
        for item in match.group(3).split(","):
            name, _, value = item.strip().partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                pass
        figures[float(where["bridge_scale"])] = values
    if process.returncode != 0 and not figures:
        sys.stderr.write(process.stdout + process.stderr)
        raise SystemExit(f"bridge_sweep: signoff sim failed at {corner} (exit {process.returncode})")
    return figures


def cell(values, name, form):
    if values is None or name not in values:
        return "failed"
    return form % values[name]


def table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    for row in rows[1:]:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Bridge width sweep on the rect bench")
    parser.add_argument("scales", nargs="*", type=float, default=list(SCALES))
    parser.add_argument("--out", default="build/bridge_sweep")
    parser.add_argument("--table", help="also write the table to this file")
    parser.add_argument("-j", "--cores", type=int, default=2)
    arguments = parser.parse_args()

    widths = base_widths(CELL)
    results = {}
    for name, corner, extra in CASES:
        results[name] = run_case(corner, extra, arguments.scales, os.path.join(arguments.out, name), arguments.cores)

    # TABLE
    header = ["scale", "NMOS um", "PMOS um", "tt eta %", "tt vrect V", "ss_cold eta %", "ff_hot eta %",
              "2.06 mA avg V", "2.06 mA trough V", "verdict"]
    rows = [header]
    failed = False
    for scale in arguments.scales:
        found = {name: results[name].get(scale) for name, _, _ in CASES}
        etas = [found[name]["eta_pct"] for name in ("tt", "ss_cold", "ff_hot")
                if found[name] and "eta_pct" in found[name]]
        headroom = found["headroom"]
        if len(etas) < 3 or not headroom or "vrect_avg_v" not in headroom or "vrect_min_v" not in headroom:
            verdict = "failed run"
            failed = True
        elif headroom["vrect_avg_v"] < VRECT_AVG_MIN or headroom["vrect_min_v"] < VRECT_TROUGH_MIN:
            verdict = "headroom"
        elif min(etas) < ETA_MIN:
            verdict = "efficiency"
        else:
            verdict = "holds"
        rows.append([f"{scale:g}", f"{widths['nmos'] * scale:g}", f"{widths['pmos'] * scale:g}",
                     cell(found["tt"], "eta_pct", "%.1f"), cell(found["tt"], "vrect_avg_v", "%.3f"),
                     cell(found["ss_cold"], "eta_pct", "%.1f"), cell(found["ff_hot"], "eta_pct", "%.1f"),
                     cell(headroom, "vrect_avg_v", "%.3f"), cell(headroom, "vrect_min_v", "%.3f"), verdict])

    text = table(rows)
    print(text)
    if arguments.table:
        with open(arguments.table, "w") as stream:
            stream.write(text + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
