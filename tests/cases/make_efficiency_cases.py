#!/usr/bin/env python3
# Writes the efficiency_*.txt cases beside this script. Run it again after changing a case.
import math
import os

CARRIER_HZ = 13.56e6
PERIOD = 1.0 / CARRIER_HZ
STEPS_PER_CYCLE = 16
COLUMNS = ("time", "v(coil_p)", "i(vp)", "v(coil_n)", "i(vn)", "v(vrect)", "i(vload)")

# KNOWN ANSWER
# Terminals 0.9 V +- 1.2 V peak, 4 mA peak lagging by 0.3 rad: P_in = 1.2 * 4m * cos(0.3).
# vrect 1.8 V with 20 mV of ripple at twice the carrier into 1 kOhm: P_out = (1.8^2 + 0.02^2 / 2) / 1k.
V_COMMON = 0.9
V_PEAK = 1.2
I_PEAK = 4e-3
PHASE = 0.3
V_RECT = 1.8
V_RIPPLE = 0.02
R_LOAD = 1e3
P_IN = V_PEAK * I_PEAK * math.cos(PHASE)
P_OUT = (V_RECT ** 2 + V_RIPPLE ** 2 / 2) / R_LOAD
ETA_PCT = 100 * P_OUT / P_IN

# The record holds 0.35 cycle of start-up (vrect at 1.0 V) ahead of 20 whole cycles,
# so a window that reaches into it is off by more than 1%.
LEAD_CYCLES = 0.35
START = 2e-6


def times(cycles):
    stop = START + cycles * PERIOD
    step = PERIOD / STEPS_PER_CYCLE
    points, time, k = [], START, 0
    while time < stop - 1e-3 * step:
        points.append(time)
        time += step * (0.8 if k % 2 else 1.2)
        k += 1
    points.append(stop)
    return points


def sample(time, drift=0.0, lead=LEAD_CYCLES, window=20):
    angle = 2 * math.pi * CARRIER_HZ * (time - START)
    current = I_PEAK * math.sin(angle - PHASE)
    cycle = (time - START) / PERIOD
    if cycle < lead:
        vrect = 1.0
    else:
        vrect = V_RECT * (1 + drift * (cycle - lead) / window) + V_RIPPLE * math.cos(2 * angle)
    return [time, V_COMMON + V_PEAK * math.sin(angle), current,
            V_COMMON - V_PEAK * math.sin(angle), -current, vrect, vrect / R_LOAD]


def write(name, rows, header=COLUMNS):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
    with open(path, "w") as stream:
        stream.write(" ".join(header) + "\n")
        for row in rows:
            stream.write(row if isinstance(row, str) else " ".join("%.7g" % value for value in row))
            stream.write("\n")


def main():
    grid = times(20 + LEAD_CYCLES)
    known = [sample(time) for time in grid]
    write("efficiency_known.txt", known)

    swapped = [row[:2] + [-row[2]] + row[3:4] + [-row[4]] + row[5:] for row in known]
    write("efficiency_swapped.txt", swapped)

    garbled = [" ".join("%.7g" % value for value in row) for row in known]
    fields = garbled[len(garbled) // 2].split()
    fields[2] = "1.2.3"
    garbled[len(garbled) // 2] = " ".join(fields)
    write("efficiency_garbled.txt", garbled)

    write("efficiency_short.txt", [sample(time) for time in times(19.6)])

    # 3% drift of vrect across the window, up and down
    write("efficiency_rising.txt", [sample(time, drift=0.03) for time in grid])
    write("efficiency_falling.txt", [sample(time, drift=-0.03) for time in grid])


if __name__ == "__main__":
    main()
