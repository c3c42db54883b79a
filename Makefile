# LAMPS build and test entry points

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
SIZED := circuits/ueno_vref/sized.toml
BINS := circuits/mos_bins/sized.toml

.PHONY: venv netlist layout views test pytest test-figures score size size-short adopt space-yield bench-fitness bench-optim compare known-minima stability region signoff pending clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir '.[test]'
	touch $@

netlist: venv
	$(RUN) -m lamps netlist circuits/ueno_vref/block.sp.j2 $(SIZED) build/views/ueno_vref.spice
	$(RUN) -m lamps netlist --parameters circuits/ueno_vref/block.sp.j2 $(SIZED) build/views/ueno_vref_parameters.spice
	$(RUN) -m lamps netlist circuits/ueno_vref/stack.sp.j2 $(SIZED) build/views/ueno_vref_stack.spice
	$(RUN) -m lamps netlist circuits/mos_bins/bins.sp.j2 $(BINS) build/views/mos_bins.spice

layout: venv
	$(RUN) -m lamps layout ueno_vref_stack $(SIZED) build/gds/ueno_vref_stack.gds
	$(RUN) -m lamps layout mos_bins_nfet $(BINS) build/gds/mos_bins_nfet.gds
	$(RUN) -m lamps layout mos_bins_pfet $(BINS) build/gds/mos_bins_pfet.gds

# Copy the built netlists over the committed views after a change of sizes
views: netlist
	cp build/views/ueno_vref.spice build/views/ueno_vref_stack.spice build/views/mos_bins.spice views/

pytest: venv netlist
	$(RUN) -m pytest -q

test-figures: venv
	$(RUN) -m pytest -q -p no:cacheprovider tests/test_figures.py

# Figures at every corner and the score of the hand-sized design
score: venv
	$(RUN) -m lamps score $(SIZED)

# The main job: the reference sized at every corner with the GA, its finalists through every
# bench, and the winner with its report in runs/size. A stopped run continues from build/size.
size: venv netlist
	$(RUN) -m lamps size

# A short run for CI: 200 candidates at tt, one finalist through every bench at tt, 27 C, 1.8 V
SHORT := build/size-short

size-short: venv netlist
	rm -rf $(SHORT)
	$(RUN) -m lamps size --budget 200 --corners tt --finalists 1 --point --folder $(SHORT)/run --out $(SHORT)
	grep -q -E '^(The winner is finalist|There is no winner)' $(SHORT)/report.md

# Copy the winner of runs/size over the sized design, write its fault patch and the views
adopt: venv
	$(RUN) -m lamps adopt runs/size
	$(MAKE) views

# Share of 200 uniform random candidates that work at every corner, with its interval and the
# failing corners by stage, corner and side, not a test. WORKERS left empty runs one a core.
SEED ?= 1
WORKERS ?=

space-yield: venv
	$(RUN) -m lamps space-yield --candidates 200 --seed $(SEED) $(if $(WORKERS),--workers $(WORKERS))

# Kept sessions, their analyses alone and a fresh ngspice -b per candidate and corner, not a test
bench-fitness: venv
	$(RUN) -m lamps bench-fitness $(if $(WORKERS),--workers $(WORKERS))

# Each optimiser's own CPU time per evaluation against one simulation measured in the same run, not a test
bench-optim: venv
	$(RUN) -m lamps bench-optim

# The optimisers at their defaults on the fitness at tt, three seeds of 300 simulations each, not a test
compare: venv netlist
	$(RUN) -m lamps compare --budget 300 --seeds 1,2,3

# Every optimiser on every known-minimum case, the peers' cases that make test leaves out included,
# one job a function, then the table of the recorded runs
FUNCTIONS := sphere ackley rosenbrock rastrigin

known-minima: venv
	rm -rf build/known-minima
	$(MAKE) -j4 $(FUNCTIONS:%=known-minima-%)
	$(RUN) tests/known.py

known-minima-%: venv
	$(RUN) -m pytest -q -p no:cacheprovider --grid tests/test_known_minima.py tests/test_known_minima_grid.py -k $*

# Loop gain at pgate at every corner, temperature and supply; fails below 45 degrees
stability: netlist
	$(RUN) -m lamps stability

# Saturation margins at 1.4 V at every corner and on mismatch samples; fails below vdsat
region: netlist
	$(RUN) -m lamps region

signoff: netlist layout
	signoff run signoff/ueno_vref.toml -v
	signoff run signoff/ueno_vref_crossing.toml -v

pending:
	@echo "signoff/pending:"
	@awk '!/^#/ && NF' signoff/pending

test: pytest stability region size-short pending signoff

clean:
	rm -rf build
