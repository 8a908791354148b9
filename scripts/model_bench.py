#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import efficiency  # noqa: E402
import mim_count  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/bridge_equations.sv", "model/model_parameters.sv", "model/rectifier_model.sv",
                 "model/limiter_model.sv", "model/regulator_model.sv", "model/babrect_model.sv"]
POINTS_SOURCE = "benches/model_points.sv"

# compare points: name, testbench, amplitude (V), resistor on vrect (Ohm, 0 for none)
POINTS = [
    ("2v5_1k", "rect", 2.5, 1000.0),
    ("2v5_330", "rect", 2.5, 330.0),
    ("3v0_1k", "rect", 3.0, 1000.0),
    ("4v0_open", "clamp", 4.0, 0.0),
]

# DC SWEEP FIGURES
DRAIN_VOLTS = 0.05                      # drain drop of the ON sweeps in model_bridge.sp
DRIVE_GRID = [1.0 + 0.1 * k for k in range(26)]
DRAIN_GRID = [0.5 + 0.25 * k for k in range(13)]
CLAMP_CURRENTS = (2e-3, 20e-3)          # A; the clamp's straight line passes through both
DROPOUT_FRACTION = 0.01                 # rail fall that defines the dropout

# NO-LOAD RUN
# The rect testbench at an amplitude that none of the compare points uses. The resistor of 1 GOhm
# stands for an open vrect (2 nA), so the closure's load term vanishes and VRECT / Voc is k_open.
NO_LOAD_VOLTS = 2.5
NO_LOAD_OHMS = 1e9
K_OPEN_RANGE = (0.6, 0.8)               # pi/4 (0.785) is the ideal bridge's ratio

# ASSUMED SOURCE
# the coil of the source model in benches/coil.inc; the reservoir is read from its array
COIL_HENRY = 1.0e-6
COIL_Q = 20.0
CARRIER_HZ = 13.56e6
RESERVOIR_CELLS = "cells/capacitor_arrays.spice"


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                        r"undefined parameter|unable to open", re.I)


class BenchError(Exception):
    pass


def reservoir_farad():
    """Typical capacitance of the reservoir array, from its plates and the kit's cap_cmim figures."""
    try:
        plates = mim_count.flatten(mim_count.read_netlists([os.path.join(ROOT, RESERVOIR_CELLS)]), "reservoir")
    except mim_count.CountError as error:
        raise BenchError(f"reservoir: {error}")
    return sum(mim_count.plate_capacitance(plate) for plate in plates) * 1e-12


# FILES
def read_table(path, columns):
    """A wrdata file with a header line; returns {column: [values]} for the wanted columns."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise BenchError(f"{path} holds {max(0, len(lines) - 1)} rows")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot parse '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value is not finite")
        for name in columns:
            table[name].append(values[names.index(name)])
    return table


def printed(log_text, name):
    """A value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.M)
    if not found:
        raise BenchError(f"the log has no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:g} lies outside the sweep {xs[0]:g} to {xs[-1]:g}")
    for k in range(1, len(xs)):
        if xs[k] >= x:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    return ys[-1]


def crossing(xs, ys, level):
    """First x where ys reaches level, linear between samples."""
    for k in range(1, len(xs)):
        if (ys[k - 1] - level) * (ys[k] - level) <= 0 and ys[k] != ys[k - 1]:
            return xs[k - 1] + (level - ys[k - 1]) * (xs[k] - xs[k - 1]) / (ys[k] - ys[k - 1])
    raise BenchError(f"the record never reaches {level:g}")


# MEASUREMENTS
def on_resistance(drive, current, grid, drain=DRAIN_VOLTS):
    """r_on = drain drop over current, at each gate drive of the grid."""
    table = []
    for volts in grid:
        amperes = interpolate(drive, current, volts)
        if amperes <= 0:
            raise BenchError(f"ON current {amperes:.3g} A at {volts:.2f} V is not positive (swapped sign?)")
        table.append((volts, drain / amperes))
    return table


def off_resistance(voltage, current, grid):
    table = []
    for volts in grid:
        amperes = interpolate(voltage, current, volts)
        if amperes <= 0:
            raise BenchError(f"OFF current {amperes:.3g} A at {volts:.2f} V is not positive (swapped sign?)")
        table.append((volts, volts / amperes))
    return table


def threshold(drive, current, drain=DRAIN_VOLTS):
    """Linear extrapolation at the peak transconductance, less half the drain drop."""
    if len(drive) < 5:
        raise BenchError("the threshold sweep has fewer than 5 points")
    slopes = [(current[k + 1] - current[k - 1]) / (drive[k + 1] - drive[k - 1]) for k in range(1, len(drive) - 1)]
    peak = max(range(len(slopes)), key=lambda k: slopes[k])
    if slopes[peak] <= 0:
        raise BenchError("the threshold sweep has no rising current (swapped sign?)")
    k = peak + 1
    return drive[k] - current[k] / slopes[peak] - drain / 2


def clamp_line(vrect, shunt, currents=CLAMP_CURRENTS):
    """Level and slope of the straight line through the clamp at two shunt currents."""
    low, high = (crossing(vrect, shunt, amperes) for amperes in currents)
    slope = (high - low) / (currents[1] - currents[0])
    if slope <= 0:
        raise BenchError(f"clamp voltage falls with current ({low:.4f} V, then {high:.4f} V)")
    return low - slope * currents[0], slope


def no_load_ratio(path, amplitude, sane=K_OPEN_RANGE):
    """Settled VRECT of a no-load rect record over the coil's open-circuit amplitude."""
    try:
        vrect = efficiency.efficiency(efficiency.read_wave(path))["vrect_late"]
    except efficiency.MeasurementError as error:
        raise BenchError(f"no-load rect run: {error}")
    ratio = vrect / amplitude
    if not sane[0] <= ratio <= sane[1]:
        raise BenchError(f"no-load ratio {ratio:.4f} ({vrect:.4f} V at {amplitude:g} V) lies outside "
                         f"{sane[0]:g} to {sane[1]:g}")
    return ratio


def dropout(time, vrect, vout, rail, start, fraction=DROPOUT_FRACTION):
    """vrect less vout where the rail, after start, first falls by fraction of its value."""
    first = next(k for k, moment in enumerate(time) if moment >= start)
    when = crossing(time[first:], vout[first:], rail * (1 - fraction))
    return interpolate(time, vrect, when) - interpolate(time, vout, when)


# DECKS
def header_lines(path, vdd):
    with open(path) as stream:
        lines = stream.read().splitlines()
    kept = [line for line in lines if not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(kept) == len(lines):
        raise BenchError(f"{path} sets no vdd")
    return kept + [f".param vdd={vdd}"]


def cell_names(netlist):
    with open(netlist) as stream:
        return set(re.findall(r"^\s*\.subckt\s+(\S+)", stream.read(), re.M | re.I))


def assemble(deck, header, netlist, vdd, params=None):
    """A committed deck with the corner's header and netlist, its own copies of the listed cells dropped."""
    params = dict(params or {})
    cells = cell_names(netlist)
    with open(os.path.join(ROOT, deck)) as stream:
        lines = stream.read().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = include.group(1).strip("'\"")
            name = os.path.splitext(os.path.basename(path))[0]
            if not (path.startswith("cells/") and name in cells):
                body.append(f".include {os.path.join(ROOT, path)}")
            continue
        assignment = re.match(r"(\s*\.param\s+)(.*)", line, re.I)
        if assignment:
            pairs = re.findall(r"(\w+)\s*=\s*(\S+)", assignment.group(2))
            pairs = [(name, params.pop(name, value)) for name, value in pairs]
            line = assignment.group(1) + " ".join(f"{name}={value}" for name, value in pairs)
        body.append(line)
    if params:
        raise BenchError(f"{deck} has no parameter {', '.join(params)}")
    return "\n".join([lines[0]] + header_lines(header, vdd) + [f".include {netlist}"] + body) + "\n"


def ngspice(name, text, folder):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as stream:
        stream.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    with open(log, "w") as stream:
        stream.write(done.stdout)
    bad = [line for line in done.stdout.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice {name}: exit {done.returncode}; {'; '.join(bad[:3])}")
    return done.stdout


# MODEL
def run_model(points, params_file, folder):
    """Icarus on the model at the given points; returns {name: {figure: value}}."""
    points_file = os.path.join(folder, "model_points.txt")
    out_file = os.path.join(folder, "model_results.txt")
    with open(points_file, "w") as stream:
        for point in points:
            stream.write(" ".join(str(field) for field in point) + "\n")
    program = os.path.join(folder, "model_points.vvp")
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES + [POINTS_SOURCE]]
    steps = [["iverilog", "-g2012", "-o", program] + sources,
             ["vvp", "-n", program, f"+model_params={params_file}", f"+points={points_file}", f"+out={out_file}"]]
    for command in steps:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        # Icarus can report a runtime error and still exit 0.
        if done.returncode != 0 or re.search(r"error|fatal", done.stdout, re.I):
            raise BenchError(f"{command[0]}: exit {done.returncode}; {done.stdout.strip()[-400:]}")
    results = {}
    with open(out_file) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) < 3 or len(fields) % 2 == 0:
                raise BenchError(f"model output line '{line.strip()}' is garbled")
            values = {fields[k]: float(fields[k + 1]) for k in range(1, len(fields), 2)}
            if not all(math.isfinite(value) for value in values.values()):
                raise BenchError(f"model output for {fields[0]} is not finite")
            results[fields[0]] = values
    missing = [point[0] for point in points if point[0] not in results]
    if missing:
        raise BenchError(f"the model gave nothing for {', '.join(missing)}")
    return results


def agreement(model, transistors):
    """Signed error of the model's VRECT at each point, in percent of the transistors', and the largest magnitude."""
    if not transistors or set(model) != set(transistors):
        raise BenchError("model and transistor points differ")
    errors = {}
    for name, figures in transistors.items():
        if figures["vrect_v"] <= 0:
            raise BenchError(f"transistor VRECT at {name} is not positive")
        errors[name] = 100 * (model[name]["vrect_v"] - figures["vrect_v"]) / figures["vrect_v"]
    return errors, max(abs(error) for error in errors.values())


def write_parameters(path, figures, corner):
    lines = [f"# model figures at {corner}, from the DC sweeps and block testbenches of scripts/model_bench.py"]
    for name in ("r_n_on", "r_p_on"):
        lines += [f"{name} {volts:.3f} {ohms:.6g}" for volts, ohms in figures[name]]
    for name in ("r_n_off", "r_p_off"):
        lines += [f"{name} {volts:.3f} {ohms:.6g}" for volts, ohms in figures[name]]
    for name in ("v_th", "r_coil", "l_coil", "k_open", "c_reservoir", "v_clamp", "r_clamp", "v_rail", "v_dropout",
                 "i_quiescent"):
        lines.append(f"{name} {figures[name]:.6g}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# BENCH
def block_figures(header, netlist, folder, vdd):
    figures = {}

    # bridge devices
    ngspice("model_bridge", assemble("benches/model_bridge.sp", header, netlist, vdd), folder)
    sweep = read_table(os.path.join(folder, "model_bridge.txt"),
                       ["v-sweep", "i_n_on", "i_p_on", "i_n_off", "i_p_off"])
    volts = sweep["v-sweep"]
    figures["r_n_on"] = on_resistance(volts, sweep["i_n_on"], DRIVE_GRID)
    figures["r_p_on"] = on_resistance(volts, sweep["i_p_on"], DRIVE_GRID)
    figures["r_n_off"] = off_resistance(volts, sweep["i_n_off"], DRAIN_GRID)
    figures["r_p_off"] = off_resistance(volts, sweep["i_p_off"], DRAIN_GRID)
    figures["v_th_n"] = threshold(volts, sweep["i_n_on"])
    figures["v_th_p"] = threshold(volts, sweep["i_p_on"])
    figures["v_th"] = max(figures["v_th_n"], figures["v_th_p"])

    # limiter
    ngspice("model_limiter", assemble("benches/model_limiter.sp", header, netlist, vdd), folder)
    clamp = read_table(os.path.join(folder, "model_limiter.txt"), ["v(vrect)", "i_shunt"])
    figures["v_clamp"], figures["r_clamp"] = clamp_line(clamp["v(vrect)"], clamp["i_shunt"])

    # regulator
    log = ngspice("model_regulator", assemble("benches/model_regulator.sp", header, netlist, vdd), folder)
    figures["v_rail"] = printed(log, "v_rail")
    figures["i_quiescent"] = printed(log, "i_quiescent")
    rail = read_table(os.path.join(folder, "model_regulator.txt"), ["time", "v(vrect)", "v(vout)"])
    figures["v_dropout"] = dropout(rail["time"], rail["v(vrect)"], rail["v(vout)"], printed(log, "v_loaded"), 40e-6)

    # no-load conversion
    ngspice("rect_no_load", assemble("benches/rect.sp", header, netlist, NO_LOAD_VOLTS, {"rload": NO_LOAD_OHMS}),
            folder)
    wave = os.path.join(folder, "rect_wave_no_load.txt")
    os.replace(os.path.join(folder, "rect_wave.txt"), wave)
    figures["k_open"] = no_load_ratio(wave, NO_LOAD_VOLTS)

    # source model
    figures["l_coil"] = COIL_HENRY
    figures["r_coil"] = 2 * math.pi * CARRIER_HZ * COIL_HENRY / COIL_Q
    figures["c_reservoir"] = reservoir_farad()
    return figures


def transistor_points(header, netlist, folder):
    results = {}
    for name, bench, amplitude, resistor in POINTS:
        if bench == "rect":
            ngspice(f"rect_{name}", assemble("benches/rect.sp", header, netlist, amplitude, {"rload": resistor}), folder)
            wave = efficiency.read_wave(os.path.join(folder, "rect_wave.txt"))
            try:
                figures = efficiency.efficiency(wave)
            except efficiency.MeasurementError as error:
                raise BenchError(f"rect at {name}: {error}")
            results[name] = {"vrect_v": figures["vrect_late"], "eta": figures["eta_pct"] / 100}
            os.replace(os.path.join(folder, "rect_wave.txt"), os.path.join(folder, f"rect_wave_{name}.txt"))
        else:
            log = ngspice(f"clamp_{name}", assemble("benches/clamp.sp", header, netlist, amplitude), folder)
            results[name] = {"vrect_v": printed(log, "vrect_end_v")}
    return results


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            print(f"model_bench: {name} is not set", file=sys.stderr)
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        figures = block_figures(header, netlist, folder, os.environ["SIGNOFF_VDD"])
        params_file = os.path.join(folder, "model_params.txt")
        write_parameters(params_file, figures, os.environ["SIGNOFF_CORNER"])
        model = run_model([(name, "bridge" if bench == "rect" else "clamp", amplitude, resistor)
                           for name, bench, amplitude, resistor in POINTS], params_file, folder)
        transistors = transistor_points(header, netlist, folder)
    except (BenchError, efficiency.MeasurementError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for name in ("v_th_n", "v_th_p", "v_clamp", "v_rail", "v_dropout"):
        print(f"{name}_v = {figures[name]:.4f}")
    print(f"r_clamp_ohm = {figures['r_clamp']:.4f}")
    print(f"k_open = {figures['k_open']:.4f}")
    print(f"i_quiescent_ua = {1e6 * figures['i_quiescent']:.2f}")
    for label, volts in (("1v8", 1.8), ("2v8", 2.8)):
        r_on = sum(interpolate(*zip(*figures[name]), volts) for name in ("r_n_on", "r_p_on"))
        print(f"r_on_pair_{label}_ohm = {r_on:.3f}")
    errors, worst = agreement(model, transistors)
    for name, _, _, _ in POINTS:
        print(f"vrect_model_{name}_v = {model[name]['vrect_v']:.4f}")
        print(f"vrect_transistor_{name}_v = {transistors[name]['vrect_v']:.4f}")
        print(f"vrect_err_{name}_pct = {errors[name]:.3f}")
        if "eta" in transistors[name]:
            print(f"eta_model_{name}_pct = {100 * model[name]['eta']:.2f}")
            print(f"eta_transistor_{name}_pct = {100 * transistors[name]['eta']:.2f}")
    print(f"vrect_err_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
