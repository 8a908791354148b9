#!/usr/bin/env python3
"""Rail, reset and current figures from the frontend, step, line and amplitude benches' wrdata records."""

import bisect
import math
import os
import sys

CARRIER_HZ = 13.56e6
RAIL_V = 1.20
BAND = 0.02
RESET_HIGH_V = 0.6          # half the rail
TRIP_RISE_V = 1.13
WINDOW_CYCLES = 40
LINE_LOW_V = 1.70           # the line testbench holds its source here before the ramp
LINE_HIGH_V = 3.20          # a ramp that never gets near 3.3 V is no line sequence
RAMP_START_V = 0.02         # above LINE_LOW_V: the ramp has begun
SETTLE_S = 0.2e-6           # past the release edge before the rail is judged
QUIET_S = 3e-6              # settled stretch before the ramp, for the comparator
AMPLITUDE_STEP_V = 0.5      # least rise of the coil amplitude that counts as a step


class FigureError(Exception):
    pass


# READING
def read_record(path, names):
    """Return {name: [values]} and 'time' from wrdata rows 't a t b ...'."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    columns = {name: [] for name in ["time"] + names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise FigureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise FigureError(f"{path}:{number}: value not finite")
            time = values[0]
            if any(values[2 * index] != time for index in range(len(names))):
                raise FigureError(f"{path}:{number}: columns on different time points")
            if columns["time"] and time <= columns["time"][-1]:
                raise FigureError(f"{path}:{number}: time does not rise")
            columns["time"].append(time)
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(columns["time"]) < 100:
        raise FigureError(f"{path}: {len(columns['time'])} rows, too few")
    return columns


# WAVEFORM HELPERS
def mean_over(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear record between start and stop."""
    total = 0.0
    # Only the intervals that overlap [start, stop] add to the sum; bisect finds them in a sorted record.
    first = max(bisect.bisect_right(time, start) - 1, 0)
    last = min(bisect.bisect_left(time, stop), len(time) - 1)
    for index in range(first, last):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right <= left:
            continue
        value_left = interpolate(time, values, left, index)
        value_right = interpolate(time, values, right, index)
        total += 0.5 * (value_left + value_right) * (right - left)
    return total / (stop - start)


def interpolate(time, values, at, index):
    span = time[index + 1] - time[index]
    share = (at - time[index]) / span
    return values[index] + share * (values[index + 1] - values[index])


def crossings(time, values, level, rising):
    """Interpolated times where values pass level in the given direction."""
    found = []
    for index in range(len(time) - 1):
        before, after = values[index], values[index + 1]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def extreme(time, values, start, stop, pick):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise FigureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return pick(inside)


def steady_window(time, stop=None):
    stop = time[-1] if stop is None else stop
    start = stop - WINDOW_CYCLES / CARRIER_HZ
    if start < time[0]:
        raise FigureError("record shorter than the steady-state window")
    return start, stop


def largest_dip(time, values, start, stop):
    """Largest fall of values below their running peak between start and stop."""
    peak = None
    dip = 0.0
    for moment, value in zip(time, values):
        if moment < start:
            continue
        if moment > stop:
            break
        peak = value if peak is None else max(peak, value)
        dip = max(dip, peak - value)
    if peak is None:
        raise FigureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return dip


def carrier_on(time, envelope):
    rises = crossings(time, envelope, 1e-3, rising=True)
    if not rises:
        raise FigureError("the carrier never starts")
    return rises[0]


def cycle_wobble(time, values, start, stop):
    """Peak-to-peak of the one-carrier-cycle mean over a window."""
    period = 1 / CARRIER_HZ
    means = []
    left = start
    while left + period <= stop + 1e-15:
        means.append(mean_over(time, values, left, left + period))
        left += period / 4
    return max(means) - min(means)


def rail_after(time, vout, reset, settled):
    """Highest and lowest rail, its deviation from 1.20 V in percent and the lowest rst_n from settled on."""
    highest = extreme(time, vout, settled, time[-1], max)
    lowest = extreme(time, vout, settled, time[-1], min)
    deviation = 100 * max(highest - RAIL_V, RAIL_V - lowest) / RAIL_V
    return highest, lowest, deviation, extreme(time, reset, settled, time[-1], min)


# FRONTEND
def frontend(record):
    time = record["time"]
    vout, vrect, reset = record["vout"], record["vrect"], record["rst_n"]
    start_on = carrier_on(time, record["env"])
    gaps = crossings(time, record["env"], 0.5, rising=False)
    window_stop = gaps[0] if gaps else time[-1]
    start, stop = steady_window(time, window_stop if gaps else None)
    figures = {}

    # settled rail
    figures["rail_v"] = mean_over(time, vout, start, stop)
    deviation = max(abs(value - RAIL_V) for moment, value in zip(time, vout) if start <= moment <= stop)
    figures["rail_dev_pct"] = 100 * deviation / RAIL_V
    figures["vout_peak_v"] = extreme(time, vout, start_on, window_stop, max)
    figures["vrect_max_v"] = extreme(time, vrect, start_on, time[-1], max)
    figures["vrect_trough_v"] = extreme(time, vrect, start, stop, min)
    figures["vrect_ripple_mv"] = 1e3 * (extreme(time, vrect, start, stop, max) - figures["vrect_trough_v"])
    figures["vrect_wobble_mv"] = 1e3 * cycle_wobble(time, vrect, start, stop)

    # rail within 2% for good
    low, high = RAIL_V * (1 - BAND), RAIL_V * (1 + BAND)
    outside = [index for index, moment in enumerate(time)
               if moment <= window_stop and not low <= vout[index] <= high]
    if not outside or outside[-1] == len(time) - 1 or time[outside[-1] + 1] > window_stop:
        raise FigureError("rail not inside the 2% band at the end of the record")
    last = outside[-1]
    level = high if vout[last] > high else low
    settled = time[last] + (level - vout[last]) / (vout[last + 1] - vout[last]) * (time[last + 1] - time[last])
    figures["t_rail_us"] = 1e6 * (settled - start_on)

    # reset release
    releases = [moment for moment in crossings(time, reset, RESET_HIGH_V, rising=True) if moment <= window_stop]
    asserts = [moment for moment in crossings(time, reset, RESET_HIGH_V, rising=False) if moment <= window_stop]
    if not releases or (asserts and asserts[-1] > releases[-1]):
        raise FigureError("reset not released before the end of the record")
    figures["t_release_us"] = 1e6 * (releases[-1] - start_on)
    figures["release_margin_us"] = 1e6 * (releases[0] - settled)
    figures["vout_dip_mv"] = 1e3 * largest_dip(time, vout, start_on, releases[0])

    # quiescent draw of the copy
    # The copy is only placed at the quiescent point; elsewhere its meter reads exactly zero, and
    # iq_ua is left out rather than printed as a zero draw.
    if any(value != 0.0 for value in record["i_copy"]):
        current = mean_over(time, record["i_copy"], start, stop)
        if current < 0:
            raise FigureError(f"copy draws {current:.3g} A: negative, check the meter's sign")
        figures["iq_ua"] = 1e6 * current

    if gaps:
        figures.update(carrier_gap(record, gaps[0]))
    return figures


def carrier_gap(record, gap_start):
    """Reset during a carrier gap and its release afterwards."""
    time, vout, reset = record["time"], record["vout"], record["rst_n"]
    returns = [moment for moment in crossings(time, record["env"], 0.5, rising=True) if moment > gap_start]
    if not returns:
        raise FigureError("the carrier does not return after the gap")
    gap_end = returns[0]
    figures = {
        "gap_rst_max_v": extreme(time, reset, gap_start + 0.5e-6, gap_end, max),
        "gap_vout_peak_v": extreme(time, vout, gap_end, time[-1], max),
    }
    recovered = [moment for moment in crossings(time, vout, TRIP_RISE_V, rising=True) if moment > gap_start]
    releases = [moment for moment in crossings(time, reset, RESET_HIGH_V, rising=True) if moment > gap_end]

    # A reset that never fell has no release to time, so the delay figure is left out and its row fails.
    if not recovered or not releases:
        print("rail_figures: no rail recovery or no reset release after the gap; gap_release_delay_us not given",
              file=sys.stderr)
        return figures
    figures["gap_release_delay_us"] = 1e6 * (releases[0] - recovered[0])
    return figures


# STEP
def step(record):
    """Rail and reset through the load sequence 0.2, 2, 0.2, 2 mA and zero.

    The undershoot is read at the first step, the release peaks after the fall to 0.2 mA up to the
    second step and after the fall to zero to the end, and rst_n from the first step to the end."""
    time, vout, vrect, reset, load = (record[name] for name in ("time", "vout", "vrect", "rst_n", "i_load"))
    rises = crossings(time, load, 1.1e-3, rising=True)
    falls = crossings(time, load, 1.1e-3, rising=False)
    if not rises:
        raise FigureError("load step not found in the record")
    step_at = rises[0]
    start, stop = steady_window(time, step_at - 5e-9)
    before = mean_over(time, vout, start, stop)
    if not [moment for moment in falls if moment > step_at]:
        # A run for the undershoot alone ends after the first step; the rows that read the rest of
        # the sequence get no figure from it and fail.
        print("rail_figures: the load does not fall after the first step; only the undershoot is given",
              file=sys.stderr)
        return {
            "rail_before_step_v": before,
            "undershoot_mv": 1e3 * (before - extreme(time, vout, step_at, time[-1], min)),
        }
    release_at = min(moment for moment in falls if moment > step_at)
    again = [moment for moment in rises if moment > release_at]
    to_zero = [moment for moment in falls if again and moment > again[0]]
    if not to_zero:
        raise FigureError("second load step or its fall to zero not found in the record")
    again_at, zero_at = again[0], to_zero[0]
    lowest = extreme(time, vout, step_at, release_at, min)
    return {
        "rail_before_step_v": before,
        "undershoot_mv": 1e3 * (before - lowest),
        "rst_min_v": extreme(time, reset, step_at, time[-1], min),
        "release_peak_v": extreme(time, vout, release_at, again_at, max),
        "release_vrect_max_v": extreme(time, vrect, release_at, again_at, max),
        "release_zero_peak_v": extreme(time, vout, zero_at, time[-1], max),
        "release_zero_vrect_max_v": extreme(time, vrect, zero_at, time[-1], max),
    }


# LINE
def line(record):
    """Rail and reset while the source of the rectified node ramps and steps.

    The rail is judged from SETTLE_S after the first release of rst_n to the end, and the
    comparator output over the QUIET_S before the source leaves its hold level."""
    time, vout, reset, pull, source = (record[name] for name in ("time", "vout", "rst_n", "pull", "source"))
    releases = crossings(time, reset, RESET_HIGH_V, rising=True)
    if not releases:
        raise FigureError("reset not released in the record")
    starts = crossings(time, source, LINE_LOW_V + RAMP_START_V, rising=True)
    if not starts:
        raise FigureError(f"no line ramp from {LINE_LOW_V} V in the record")
    settled, ramp = releases[0] + SETTLE_S, starts[0]
    if settled > ramp - QUIET_S:
        raise FigureError(f"rail not settled {QUIET_S * 1e6:.3g} us before the ramp "
                          f"(released at {releases[0] * 1e6:.3g} us, ramp at {ramp * 1e6:.3g} us)")
    figures = {
        "line_settled_us": 1e6 * settled,
        "pull_settled_max_v": extreme(time, pull, ramp - QUIET_S, ramp, max),
    }
    if max(source) < LINE_HIGH_V:
        # A run for the comparator on the settled rail alone ends once the ramp has begun; the rows
        # that read the line sequence get no figure from it and fail.
        print(f"rail_figures: the source stays under {LINE_HIGH_V} V; only the settled comparator is given",
              file=sys.stderr)
        return figures
    highest, lowest, deviation, reset_low = rail_after(time, vout, reset, settled)
    figures.update({
        "line_vout_max_v": highest,
        "line_vout_min_v": lowest,
        "line_dev_pct": deviation,
        "line_rst_min_v": reset_low,
    })
    return figures


# AMPLITUDE
def amplitude(record):
    """Rail and reset while the coil amplitude steps up and back.

    The rail and rst_n are judged from SETTLE_S after the first release of rst_n to the end, and
    vrect from the step up to the end."""
    time, level, vrect, vout, reset = (record[name] for name in ("time", "level", "vrect", "vout", "rst_n"))
    releases = crossings(time, reset, RESET_HIGH_V, rising=True)
    if not releases:
        raise FigureError("reset not released in the record")
    base, top = level[0], max(level)
    if top - base < AMPLITUDE_STEP_V:
        raise FigureError(f"no amplitude step of {AMPLITUDE_STEP_V} V or more above the first level in the record")
    middle = (base + top) / 2
    step_up = crossings(time, level, middle, rising=True)[0]
    steps_back = [moment for moment in crossings(time, level, middle, rising=False) if moment > step_up]
    if not steps_back:
        raise FigureError("the amplitude does not step back in the record")
    settled = releases[0] + SETTLE_S
    if settled > step_up:
        raise FigureError(f"rail not settled before the amplitude step "
                          f"(released at {releases[0] * 1e6:.3g} us, step at {step_up * 1e6:.3g} us)")
    highest, lowest, deviation, reset_low = rail_after(time, vout, reset, settled)
    return {
        "amplitude_settled_us": 1e6 * settled,
        "amplitude_vout_max_v": highest,
        "amplitude_vout_min_v": lowest,
        "amplitude_rail_dev_pct": deviation,
        "amplitude_rst_min_v": reset_low,
        "amplitude_vrect_max_v": extreme(time, vrect, step_up, time[-1], max),
    }


BENCHES = {
    "frontend": (["env", "vout", "vrect", "rst_n", "i_copy", "i_load"], frontend),
    "step": (["env", "vout", "vrect", "rst_n", "i_load"], step),
    "line": (["source", "vrect", "vout", "rst_n", "pull"], line),
    "amplitude": (["level", "vrect", "vout", "rst_n"], amplitude),
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES:
        print("usage: rail_figures.py frontend|step|line|amplitude FILE (relative to $SIGNOFF_DIR when set)", file=sys.stderr)
        return 2
    names, measure = BENCHES[arguments[0]]
    folder = os.environ.get("SIGNOFF_DIR", "")
    path = os.path.join(folder, arguments[1]) if folder and not os.path.isabs(arguments[1]) else arguments[1]
    try:
        figures = measure(read_record(path, names))
    except FigureError as error:
        print(f"rail_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
