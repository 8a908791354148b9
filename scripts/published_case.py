#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/bridge_equations.sv", "model/model_parameters.sv", "model/rectifier_model.sv",
           "benches/published_case.sv"]
PARAMETERS = "tests/cases/published_case_params.txt"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="published_")
    program = os.path.join(folder, "published_case.vvp")
    steps = [["iverilog", "-g2012", "-s", "published_case", "-o", program]
             + [os.path.join(ROOT, path) for path in SOURCES],
             ["vvp", "-n", program, f"+model_params={os.path.join(ROOT, PARAMETERS)}"]]
    for command in steps:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        # Icarus can report a runtime error and still exit 0.
        if done.returncode != 0 or re.search(r"error|fatal", done.stdout, re.I):
            print(f"published_case: {command[0]} failed (exit {done.returncode})\n{done.stdout}", file=sys.stderr)
            return 1
    figures = [line for line in done.stdout.splitlines() if FIGURE.match(line)]
    if not any(line.startswith("err_pct = ") for line in figures):
        print(f"published_case: the model printed no err_pct\n{done.stdout}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
