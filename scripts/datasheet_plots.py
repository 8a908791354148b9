#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass

import loop_margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/babrect.toml"
CORNER = "tt"
SIMULTANEOUS = 3
RUN_TIMEOUT_S = 3600
MIN_ROWS = 10
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100       # 800 x 500 px

# wrdata files: names of the columns after time, and the end of the deck's tran
TRANSIENTS = {
    "frontend": ("frontend.txt", ("env", "vout", "vrect", "rst_n", "i_copy", "i_load"), 25e-6),
    "step": ("step.txt", ("env", "vout", "vrect", "rst_n", "i_load"), 22e-6),
}

# loop-gain files and the deck's ac sweep
LOOPS = {
    "ldo_loop": (("loop_low.txt", "loop_high.txt"), 10.0, 1e9),
    "limiter_loop": (("limiter_loop.txt",), 100.0, 2e9),
}

# The frontend and step rows add conditions of their own (a carrier gap, -20 C, 85 C, the short
# runs for the first clamp and the undershoot alone), and signoff sim runs each as a further
# simulation. They are pinned to the plain case (gap_start=1 s lies past the run, 27 C is the tt
# corner's, the whole run) so that each command makes one run.
FRONTEND_PLAIN = ("iload=2m", "gap_start=1", "temp=27", "first_clamp=0")
STEP_PLAIN = ("temp=27", "undershoot_only=0")


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    source: str             # schematic or extracted
    conditions: tuple
    drawn: tuple = ()       # cells that the extracted run takes from the layout

    def folder(self, out):
        return os.path.join(out, self.name)

    def command(self, out):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", CORNER, "--samples", "0", "-j", "1"]
        if self.source == "schematic":
            command.append("--schematic")
        for condition in self.conditions:
            command += ["--at", condition]
        return command + ["--out", self.folder(out)]

    def described(self):
        return "extracted " + " and ".join(self.drawn) if self.source == "extracted" else "schematic"


def both_sources(name, bench, conditions, drawn):
    return [Run(f"{name}_schematic", bench, "schematic", conditions),
            Run(f"{name}_extracted", bench, "extracted", conditions, drawn)]


CORE = ("rectifier", "limiter")
RUNS = (both_sources("frontend_2v5", "frontend", ("vdd=2.5",) + FRONTEND_PLAIN, CORE)
        + both_sources("frontend_4v0", "frontend", ("vdd=4.0",) + FRONTEND_PLAIN, CORE)
        + both_sources("step_2v5", "step", ("vdd=2.5",) + STEP_PLAIN, CORE)
        + both_sources("limiter_loop", "limiter_loop", (), ("limiter",))
        + [Run("ldo_loop_0ma", "ldo_loop", "schematic", ("iload=0",)),
           Run("ldo_loop_2ma", "ldo_loop", "schematic", ("iload=2m",))])

# file name, title, runs
PLOTS = (
    ("startup_2v5.png", "Start-up, tt, 2.5 V peak open-circuit, 2 mA load",
     ("frontend_2v5_schematic", "frontend_2v5_extracted")),
    ("startup_4v0.png", "Start-up, tt, 4.0 V peak open-circuit, 2 mA load",
     ("frontend_4v0_schematic", "frontend_4v0_extracted")),
    ("step_2v5.png", "Load step from 0.2 to 2 mA and back, tt, 2.5 V peak open-circuit",
     ("step_2v5_schematic", "step_2v5_extracted")),
    ("ldo_loop.png",
     "Regulator loop gain, tt, vrect held at 1.70 and 3.3 V, no load and 2 mA, schematic only (no drawn block)",
     ("ldo_loop_0ma", "ldo_loop_2ma")),
    ("limiter_loop.png",
     "Limiter loop gain while clamping, tt, 4.0 V behind 36 Ω (the rectifier's Thevenin equivalent)",
     ("limiter_loop_schematic", "limiter_loop_extracted")),
)


# READING
def read_wrdata(path, count, first, last):
    """Return [x, y1, ..., ycount] from wrdata rows 'x y1 x y2 ...' that run from first to last."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    columns = [[] for _ in range(count + 1)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: value not finite")
            if any(values[2 * index] != values[0] for index in range(count)):
                raise RecordError(f"{path}:{number}: columns on different points")
            if columns[0] and values[0] <= columns[0][-1]:
                raise RecordError(f"{path}:{number}: the sweep does not rise")
            columns[0].append(values[0])
            for index in range(count):
                columns[index + 1].append(values[2 * index + 1])

    if not columns[0]:
        raise RecordError(f"{path}: empty")
    if len(columns[0]) < MIN_ROWS:
        raise RecordError(f"{path}: {len(columns[0])} rows, too few")
    for value, end in ((columns[0][0], first), (columns[0][-1], last)):
        if not math.isclose(value, end, rel_tol=1e-6, abs_tol=1e-15):
            raise RecordError(f"{path}: runs from {columns[0][0]:.6g} to {columns[0][-1]:.6g}, "
                              f"not from {first:.6g} to {last:.6g} (a cut or changed run)")
    return columns


def read_transient(path, names, stop):
    columns = read_wrdata(path, len(names), 0.0, stop)
    return dict(zip(("time",) + tuple(names), columns))


def read_loop(path, start, stop):
    frequency, real, imag = read_wrdata(path, 2, start, stop)
    return frequency, [complex(re_part, im_part) for re_part, im_part in zip(real, imag)]


def bench_folder(run, out):
    """The one folder that signoff left for the run under spec/BENCH/."""
    pattern = os.path.join(run.folder(out), "spec", run.bench, "*", "")
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise RecordError(f"{run.name}: {len(found)} folders match {pattern}, expected one")
    return found[0]


def check_source(run, folder):
    """The netlists that signoff gave the run must be the ones that the plot names."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    extracted = tuple(sorted(set(re.findall(r"(?m)^\* (\S+), extracted by the project\s*$", text))))
    if extracted != tuple(sorted(run.drawn)):
        found, expected = ", ".join(extracted) or "none", ", ".join(sorted(run.drawn)) or "none"
        raise RecordError(f"{run.name}: extracted cells in {path} are {found}, expected {expected}")


def load(run, out):
    folder = bench_folder(run, out)
    check_source(run, folder)
    if run.bench in TRANSIENTS:
        name, names, stop = TRANSIENTS[run.bench]
        return {name: read_transient(os.path.join(folder, name), names, stop)}
    names, start, stop = LOOPS[run.bench]
    return {name: read_loop(os.path.join(folder, name), start, stop) for name in names}


def load_edges(record, level=1.1e-3):
    """Times of the load step and of the release, where the load current passes level."""
    time, load = record["time"], record["i_load"]
    rise = next((index for index in range(1, len(time)) if load[index - 1] < level <= load[index]), None)
    fall = None
    if rise is not None:
        fall = next((index for index in range(rise, len(time)) if load[index - 1] > level >= load[index]), None)
    if rise is None or fall is None:
        raise RecordError("load step or release not found in the step record")
    return time[rise], time[fall]


# RUNNING
def simulate(run, out):
    folder = run.folder(out)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(out, exist_ok=True)
    log = folder + ".log"
    sys.stderr.write(" ".join(run.command(out)) + "\n")
    try:
        process = subprocess.run(run.command(out), cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{run.name}: signoff sim did not finish in {RUN_TIMEOUT_S} s")
    with open(log, "w") as handle:
        handle.write(process.stdout + process.stderr)

    # signoff sim also exits 1 for rows that this one point leaves unmeasured (no carrier gap, no
    # quiescent copy at 2 mA), so the run itself is judged from its summary line.
    fault = run_fault(run, process.stdout) if process.returncode in (0, 1) else f"exit {process.returncode}"
    if fault:
        last = "\n".join((process.stdout + process.stderr).strip().splitlines()[-6:])
        raise RecordError(f"{run.name}: signoff sim failed ({fault}); see {log}\n{last}")
    return load(run, out)


def run_fault(run, printed):
    """What went wrong in the run by signoff's summary line 'BENCH CORNER ...: name=value, ...', or None."""
    summaries = [line for line in printed.splitlines() if line.startswith(f"{run.bench} {CORNER}")]
    if len(summaries) != 1:
        return f"{len(summaries)} summary lines for {run.bench} at {CORNER}, expected one"
    figures = summaries[0].partition(": ")[2]
    number = r"[-+]?[0-9.]+(?:e[-+]?[0-9]+)?"
    if not all(re.fullmatch(rf"\w+={number}(?:\.\.{number})?", item) for item in figures.split(", ")):
        return figures
    return None


def simulate_all(runs, out):
    records, failures = {}, []

    # longest first: the extracted transients, then the schematic ones, then the loops
    order = sorted(runs, key=lambda run: (run.bench not in TRANSIENTS, run.source != "extracted"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        futures = {pool.submit(simulate, run, out): run for run in order}
        for future in concurrent.futures.as_completed(futures):
            if future.cancelled():
                continue
            try:
                records[futures[future].name] = future.result()
            except (RecordError, OSError) as error:
                failures.append(str(error))
                for waiting in futures:
                    waiting.cancel()
    return records, failures


def tree_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", ".", ":!doc/plots").splitlines()]
    return commit, changed


# PLOTTING
def figure(pyplot, rows, columns, **options):
    return pyplot.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def footer(figure_handle, record, commit, changed, date):
    state = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    figure_handle.text(0.995, 0.005, f"scripts/datasheet_plots.py, runs listed in {record}, {state}, {date}",
                       ha="right", va="bottom", fontsize=6, color="0.4")


def plot_startup(pyplot, title, runs, records):
    handle, axes = figure(pyplot, 1, 2, sharey=True)
    for axis, run in zip(axes, runs):
        record = records[run.name]["frontend.txt"]
        time = [moment * 1e6 for moment in record["time"]]
        axis.plot(time, record["vrect"], color="tab:orange", linewidth=0.6, label="vrect")
        axis.plot(time, record["vout"], color="tab:blue", linewidth=1.0, label="vout")
        axis.plot(time, record["rst_n"], color="tab:green", linewidth=1.0, label="rst_n")
        axis.set_title(run.described(), fontsize=10)
        axis.set_xlabel("time (µs), carrier on at 0.5 µs")
        axis.set_xlim(0, time[-1])
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[-1].legend(loc="lower right", bbox_to_anchor=(1.0, 0.12), fontsize=8)
    handle.suptitle(title)
    return handle


def plot_step(pyplot, title, runs, records):
    handle, axes = figure(pyplot, 2, 2, sharex=True, sharey="row")
    for column, run in enumerate(runs):
        record = records[run.name]["step.txt"]
        step_at, release_at = load_edges(record)
        # from 2 us before the step to the second step, 2 us after the release
        start, stop = step_at - 2e-6, release_at + 2e-6
        shown = [index for index, moment in enumerate(record["time"]) if start <= moment < stop]
        time = [record["time"][index] * 1e6 for index in shown]
        for row, (name, color) in enumerate((("vout", "tab:blue"), ("rst_n", "tab:green"))):
            axis = axes[row][column]
            axis.plot(time, [record[name][index] for index in shown], color=color, linewidth=0.8)
            for edge in (step_at, release_at):
                axis.axvline(edge * 1e6, color="0.5", linewidth=0.6, linestyle="--")
            axis.grid(True, linewidth=0.3)
            axis.set_xlim(time[0], time[-1])
        axes[0][column].set_title(run.described(), fontsize=10)
        for edge, text in ((step_at, " load to 2 mA"), (release_at, " back to 0.2 mA")):
            axes[1][column].text(edge * 1e6, 0.3, text, transform=axes[1][column].get_xaxis_transform(),
                                 fontsize=8, color="0.3")
        axes[1][column].set_xlabel("time (µs)")
    axes[0][0].set_ylabel("vout (V)")
    axes[1][0].set_ylabel("rst_n (V)")
    axes[1][0].set_ylim(-0.05, 1.35)
    handle.suptitle(title)
    return handle


def bode(axes, frequency, gain, label, style):
    magnitude = [20 * math.log10(abs(value)) if value else float("-inf") for value in gain]
    phase = loop_margin.unwrapped_phase(list(zip(frequency, gain)))
    try:
        phase_margin, crossing = loop_margin.margin(list(zip(frequency, gain)))
        label += f", {phase_margin:.0f}° at {crossing / 1e6:.3g} MHz"
    except loop_margin.MarginError as error:
        raise RecordError(f"{label}: {error}")
    axes[0].semilogx(frequency, magnitude, label=label, **style)
    axes[1].semilogx(frequency, phase, **style)


def finish_bode(axes):
    axes[0].axhline(0, color="0.5", linewidth=0.6)
    axes[1].axhline(-180, color="0.5", linewidth=0.6)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7, title="phase margin at crossing", title_fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)


def plot_ldo_loop(pyplot, title, runs, records):
    handle, axes = figure(pyplot, 2, 1, sharex=True)
    styles = {"loop_low.txt": ("1.70 V", "tab:blue"), "loop_high.txt": ("3.3 V", "tab:red")}
    for run, dashes in zip(runs, ("--", "-")):
        load = dict(condition.split("=", 1) for condition in run.conditions)["iload"]
        load_text = "no load" if load == "0" else load.replace("m", " mA")
        for name, (level, color) in styles.items():
            frequency, gain = records[run.name][name]
            bode(axes, frequency, gain, f"vrect {level}, {load_text}",
                 {"color": color, "linestyle": dashes, "linewidth": 1.0})
    finish_bode(axes)
    handle.suptitle(title, fontsize=10)
    return handle


def plot_limiter_loop(pyplot, title, runs, records):
    handle, axes = figure(pyplot, 2, 1, sharex=True)
    for run, color, dashes in zip(runs, ("tab:blue", "tab:red"), ("-", "--")):
        frequency, gain = records[run.name]["limiter_loop.txt"]
        bode(axes, frequency, gain, run.described(), {"color": color, "linestyle": dashes, "linewidth": 1.0})
    finish_bode(axes)
    handle.suptitle(title, fontsize=10)
    return handle


DRAWERS = {
    "startup_2v5.png": plot_startup,
    "startup_4v0.png": plot_startup,
    "step_2v5.png": plot_step,
    "ldo_loop.png": plot_ldo_loop,
    "limiter_loop.png": plot_limiter_loop,
}


def draw(records, folder, commit, changed, date):
    """Draw every plot in memory first, so that a failure leaves the committed ones untouched."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    by_name = {run.name: run for run in RUNS}
    drawn = []
    for file_name, title, names in PLOTS:
        try:
            handle = DRAWERS[file_name](pyplot, title, [by_name[name] for name in names], records)
        except RecordError as error:
            raise RecordError(f"{file_name}: {error}")
        footer(handle, os.path.join(folder, "runs.txt"), commit, changed, date)
        handle.tight_layout(rect=(0, 0.02, 1, 1))
        drawn.append((file_name, handle))

    os.makedirs(folder, exist_ok=True)
    for file_name, handle in drawn:
        handle.savefig(os.path.join(folder, file_name), dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py"})
        pyplot.close(handle)


# RECORD
def run_record(out, commit, changed, date):
    by_name = {run.name: run for run in RUNS}
    lines = [
        "Datasheet plots, written by scripts/datasheet_plots.py (make datasheet-plots) with the runs below.",
        "",
        f"Commit: {commit}",
        textwrap.fill("Uncommitted changes: " + (", ".join(changed) if changed else "none"), 100,
                      subsequent_indent="  ", break_on_hyphens=False),
        f"Runs started: {date}",
        "",
        "In an extracted run the named drawn cells come from their extracted layout (build/folded,",
        "from make extracted) and every other block from its schematic. In a schematic run every",
        "block comes from cells/*.spice.",
    ]
    for file_name, title, names in PLOTS:
        lines += ["", f"{file_name}: {title}"]
        for name in names:
            run = by_name[name]
            lines += [f"  {run.name}, {run.described()}:", f"    {' '.join(run.command(out))}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs at the typical corner")
    parser.add_argument("--out", default="build/datasheet_plots", help="folder for the runs, one each")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files and runs.txt")
    arguments = parser.parse_args()

    os.chdir(ROOT)
    commit, changed = tree_state()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    records, failures = simulate_all(RUNS, arguments.out)

    # the tree can change while the runs go on
    commit_after, changed_after = tree_state()
    if commit_after != commit:
        commit = f"{commit} at the start of the runs, {commit_after} at their end"
    changed = sorted(set(changed) | set(changed_after))

    if failures:
        print("datasheet_plots: no plot written, runs failed:\n" + "\n".join(failures), file=sys.stderr)
        return 1

    try:
        draw(records, arguments.plots, commit, changed, date)
    except RecordError as error:
        print(f"datasheet_plots: no plot written: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(arguments.plots, "runs.txt"), "w", encoding="utf-8") as handle:
        handle.write(run_record(arguments.out, commit, changed, date))
    for file_name, _, _ in PLOTS:
        print(os.path.join(arguments.plots, file_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
