#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import signal
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/babrect.toml"
CORNER = "tt"
SHARE = 0.1                 # a variant may move a figure by less than this part of its margin
RELTOL_DIVISOR = 10
STEP_DIVISOR = 2
TIME_OUT_S = 4 * 3600

# One point a bench. Rows with conditions of their own (gap_start, temp) add points.
POINTS = {
    "frontend": ("vdd=2.5", "iload=2m"),
    "step": ("vdd=2.5",),
    "amplitude": ("iload=2m",),
    "line": ("iload=2m",),
    "rect": ("vdd=2.5",),
    "clamp": ("vdd=4.0",),
    "limiter_loop": (),
    "ldo_loop": ("iload=2m",),
    "bias_start": (),
}
VARIANTS = ("chosen", "half_step", "tight")
TITLES = {"chosen": "chosen", "half_step": "half step", "tight": "tight"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_VALUE = re.compile(r"(" + NUMBER + r")(meg|[fpnumkgt])?", re.I)
RUN_LINE = re.compile(r"(\S+) ([^\s:]+)((?: [^\s:=]+=[^\s:]+)*)( mismatch)?: (.*)")
ROW_LINE = re.compile(r"row (\S+), ([^:]+):")
UNPRINTED_LINE = re.compile(r"row (\S+), not measured: \d+ of \d+ runs gave no value: .*no line '\w+ = number' was printed")


class ConvergenceError(Exception):
    pass


# READING RUNS
def parse_runs(text, bench, ignore=()):
    """{point: {figure: (least, greatest)}} from the stdout of signoff sim for one bench.

    A point is the corner and the conditions of a run line, without those named in ignore."""
    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(bench + " "):
            continue
        match = RUN_LINE.fullmatch(line)
        if not match or match.group(1) != bench:
            raise ConvergenceError(f"{bench}: line {number} is no run line: {line!r}")
        if match.group(4):
            raise ConvergenceError(f"{bench}: line {number} is a mismatch run, none was asked for")
        conditions = sorted(word for word in match.group(3).split() if word.split("=", 1)[0] not in ignore)
        point = " ".join([match.group(2)] + conditions)
        if point in runs:
            raise ConvergenceError(f"{bench}: point {point} printed twice")
        runs[point] = parse_figures(match.group(5), f"{bench} {point}")
    if not runs:
        raise ConvergenceError(f"{bench}: no run line was printed")
    return runs


def parse_figures(text, where):
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise ConvergenceError(f"{where}: no figure in {item!r}")
        if name in figures:
            raise ConvergenceError(f"{where}: {name} printed twice")
        figures[name] = parse_value(value, f"{where}: {name}")
    return figures


def parse_value(text, where):
    """(least, greatest) of a printed value; signoff prints A..B for a figure printed more than once in a run."""
    parts = text.split("..")
    if len(parts) > 2 or not all(re.fullmatch(NUMBER, part) for part in parts):
        raise ConvergenceError(f"{where}: {text!r} is not a number")
    values = [float(part) for part in parts]
    if not all(math.isfinite(value) for value in values):
        raise ConvergenceError(f"{where}: {text!r} is not finite")
    return min(values), max(values)


def failed_rows(text):
    return [match.group(1) for match in map(ROW_LINE.match, text.splitlines())
            if match and not match.group(2).startswith("met")]


def unprinted_rows(text):
    """Rows that signoff sim left not measured because the point printed no line for their figure.

    A forced point (--at) puts every row of the bench on it, also a row whose figure only another
    point prints, such as the quiescent current, which only the no-load point measures."""
    return [match.group(1) for match in map(UNPRINTED_LINE.match, text.splitlines()) if match]


# LIMITS
def load_specs(path):
    """Every [[spec]] of a configuration and the files it includes, from the project's root."""
    with open(os.path.join(ROOT, path), "rb") as stream:
        data = tomllib.load(stream)
    includes = data.get("include", [])
    specs = []
    for include in [includes] if isinstance(includes, str) else includes:
        specs += load_specs(include)
    return specs + data.get("spec", [])


def limits_of(specs):
    """{'BENCH.NAME': [('min' or 'max', value), ...]} over the rows with a limit."""
    limits = {}
    for spec in specs:
        for kind in ("min", "max"):
            if kind in spec:
                limits.setdefault(spec["figure"], []).append((kind, float(spec[kind])))
    return limits


def margin(values, limits):
    """Smallest distance of the values to the limits, negative where one is missed; None without limits."""
    if not limits:
        return None
    distances = [value - limit if kind == "min" else limit - value for kind, limit in limits for value in values]
    return min(distances)


def change(chosen, variant):
    return max(abs(after - before) for before, after in zip(chosen, variant))


def verdict(chosen, variants, limits):
    """Margin, largest change, largest change over margin, verdict and whether the figure holds.

    variants maps each variant that ran to its (least, greatest) or None where it gave no value."""
    if any(values is None for values in variants.values()):
        return None, None, None, "no value", False
    largest = max((change(chosen, values) for values in variants.values()), default=0.0)
    room = margin(chosen, limits)
    if room is None:
        return None, largest, None, "no limit", True
    if room <= 0:
        return room, largest, None, "limit missed", False
    ratio = largest / room
    return room, largest, ratio, "pass" if ratio < SHARE else "fail", ratio < SHARE


def compare(bench, results, limits):
    """Table rows of one bench and the failures found, from {variant: {point: {figure: values}}}."""
    chosen = results["chosen"]
    others = {variant: runs for variant, runs in results.items() if variant != "chosen"}
    rows, failures = [], []
    for variant, runs in others.items():
        for point in sorted(set(chosen) - set(runs)):
            failures.append(f"{bench} {point}: missing from the {TITLES[variant]} run")
        for point in sorted(set(runs) - set(chosen)):
            failures.append(f"{bench} {point}: printed by the {TITLES[variant]} run only")

    for point in sorted(chosen):
        for name, values in chosen[point].items():
            found = {variant: runs.get(point, {}).get(name) for variant, runs in others.items()}
            for variant, runs in others.items():
                if point in runs and found[variant] is None:
                    failures.append(f"{bench} {point}: {name} missing from the {TITLES[variant]} run")
            room, largest, ratio, word, holds = verdict(values, found, limits.get(f"{bench}.{name}"))
            if not holds and word != "no value":
                failures.append(f"{bench} {point}: {name} {word}")
            rows.append({"bench": bench, "point": point, "figure": name, "chosen": values, "variants": found,
                         "margin": room, "change": largest, "ratio": ratio, "verdict": word})
    return rows, failures


# VARIANT SETTINGS
def tight_config(text):
    """The configuration with the [spice] options' reltol divided by RELTOL_DIVISOR."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if re.match(r"\s*options\s*=", line)]
    if len(found) != 1:
        raise ConvergenceError(f"{len(found)} options lines, expected one in [spice]")
    index = found[0]
    tables = [line.strip() for line in lines[:index] if re.match(r"\s*\[", line)]
    if not tables or tables[-1] != "[spice]":
        raise ConvergenceError("the options line is not in [spice]")
    settings = re.findall(r"\breltol\s*=\s*(" + NUMBER + r")(?![\w.])", lines[index])
    if len(settings) != 1:
        raise ConvergenceError(f"{len(settings)} reltol settings in {lines[index].strip()!r}, expected one")
    tighter = f"{float(settings[0]) / RELTOL_DIVISOR:g}"
    lines[index] = re.sub(r"\breltol\s*=\s*" + NUMBER, "reltol=" + tighter, lines[index])
    return "".join(lines)


def deck_max_step(text):
    """The deck's default max_step as written on its .param line, or None when the deck has none."""
    if not re.search(r"\bmax_step\b", text):
        return None
    defaults = re.findall(r"^\.param\b.*?\bmax_step\s*=\s*(\S+)", text, re.M | re.I)
    if len(defaults) != 1:
        raise ConvergenceError(f"max_step appears, but {len(defaults)} .param lines set it")
    if not re.search(r"^\s*tran\b.*\bmax_step\b", text, re.M | re.I):
        raise ConvergenceError("max_step is set, but no tran line uses it")
    return defaults[0]


def smaller_step(value):
    match = SPICE_VALUE.fullmatch(value)
    if not match:
        raise ConvergenceError(f"max_step={value} is no SPICE number")
    return f"{float(match.group(1)) / STEP_DIVISOR:g}{match.group(2) or ''}"


# RUNNING
def simulate(config, bench, settings, out, log):
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", "0"]
    for setting in settings:
        command += ["--at", setting]
    command += ["-j", "1", "--out", out]
    print(" ".join(command), file=sys.stderr)

    # signoff starts ngspice in processes of its own, so a run that times out is ended as a group.
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=TIME_OUT_S)
        code = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, _ = process.communicate()
        code, stderr = None, f"timed out after {TIME_OUT_S} s"
    with open(log, "w") as stream:
        stream.write(stdout)
    with open(os.path.splitext(log)[0] + ".err", "w") as stream:
        stream.write(stderr)
    return code, stdout, stderr


def outcome(bench, variant, code, stdout, stderr, ignore):
    """Parsed runs (or None), the failures and the notes of one signoff sim.

    An exit of 1 whose only rows not met are rows without a printed figure at the point is no
    failure; those rows are noted."""
    failures, notes = [], []
    unprinted = unprinted_rows(stdout)
    if unprinted:
        notes.append(f"{bench}: the {TITLES[variant]} run printed no figure for " + ", ".join(unprinted))
    if code != 0:
        missed = [row for row in failed_rows(stdout) if row not in unprinted]
        if code != 1 or missed or not unprinted:
            reason = "timed out" if code is None else f"exited {code}"
            if missed:
                reason += " with rows not met (" + ", ".join(missed) + ")"
            elif stderr.strip():
                reason += ": " + stderr.strip().splitlines()[-1]
            failures.append(f"{bench}: signoff sim of the {TITLES[variant]} run {reason}")
    try:
        return parse_runs(stdout, bench, ignore), failures, notes
    except ConvergenceError as error:
        return None, failures + [f"{error} ({TITLES[variant]} run)"], notes


# RECORD
def show(values):
    if values is None:
        return "none"
    least, greatest = values
    return f"{least:.5g}" if least == greatest else f"{least:.5g}..{greatest:.5g}"


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def record(rows, failures, steps, commit, netlists, notes=()):
    header = ["bench", "point", "figure", "chosen", "half step", "tight", "margin", "largest change over margin",
              "verdict"]
    cells = [header]
    for row in rows:
        variants = row["variants"]
        if row["ratio"] is not None:
            ratio = f"{row['ratio']:.3g}"
        elif row["verdict"] == "no limit":
            ratio = f"{row['change']:.3g} absolute"
        else:
            ratio = "none"
        cells.append([row["bench"], row["point"], row["figure"], show(row["chosen"]),
                      show(variants["half_step"]) if "half_step" in variants else "not run",
                      show(variants.get("tight")), "none" if row["margin"] is None else f"{row['margin']:.4g}",
                      ratio, row["verdict"]])
    lines = [
        "Convergence record",
        "==================",
        "",
        f"Generated by ``scripts/convergence.py`` (``make convergence``) at commit {commit}.",
        f"The figures come from the {netlists},",
        f"as ``{CONFIG}`` configures them.",
        "",
        "Every bench is run at the typical corner at one point, without mismatch, as the configuration",
        "has it (chosen) and in up to two variants. The tight run divides the reltol of the ``[spice]``",
        f"options by {RELTOL_DIVISOR}. The half step run is made only where the deck has a max_step parameter.",
    ]
    if steps:
        benches = sorted(steps)
        named = ", ".join(benches[:-1]) + " and " + benches[-1] if len(benches) > 1 else benches[0]
        halves = ", ".join(f"{after} for {before}" for before, after in sorted(set(steps.values())))
        lines += [
            f"These are {named}, where the step ceiling is set to half of the deck's default ({halves}).",
        ]
    lines += [
        "",
        "The margin is the smallest distance of the chosen value to any limit of a row on that figure. Every",
        "row counts, stretch rows included, even where its conditions or corners do not cover the point.",
        "A figure passes when each variant moves it by less than a tenth of its margin.",
        "Figures that no row judges give their largest change in their own unit. A value A..B is a",
        "figure printed more than once in a run, and its least and greatest values are compared.",
        "",
        "Results",
        "-------",
        "",
        table(cells) if rows else "No bench gave a figure.",
        "",
    ]
    if notes:
        lines += ["Rows without a figure at these points", "--------------------------------------", "",
                  "signoff sim judges every row of a bench at a forced point; these rows' figures are printed",
                  "only at other points, so they are not measured here and are not counted as failures:", ""]
        lines += [f"- {note}" for note in notes] + [""]
    if failures:
        lines += ["Failures", "--------", "", "The record is incomplete or a figure does not hold:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    return "\n".join(lines)


def extracted_cells(config):
    with open(os.path.join(ROOT, config), "rb") as stream:
        data = tomllib.load(stream)
    names = [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]
    stripes = data.get("vars", {}).get("stripes")
    if not names:
        return "schematic"
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    return f"schematic with the extracted {listed}" + (" (stripes folded)" if stripes == "folded" else "")


def commit_of():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ConvergenceError("git rev-parse failed: " + done.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="Each bench at typical with a smaller time step and a tighter reltol")
    parser.add_argument("benches", nargs="*", default=list(POINTS), help="some of " + ", ".join(POINTS))
    parser.add_argument("--out", default="build/convergence")
    parser.add_argument("--table", default="doc/convergence.rst")
    parser.add_argument("-j", "--cores", type=int, default=2)
    arguments = parser.parse_args()
    if unknown := [bench for bench in arguments.benches if bench not in POINTS]:
        raise SystemExit(f"convergence: no point for {', '.join(unknown)}")

    # SETTINGS
    try:
        with open(os.path.join(ROOT, CONFIG), "rb") as stream:
            decks = {entry["name"]: entry.get("deck") for entry in tomllib.load(stream).get("bench", [])}
        limits = limits_of(load_specs(CONFIG))
        commit = commit_of()
        steps = {}
        for bench in arguments.benches:
            if not decks.get(bench):
                raise ConvergenceError(f"{CONFIG} has no bench {bench} with a deck")
            with open(os.path.join(ROOT, decks[bench])) as stream:
                default = deck_max_step(stream.read())
            if default:
                steps[bench] = (default, smaller_step(default))
        os.makedirs(os.path.join(ROOT, arguments.out), exist_ok=True)
        tight = os.path.join(arguments.out, "babrect_tight.toml")
        with open(os.path.join(ROOT, CONFIG)) as stream:
            text = tight_config(stream.read())
        with open(os.path.join(ROOT, tight), "w") as stream:
            stream.write(text)
    except (ConvergenceError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"convergence: {error}")
    checked = subprocess.run(["signoff", "validate", tight], cwd=ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        raise SystemExit(f"convergence: signoff validate {tight} failed:\n{checked.stdout}{checked.stderr}")

    # RUNS
    jobs = []
    for bench in arguments.benches:
        chosen = POINTS[bench]
        jobs.append((bench, "chosen", CONFIG, chosen))
        if bench in steps:
            jobs.append((bench, "half_step", CONFIG, chosen + (f"max_step={steps[bench][1]}",)))
        jobs.append((bench, "tight", tight, chosen))
    for variant in {variant for _, variant, _, _ in jobs}:
        os.makedirs(os.path.join(ROOT, arguments.out, variant), exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.cores)) as pool:
        started = {pool.submit(simulate, config, bench, settings, os.path.join(arguments.out, variant, bench),
                               os.path.join(ROOT, arguments.out, variant, bench + ".log")): (bench, variant)
                   for bench, variant, config, settings in jobs}
        finished = {started[future]: future.result() for future in concurrent.futures.as_completed(started)}

    # COMPARISON
    # A variant whose output cannot be read stays in the comparison without points, so that every
    # figure of the bench shows it as missing.
    rows, failures, notes = [], [], []
    for bench in arguments.benches:
        results = {}
        for variant in VARIANTS:
            if (bench, variant) in finished:
                runs, found, noted = outcome(bench, variant, *finished[bench, variant], ignore=("max_step",))
                results[variant] = runs or {}
                failures += found
                notes += noted
        found_rows, found = compare(bench, results, limits)
        rows += found_rows
        failures += found

    with open(os.path.join(ROOT, arguments.table), "w") as stream:
        stream.write(record(rows, failures, steps, commit, extracted_cells(CONFIG), notes))
    print(f"convergence: {len(rows)} figures written to {arguments.table}", file=sys.stderr)
    for failure in failures:
        print(f"convergence: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
