SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL_SOURCES := model/bridge_equations.sv model/model_parameters.sv model/rectifier_model.sv \
	model/limiter_model.sv model/regulator_model.sv model/babrect_model.sv

.PHONY: all cells layout extracted layout-pictures frontend test unit mim rules model signoff bridge-sweep crossings \
	convergence efficiency-map optimum-load clean

all: cells

# GENERATED NETLISTS
# The committed capacitor arrays must equal what their generator writes.
cells: build/capacitor_arrays.spice
	cmp build/capacitor_arrays.spice cells/capacitor_arrays.spice

build/capacitor_arrays.spice: scripts/capacitor_arrays.py
	mkdir -p build
	$(PYTHON) scripts/capacitor_arrays.py $@

# DRAWN CORE
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py build/gds

# Magic gives one device per gate stripe, which slows every front-end run several times and stops
# some on a time step too small; the stripes are folded back into their devices, capacitors kept.
# Each resistor drawn as bars in series is folded into eight sections, the joints' capacitance
# shared between the section's ends by resistance.
extracted: layout
	$(SIGNOFF) extract layout/extract.toml rectifier limiter
	$(PYTHON) scripts/fold_stripes.py build/extracted/rectifier.spice build/folded/rectifier.spice
	$(PYTHON) scripts/fold_stripes.py build/extracted/limiter.spice build/folded/limiter.spice

layout-pictures:
	$(KLAYOUT_PYTHON) layout/draw_core.py build/gds layout

# MAIN JOB
# The run stops 4 us after the release of rst_n at this point. It fails when the rail is not
# within 2% at its end or rst_n is not released.
frontend: cells extracted
	$(SIGNOFF) sim signoff/babrect.toml frontend_point --corner tt --samples 0 --at vdd=3.0 --at iload=1m \
		-j 1 --out build/frontend
	$(PYTHON) scripts/frontend_summary.py build/frontend frontend_point

# TESTS
test: unit mim rules model signoff

unit: cells
	$(PYTHON) -m unittest discover -s tests -v

# MIM plates, area and capacitance below babrect, from the netlists
mim:
	$(PYTHON) scripts/mim_count.py

# LU.b and the wide-metal spacing, measured on the drawn cells by a script of our own
rules: layout
	$(PYTHON) scripts/layout_rules.py build/gds/rectifier.gds build/gds/limiter.gds

# the model's own testbench in Icarus, and built and run under Verilator
model:
	mkdir -p build/model
	iverilog -g2012 -s model_tb -o build/model/model_tb.vvp $(MODEL_SOURCES) tests/model_tb.sv
	vvp -n build/model/model_tb.vvp +model_params=tests/cases/model_params.txt > build/model/icarus.log
	grep -q "^model_tb: PASS" build/model/icarus.log
	verilator --binary --timing -Wall -j 2 --Mdir build/model/verilator --top-module model_tb \
		$(MODEL_SOURCES) tests/model_tb.sv > build/model/verilator_build.log
	build/model/verilator/Vmodel_tb +model_params=tests/cases/model_params.txt > build/model/verilator.log
	grep -q "^model_tb: PASS" build/model/verilator.log

signoff: cells extracted
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

# RECORDED SWEEPS
JOBS ?= 8

bridge-sweep:
	$(PYTHON) scripts/bridge_sweep.py --table build/bridge_sweep.rst

# Every block's shortest testbench at the crossings of the ranges, recorded in doc/crossings.rst.
# A missed row is part of the record, so only a run that cannot finish stops the target.
crossings: cells extracted
	status=0; $(SIGNOFF) run crossings/babrect_crossings.toml --only spec -j $(JOBS) --out build/crossings || status=$$?; \
	test $$status -le 1 && test -f build/crossings/spec/table.md
	$(PYTHON) scripts/results_table.py build/crossings/spec/table.md
	$(PYTHON) scripts/crossings_table.py build/crossings/spec

# Each testbench at one typical point, run again with half of the deck's max_step where it has
# one and with a tenth of the reltol, recorded in doc/convergence.rst. A figure that moves by a
# tenth of its margin or more is recorded and still fails the target.
convergence: cells extracted
	$(PYTHON) scripts/convergence.py -j $(JOBS)

# Model sweeps at typical, recorded in doc/efficiency_map.rst and doc/optimum_load.rst
efficiency-map: cells extracted
	test -x build/plot-venv/bin/python || $(PYTHON) -m venv build/plot-venv
	build/plot-venv/bin/python -m pip install --quiet --disable-pip-version-check matplotlib==3.10.8
	build/plot-venv/bin/python scripts/model_sweeps.py map

optimum-load: cells extracted
	$(PYTHON) scripts/model_sweeps.py optimum

# DATASHEET PLOTS
# Not part of make test. matplotlib is installed from PyPI into an environment of its own under
# build/, so the unit tests and CI need no plotting library.
.PHONY: datasheet-plots
datasheet-plots: cells extracted
	test -x build/plot-venv/bin/python || $(PYTHON) -m venv build/plot-venv
	build/plot-venv/bin/python -m pip install --quiet --disable-pip-version-check matplotlib==3.10.8
	build/plot-venv/bin/python scripts/datasheet_plots.py

clean:
	rm -rf build
