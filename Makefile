# Isotrim

PYTHON ?= python3
BENCH ?= trim
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical test pytest signoff bench crossings netlists gmid

# Install ngspice, NumPy and pytest where they are missing
setup:
	PYTHON=$(PYTHON) bash tools/setup.sh

# Trim the whole circuit at the typical corner and print its output against temperature
typical: setup
	$(PYTHON) tools/typical.py

# Unit tests, then every sign-off configuration
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

# One bench at one corner while designing: make bench BENCH=settle CORNER=ss_cold
bench:
	signoff sim signoff/isotrim.toml $(BENCH) --corner $(CORNER)

# Short benches at the sixteen crossings, outside CI; writes doc/crossings.md
crossings: setup
	$(PYTHON) tools/crossings.py -j 8

# Generated netlists and tables
netlists:
	$(PYTHON) tools/array_netlist.py
	$(PYTHON) tools/trimsel_netlist.py

gmid:
	$(PYTHON) tools/gmid_tables.py
