# ==============================================================================
# datasheet.mk   datasheet tables, its own benches by hand, and its plots
# ==============================================================================

PYTHON ?= python3

DATASHEET     := doc/datasheet.rst
DATASHEET_RUN := build/datasheet_sim
GAIN_RUN      := build/gain_sweep
SETTLE_RUN    := build/settle_tt
GAIN_FREQUENCIES := 10e6,25e6,40e6,49e6
DATASHEET_BENCHES ?= blocks noise
DATASHEET_COMMIT  := $(shell git rev-parse --short HEAD)

comma := ,
space := $(subst ,, )

.PHONY: datasheet datasheet-sim datasheet-plots gain-plot settle-plot

# tables from the sign-off report in REPORT
datasheet: deps
	$(PYTHON) scripts/datasheet_tables.py $(REPORT) $(DATASHEET)

# The datasheet's own benches at their rows' corners by hand (blocks and noise,
# about 8 CPU-minutes; with residue about 34), and the tables from that run. A
# missed row is printed in the tables, so the exit status of signoff sim is logged
# and not acted on; a missing figure fails.
datasheet-sim: all
	signoff sim signoff/mooringhold.toml $(DATASHEET_BENCHES) -j 2 --out $(DATASHEET_RUN) > $(DATASHEET_RUN).log 2>&1; \
		echo "signoff sim exit status $$?" >> $(DATASHEET_RUN).log
	printf 'date=%s commit=%s benches=%s\n' "$$(date -u +%F)" "$(DATASHEET_COMMIT)" \
		"$(subst $(space),$(comma),$(strip $(DATASHEET_BENCHES)))" > $(DATASHEET_RUN)/sim_facts.txt
	$(PYTHON) scripts/datasheet_tables.py $(DATASHEET_RUN) $(DATASHEET)

# ramp and settle plots from the tt runs of the sign-off report in REPORT
datasheet-plots: deps
	$(PYTHON) scripts/plot_ramp.py $(REPORT)/spec/ramp/tt/ramp.dat doc/ramp_tt.png \
		"$$($(PYTHON) scripts/datasheet_tables.py --name $(REPORT))"
	$(PYTHON) scripts/plot_settle.py $(REPORT)/spec/settle/tt/settle.dat doc/settle_tt.png \
		"$$($(PYTHON) scripts/datasheet_tables.py --name $(REPORT))"

# sine bench at tt at a few frequencies, about 22 CPU-minutes
gain-plot: all
	signoff sim signoff/mooringhold.toml sine_sweep --corner tt --at fsig=$(GAIN_FREQUENCIES) -j 2 \
		--out $(GAIN_RUN) > $(GAIN_RUN).log 2>&1 || { tail -n 20 $(GAIN_RUN).log; exit 1; }
	$(PYTHON) scripts/plot_gain.py $(GAIN_RUN)/spec/sine_sweep build/gain_tt.png \
		"make gain-plot at $$(git rev-parse --short HEAD)"

# settle bench at tt, about 3 CPU-minutes
settle-plot: all
	signoff sim signoff/mooringhold.toml settle --corner tt --out $(SETTLE_RUN) > $(SETTLE_RUN).log 2>&1 \
		|| { tail -n 20 $(SETTLE_RUN).log; exit 1; }
	$(PYTHON) scripts/plot_settle.py $(SETTLE_RUN)/spec/settle/tt/settle.dat build/settle_tt.png \
		"make settle-plot at $$(git rev-parse --short HEAD)"
