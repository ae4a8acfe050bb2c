# Isotrim

PYTHON ?= python3
VENV := $(CURDIR)/build/venv
BENCH ?= trim
CORNER ?= tt
SAMPLES ?= 0
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup layout typical test pytest signoff bench crossings noise-spectrum netlists picture plots gmid records curvature

# Put the environment that set-up makes first on the path, so that the benches'
# python3 under signoff is its interpreter too
export PATH := $(VENV)/bin:$(PATH)

# Pick the interpreter when each recipe runs, because set-up may only just have made the environment
INTERPRETER = $(shell test -x $(VENV)/bin/python3 && echo $(VENV)/bin/python3 || echo $(PYTHON))

# Install ngspice and the Python packages where they are missing
setup:
	PYTHON=$(PYTHON) bash tools/setup.sh

# Draw the core array; the GDS stays in build/ and is never committed
layout: setup
	$(INTERPRETER) tools/array_layout.py

# Trim the whole circuit at the typical corner and print its output against temperature
typical: layout
	$(INTERPRETER) tools/typical.py

# Unit tests, then every sign-off configuration
test: pytest signoff

pytest: setup
	$(INTERPRETER) -m pytest -v tests

signoff: layout
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

# One bench at one corner while designing, without mismatch samples unless SAMPLES is given:
# make bench BENCH=settle CORNER=ss_cold
bench: layout
	signoff sim signoff/isotrim.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# Short benches at the sixteen crossings, outside CI; writes doc/crossings.md
crossings: layout
	$(INTERPRETER) tools/crossings.py -j 8

# Noise of the transistors and the model at typical, 0.1 Hz to 1 MHz, outside CI;
# writes doc/noise_spectrum.md and build/records/noise_spectrum.csv
noise-spectrum: layout
	$(INTERPRETER) tools/noise_spectrum.py

# Generated netlists and tables
netlists: setup
	$(INTERPRETER) tools/array_netlist.py
	$(INTERPRETER) tools/trimsel_netlist.py

# Picture of the drawn array for the documents
picture: layout
	$(INTERPRETER) tools/array_picture.py

# Datasheet pictures in doc/ from fresh runs of the benches, outside CI (about 7 minutes)
plots: layout
	$(INTERPRETER) tools/plots.py

gmid: setup
	$(INTERPRETER) tools/gmid_tables.py

# Trimmed yield of 10,000 model parts at each locked corner, outside CI; writes doc/records.md
records: layout
	$(INTERPRETER) tools/records.py

# Trim bench at tt, ss and ff with the passives high and low, the diffusion section's
# leakage and the kit's process statistics, outside CI; writes doc/curvature_runs.md
curvature: setup
	$(INTERPRETER) tools/curvature.py
