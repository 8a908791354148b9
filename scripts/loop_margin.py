#!/usr/bin/env python3
"""Phase margin at the last unity-gain crossing of a loop gain written by ngspice's wrdata."""

import cmath
import math
import os
import sys


class MarginError(Exception):
    pass


def read_loop(path):
    """Return [(frequency, complex T)] from 'f re f im' (wrdata) or 'f re im' rows."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no such file")
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MarginError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if len(values) == 4 and math.isclose(values[0], values[2], rel_tol=1e-9):
                frequency, real, imag = values[0], values[1], values[3]
            elif len(values) == 3:
                frequency, real, imag = values
            else:
                raise MarginError(f"{path}:{number}: expected 'f re im' or 'f re f im': {line.strip()!r}")
            if not all(math.isfinite(value) for value in (frequency, real, imag)) or frequency <= 0:
                raise MarginError(f"{path}:{number}: bad value")
            if points and frequency <= points[-1][0]:
                raise MarginError(f"{path}:{number}: frequency does not rise")
            points.append((frequency, complex(real, imag)))
    if len(points) < 10:
        raise MarginError(f"{path}: {len(points)} points, too few for a loop gain")
    return points


def unwrapped_phase(points):
    phases = []
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def margin(points):
    """Return (phase margin in degrees, crossing frequency) at the last unity crossing."""
    phases = unwrapped_phase(points)

    # negative feedback: T real and positive well below crossover
    if not -135 < phases[0] < 45:
        raise MarginError(f"low-frequency phase {phases[0]:.1f} deg: not a negative-feedback loop gain")
    if abs(points[0][1]) <= 1:
        raise MarginError("loop gain below 1 at the lowest frequency: no crossing")
    if abs(points[-1][1]) >= 1:
        raise MarginError("loop gain still above 1 at the highest frequency: crossing not reached")

    last = None
    for index in range(len(points) - 1):
        above = abs(points[index][1]) >= 1
        below_next = abs(points[index + 1][1]) < 1
        if above and below_next:
            last = index

    # interpolate on log frequency and dB
    f0, t0 = points[last]
    f1, t1 = points[last + 1]
    db0, db1 = 20 * math.log10(abs(t0)), 20 * math.log10(abs(t1))
    share = db0 / (db0 - db1)
    frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    phase = phases[last] + share * (phases[last + 1] - phases[last])
    return 180 + phase, frequency


def main(arguments):
    if not arguments:
        print("usage: loop_margin.py FILE [FILE ...] (relative to $SIGNOFF_DIR when set)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", "")
    status = 0
    for name in arguments:
        path = os.path.join(folder, name) if folder and not os.path.isabs(name) else name
        label = os.path.splitext(os.path.basename(name))[0]
        try:
            phase_margin, frequency = margin(read_loop(path))
        except MarginError as error:
            print(f"loop_margin: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"pm_deg = {phase_margin:.2f}")
        print(f"{label}_pm_deg = {phase_margin:.2f}")
        print(f"{label}_fc_mhz = {frequency / 1e6:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
