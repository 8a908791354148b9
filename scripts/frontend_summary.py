#!/usr/bin/env python3
"""Figures of one frontend run, with their units, from the post log that signoff sim leaves."""

import glob
import math
import os
import re
import sys

LINE = re.compile(r"^([a-z_]+) = (\S+)$")

# name: (label, unit)
FIGURES = {
    "rail_v": ("settled rail, mean of the last 40 carrier cycles", "V"),
    "rail_dev_pct": ("largest rail deviation from 1.20 V there, ripple included", "%"),
    "vout_peak_v": ("highest rail from carrier on", "V"),
    "vout_dip_mv": ("largest rail dip below its running peak before the release", "mV"),
    "t_rail_us": ("carrier on to rail within 2% for good", "us"),
    "t_release_us": ("carrier on to reset released", "us"),
    "release_margin_us": ("first release after the rail is within 2%", "us"),
    "vrect_max_v": ("highest rectified node from carrier on", "V"),
    "vrect_trough_v": ("lowest rectified node over the settled window", "V"),
    "vrect_ripple_mv": ("rectified node, peak to peak over the settled window", "mV"),
    "vrect_wobble_mv": ("peak to peak of its carrier-cycle mean", "mV"),
    "iq_ua": ("quiescent draw of the copy from vrect", "uA"),
}

# decimals printed for each unit: 0.1 mV on a rail figure in volts, 10 ns on a time in us
DECIMALS = {"V": 4, "%": 2, "mV": 1, "us": 2, "uA": 1}


class SummaryError(Exception):
    pass


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if not text:
                continue
            match = LINE.match(text)
            if not match:
                raise SummaryError(f"{path}:{number}: not a figure line: {text!r}")
            name, value = match.groups()
            if name not in FIGURES:
                raise SummaryError(f"{path}:{number}: unknown figure {name}")
            try:
                number_value = float(value)
            except ValueError:
                raise SummaryError(f"{path}:{number}: {name} is not a number: {value!r}")
            if not math.isfinite(number_value):
                raise SummaryError(f"{path}:{number}: {name} is not finite")
            figures[name] = number_value
    for needed in ("rail_v", "t_release_us", "vrect_trough_v"):
        if needed not in figures:
            raise SummaryError(f"{path}: no {needed}")
    return figures


def find_log(folder, bench):
    logs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "post.log")))
    if len(logs) != 1:
        raise SummaryError(f"{len(logs)} post logs of {bench} under {folder}, expected exactly one")
    return logs[0]


def main(arguments):
    if len(arguments) != 2:
        print("usage: frontend_summary.py FOLDER BENCH (the --out folder of signoff sim)", file=sys.stderr)
        return 2
    try:
        path = find_log(*arguments)
        figures = read_figures(path)
    except (OSError, SummaryError) as error:
        print(f"frontend_summary: {error}", file=sys.stderr)
        return 1

    print(f"{os.path.basename(os.path.dirname(path))}:")
    for name, value in figures.items():
        label, unit = FIGURES[name]
        print(f"  {label:<62} {value:10.{DECIMALS[unit]}f} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
