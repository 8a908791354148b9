#!/usr/bin/env python3
import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

ROOT = model_bench.ROOT
CONFIG = "signoff/babrect.toml"
AMPLITUDES = [2.5, 2.75, 3.0, 3.25, 3.5, 3.75, 4.0]
LOADS = [100.0 * 10 ** (k / 8) for k in range(25)]              # 100 Ohm to 100 kOhm
TABLE_LOADS = [100, 220, 470, 1000, 2200, 4700, 10000, 22000, 47000, 100000]
CURVE_LOADS = [100, 330, 1000, 3300, 10000, 33000, 100000]      # transistor points of the load curves
MAP_POINTS = [(2.5, 330), (3.0, 1000), (3.5, 4700)]              # transistor points on the map
OPTIMUM_AMPLITUDES = [2.5, 3.0, 4.0]
CLOSURES = {"coil": "series-tuned coil (current-fed)", "stiff": "stiff source (Table II)"}


# RUNS
def signoff(bench, out, *conditions):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--out", os.path.relpath(out, ROOT)]
    for condition in conditions:
        command += ["--at", condition]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # exit 1 is a missed row, which light loads give on the rect testbench's efficiency rows
    if done.returncode not in (0, 1) or re.search(r"exited with|not measured|gave no value|SIGNOFF ERROR", done.stdout):
        raise BenchError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}")
    return " ".join(command)


def model_parameters(out):
    command = signoff("model", out)
    found = glob.glob(os.path.join(out, "spec", "model", "*", "model_params.txt"))
    if len(found) != 1:
        raise BenchError(f"the model run left {len(found)} parameter files under {out}")
    with open(os.path.join(os.path.dirname(found[0]), "command.log")) as stream:
        printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stream.read(), re.M)}
    return found[0], printed, command


def last_param(text, name):
    found = re.findall(rf"^\.param\s+{name}=(\S+)", text, re.M)
    if not found:
        raise BenchError(f"a rect deck sets no {name}")
    return float(found[-1].rstrip("kK")) * (1e3 if found[-1][-1] in "kK" else 1)


def rect_points(out, amplitude, loads):
    """Transistor VRECT, output power and efficiency of the rect testbench at each load."""
    command = signoff("rect", out, f"vdd={amplitude}", "rload=" + ",".join(f"{load:g}" for load in loads))
    points = {}
    for folder in glob.glob(os.path.join(out, "spec", "rect", "*")):
        with open(os.path.join(folder, "run.sp")) as stream:
            deck = stream.read()
        with open(os.path.join(folder, "run.log")) as stream:
            vrect = model_bench.printed(stream.read(), "vrect_avg_v")
        with open(os.path.join(folder, "post.log")) as stream:
            post = stream.read()
        points[last_param(deck, "rload")] = {"vrect_v": vrect, "p_out_w": 1e-3 * model_bench.printed(post, "p_out_mw"),
                                             "eta": model_bench.printed(post, "eta_pct") / 100}
    missing = [load for load in loads if not any(abs(found - load) < 1e-4 * load for found in points)]
    if missing:
        raise BenchError(f"rect gave no figures at {missing}")
    return {load: points[min(points, key=lambda found: abs(found - load))] for load in loads}, command


def model_points(params_file, points, folder):
    os.makedirs(folder, exist_ok=True)
    return model_bench.run_model(points, params_file, folder)


# RECORD
def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    tree = "with uncommitted changes" if dirty.stdout.strip() else "on a clean tree"
    return f"commit {commit.stdout.strip()} {tree}, {datetime.date.today().isoformat()}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def edge(value):
    """A searched load, marked where it lies at the end of the 10 Ohm to 1 MOhm range."""
    return ohms(value) + (" (edge)" if value >= 1.0e6 or value <= 10.0 else "")


def ohms(value):
    return f"{value / 1e3:g} k" if value >= 1e3 else f"{value:g}"


# EFFICIENCY MAP
def efficiency_map(out, doc):
    made = provenance()
    params_file, bench, bench_command = model_parameters(os.path.join(out, "bench"))
    points = [(f"{closure}_{a:g}_{r:.6g}", closure, a, r) for closure in CLOSURES for a in AMPLITUDES for r in LOADS]
    points += [(f"{closure}_{a:g}_{r:.6g}", closure, a, r) for closure in CLOSURES for a in AMPLITUDES
               for r in TABLE_LOADS + CURVE_LOADS]
    points += [(f"{closure}_{a:g}_{r:.6g}", closure, a, r) for closure in CLOSURES for a, r in MAP_POINTS]
    points = list({point[0]: point for point in points}.values())
    model = model_points(params_file, points, os.path.join(out, "model"))
    curves = {}
    commands = [bench_command]
    for amplitude in (2.5, 4.0):
        curves[amplitude], command = rect_points(os.path.join(out, f"rect_{amplitude:g}"), amplitude, CURVE_LOADS)
        commands.append(command)
    spots = {}
    for amplitude, load in MAP_POINTS:
        if amplitude in curves and load in curves[amplitude]:
            spots[(amplitude, load)] = curves[amplitude][load]
            continue
        found, command = rect_points(os.path.join(out, f"rect_{amplitude:g}_{load:g}"), amplitude, [load])
        spots[(amplitude, load)] = found[load]
        commands.append(command)

    def eta(closure, amplitude, load):
        return model[f"{closure}_{amplitude:g}_{load:.6g}"]["eta"]

    lines = ["..", "   Generated by scripts/model_sweeps.py (make efficiency-map). Do not edit.", "",
             "Efficiency map", "==============", "",
             f"Made by ``make efficiency-map`` at {made}. Model figures come from the real-number model "
             "with the parameters of one run of the model testbench at tt (extracted rectifier and limiter, "
             "schematic regulator blocks); transistor figures come from the rect testbench on the extracted "
             "rectifier at tt. Commands:", ""]
    lines += [f"- ``{command}``" for command in commands] + [""]
    lines += ["Bridge efficiency (output power over power into the terminals) in percent, model, tt.", ""]
    for closure, title in CLOSURES.items():
        lines += [title[0].upper() + title[1:], "-" * len(title), ""]
        header = ["Voc (V)"] + [ohms(load) for load in TABLE_LOADS]
        rows = [[f"{a:g}"] + [f"{100 * eta(closure, a, load):.1f}" for load in TABLE_LOADS] for a in AMPLITUDES]
        lines += rst_table(header, rows)
    lines += ["Model against the transistors", "-----------------------------", "",
              "Efficiency in percent at the transistor points (rect testbench, tt). The difference is the model's "
              "figure less the transistors', in points.", ""]
    rows = []
    measured = {}
    for amplitude, points_here in curves.items():
        measured.update({(amplitude, load): figures for load, figures in points_here.items()})
    measured.update(spots)
    for (amplitude, load), figures in sorted(measured.items()):
        coil, stiff = 100 * eta("coil", amplitude, load), 100 * eta("stiff", amplitude, load)
        rows.append([f"{amplitude:g}", ohms(load), f"{100 * figures['eta']:.1f}", f"{coil:.1f}",
                     f"{coil - 100 * figures['eta']:+.1f}", f"{stiff:.1f}", f"{stiff - 100 * figures['eta']:+.1f}",
                     f"{figures['vrect_v']:.3f}", f"{model[f'coil_{amplitude:g}_{load:.6g}']['vrect_v']:.3f}"])
    lines += rst_table(["Voc (V)", "load (Ohm)", "transistors", "coil", "difference", "stiff", "difference",
                        "VRECT transistors (V)", "VRECT coil (V)"], rows)
    lines += [f"The model testbench's own points at tt: VRECT error {bench['vrect_err_pct']:.2f}% at worst "
              f"(row model_agreement).", ""]
    lines += [".. image:: plots/efficiency_map.png", "", ".. image:: plots/efficiency_load.png", ""]
    os.makedirs(os.path.join(doc, "plots"), exist_ok=True)
    with open(os.path.join(doc, "efficiency_map.rst"), "w") as stream:
        stream.write("\n".join(lines))
    plot_map(model, spots, os.path.join(doc, "plots", "efficiency_map.png"))
    plot_load(model, curves, os.path.join(doc, "plots", "efficiency_load.png"))


def plot_map(model, spots, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.4), sharey=True, layout="constrained")
    for axis, (closure, title) in zip(axes, CLOSURES.items()):
        grid = [[100 * model[f"{closure}_{a:g}_{r:.6g}"]["eta"] for r in LOADS] for a in AMPLITUDES]
        contour = axis.contourf(LOADS, AMPLITUDES, grid, levels=list(range(0, 101, 5)), cmap="viridis")
        lines = axis.contour(LOADS, AMPLITUDES, grid, levels=[20, 40, 60, 80, 90, 95], colors="white", linewidths=0.6)
        axis.clabel(lines, fmt="%d%%", fontsize=7)
        for (amplitude, load), figures in spots.items():
            error = 100 * (model[f"{closure}_{amplitude:g}_{load:.6g}"]["eta"] - figures["eta"])
            axis.plot(load, amplitude, "o", color="red", markersize=5)
            axis.annotate(f"{100 * figures['eta']:.0f}% ({error:+.0f})", (load, amplitude), fontsize=8,
                          color="red", xytext=(4, 4), textcoords="offset points",
                          bbox={"boxstyle": "round,pad=0.1", "facecolor": "white", "alpha": 0.8, "linewidth": 0})
        axis.set_xscale("log")
        axis.set_title(f"Model, {title}, tt", fontsize=9)
        axis.set_xlabel("load on VRECT (Ohm)")
    axes[0].set_ylabel("coil open-circuit amplitude (V)")
    figure.colorbar(contour, ax=axes, label="bridge efficiency (%)")
    figure.suptitle("Red: rect testbench on the extracted rectifier, efficiency (model less transistors, points)",
                    fontsize=8)
    figure.savefig(path, dpi=80)


def plot_load(model, curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.2))
    colours = {2.5: "tab:blue", 4.0: "tab:orange"}
    for amplitude, points in curves.items():
        for closure, style in (("coil", "-"), ("stiff", "--")):
            axis.plot(LOADS, [100 * model[f"{closure}_{amplitude:g}_{r:.6g}"]["eta"] for r in LOADS], style,
                      color=colours[amplitude], label=f"model, {closure} closure, {amplitude:g} V")
        axis.plot(list(points), [100 * figures["eta"] for figures in points.values()], "o",
                  color=colours[amplitude], label=f"transistors (extracted), {amplitude:g} V")
    axis.set_xscale("log")
    axis.set_xlabel("load on VRECT (Ohm)")
    axis.set_ylabel("bridge efficiency (%)")
    axis.set_ylim(0, 100)
    axis.set_title("Bridge efficiency against load at tt: model and rect testbench", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# OPTIMUM LOADS
def optimum_load(out, doc):
    made = provenance()
    params_file, _, bench_command = model_parameters(os.path.join(out, "bench"))
    points = [(f"{closure}_{a:g}", f"{closure}_optimum", a, 0) for closure in CLOSURES for a in OPTIMUM_AMPLITUDES]
    optima = model_points(params_file, points, os.path.join(out, "model"))
    commands = [bench_command]
    rows = []
    for amplitude in OPTIMUM_AMPLITUDES:
        # loads to four digits, the same on the model and the transistors
        for closure in CLOSURES:
            for key in ("r_power_ohm", "r_eta_ohm"):
                optima[f"{closure}_{amplitude:g}"][key] = float(f"{optima[f'{closure}_{amplitude:g}'][key]:.4g}")
        loads = sorted({optima[f"{closure}_{amplitude:g}"][key] for closure in CLOSURES
                        for key in ("r_power_ohm", "r_eta_ohm")})
        transistors, command = rect_points(os.path.join(out, f"rect_{amplitude:g}"), amplitude, loads)
        commands.append(command)
        for closure in CLOSURES:
            found = optima[f"{closure}_{amplitude:g}"]
            power, best = transistors[found["r_power_ohm"]], transistors[found["r_eta_ohm"]]
            rows.append([f"{amplitude:g}", closure, edge(found["r_power_ohm"]), f"{1e3 * found['p_max_w']:.3g}",
                         f"{1e3 * power['p_out_w']:.3g}", edge(found["r_eta_ohm"]), f"{100 * found['eta_max']:.1f}",
                         f"{100 * best['eta']:.1f}"])
    lines = ["..", "   Generated by scripts/model_sweeps.py (make optimum-load). Do not edit.", "",
             "Optimum loads", "=============", "",
             f"Made by ``make optimum-load`` at {made}. The model's optimum loads are searched on a log grid "
             "from 10 Ohm to 1 MOhm and refined by golden sections, with the parameters of one run of the model "
             "testbench at tt. Each optimum is then simulated once on the transistors (rect testbench, extracted "
             "rectifier, tt), and the transistors' output power or efficiency at that load stands beside the "
             "model's. Commands:", ""]
    lines += [f"- ``{command}``" for command in commands] + [""]
    lines += rst_table(["Voc (V)", "closure", "load for power (Ohm)", "model (mW)", "transistors (mW)",
                        "load for efficiency (Ohm)", "model (%)", "transistors (%)"], rows)
    if any(row[2].endswith(")") or row[5].endswith(")") for row in rows):
        lines += ["A load marked (edge) lies at the end of the search range, where the model's figure still rises: "
                  "the series-tuned closure's only light-load loss is the off devices' leakage, so its efficiency "
                  "optimum lies beyond 1 MOhm.", ""]
    with open(os.path.join(doc, "optimum_load.rst"), "w") as stream:
        stream.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["map", "optimum"])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_sweeps"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    try:
        if arguments.sweep == "map":
            efficiency_map(os.path.join(arguments.out, "map"), arguments.doc)
        else:
            optimum_load(os.path.join(arguments.out, "optimum"), arguments.doc)
    except (BenchError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
