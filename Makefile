# ==============================================================================
# Makefile           build, tests and sign-off of mooringhold
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff pending ramp-plot clean

all: tables delay-tables sequencer

include $(wildcard mk/*.mk)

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
	$(PYTHON) scripts/plot_ramp.py build/ramp_tt/spec/ramp/tt/ramp.dat doc/ramp_tt.png

clean:
	rm -rf build
