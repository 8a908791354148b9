#!/usr/bin/env python3
import math
import os
import sys

CARRIER_HZ = 13.56e6
CYCLES = 20
SAMPLES_PER_CYCLE = 10
SETTLE_TOLERANCE = 0.01
WAVE_FILE = "rect_wave.txt"
COLUMNS = ("time", "v(coil_p)", "i(vp)", "v(coil_n)", "i(vn)", "v(vrect)", "i(vload)")


class MeasurementError(Exception):
    pass


def read_wave(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    # HEADER
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in the header")
    index = {name: names.index(name) for name in COLUMNS}

    # ROWS
    wave = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot parse '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        for name in COLUMNS:
            wave[name].append(values[index[name]])

    times = wave["time"]
    if len(times) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    for number in range(1, len(times)):
        if times[number] <= times[number - 1]:
            raise MeasurementError(f"{path}:{number + 2}: time does not increase")
    return wave


def window(times, cycles=CYCLES, carrier_hz=CARRIER_HZ):
    period = 1.0 / carrier_hz
    stop = times[-1]
    start = stop - cycles * period
    if start < times[0]:
        have = (stop - times[0]) / period
        raise MeasurementError(f"record holds {have:.2f} carrier cycles, {cycles} needed")

    # Coarse sampling aliases the switching edges, so it is refused.
    first = next(k for k, time in enumerate(times) if time > start)
    widest = max(times[k] - times[k - 1] for k in range(first, len(times)))
    if widest > period / SAMPLES_PER_CYCLE:
        raise MeasurementError(f"time step {widest:.3g} s is coarser than 1/{SAMPLES_PER_CYCLE} of a carrier cycle")
    return start, stop


def mean(times, values, start, stop):
    total = 0.0
    for k in range(1, len(times)):
        left, right = times[k - 1], times[k]
        if right <= start or left >= stop:
            continue
        slope = (values[k] - values[k - 1]) / (right - left)
        low, high = max(left, start), min(right, stop)
        value_low = values[k - 1] + slope * (low - left)
        value_high = values[k - 1] + slope * (high - left)
        total += 0.5 * (value_low + value_high) * (high - low)
    return total / (stop - start)


def efficiency(wave, cycles=CYCLES, carrier_hz=CARRIER_HZ):
    times = wave["time"]
    start, stop = window(times, cycles, carrier_hz)

    # TERMINAL AND LOAD POWER
    power_in = [vp * ip + vn * im for vp, ip, vn, im in
                zip(wave["v(coil_p)"], wave["i(vp)"], wave["v(coil_n)"], wave["i(vn)"])]
    power_out = [v * i for v, i in zip(wave["v(vrect)"], wave["i(vload)"])]
    p_in = mean(times, power_in, start, stop)
    p_out = mean(times, power_out, start, stop)
    if p_in <= 0:
        raise MeasurementError(f"input power {p_in:.4g} W is not positive (swapped current sign?)")

    # STEADY STATE
    middle = start + (cycles // 2) / carrier_hz
    early = mean(times, wave["v(vrect)"], start, middle)
    late = mean(times, wave["v(vrect)"], middle, stop)
    if abs(late - early) > SETTLE_TOLERANCE * abs(late):
        raise MeasurementError(f"vrect not settled: {early:.4f} V then {late:.4f} V over the window")

    eta = 100.0 * p_out / p_in
    if not 0.0 <= eta <= 100.0:
        raise MeasurementError(f"efficiency {eta:.2f}% is outside 0 to 100%")
    return {"eta_pct": eta, "p_in": p_in, "p_out": p_out, "vrect_early": early, "vrect_late": late}


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], WAVE_FILE)
    else:
        print("efficiency: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        result = efficiency(read_wave(path))
    except MeasurementError as error:
        print(f"efficiency: {error}", file=sys.stderr)
        return 1
    print(f"p_in_mw = {1e3 * result['p_in']:.4f}")
    print(f"p_out_mw = {1e3 * result['p_out']:.4f}")
    print(f"eta_pct = {result['eta_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
