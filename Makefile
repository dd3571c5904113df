# ==============================================================================
# Makefile           build, tests and sign-off of mooringhold
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
REPORT  ?= build/signoff/mooringhold

# block benches at tt, one core each
BLOCK_SIM = signoff sim signoff/mooringhold.toml --corner tt -j 2

.PHONY: all deps test signoff pending ramp-plot results clean

all: deps tables delay-tables sequencer

include $(wildcard mk/*.mk)

# Python packages that the scripts and tests import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# tests
test: all test-front test-drivers
	$(PYTHON) -m pytest -q tests

# sign-off, every configuration whole
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# ramp at typical, with its transfer plot
ramp-plot: all
	signoff sim signoff/mooringhold.toml ramp --corner tt --out build/ramp_tt
	$(PYTHON) scripts/plot_ramp.py build/ramp_tt/spec/ramp/tt/ramp.dat build/ramp_tt.png \
		"make ramp-plot at $$(git rev-parse --short HEAD)"

# README and datasheet tables from the sign-off report in REPORT
results: deps
	$(PYTHON) scripts/results_table.py $(REPORT) README.md
	$(PYTHON) scripts/datasheet_tables.py $(REPORT) doc/datasheet.rst

clean:
	rm -rf build
