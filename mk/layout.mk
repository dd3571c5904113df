# ==============================================================================
# layout.mk      drawn core: GDS, drawn checks and plot
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_DIR := build/layout

.PHONY: layout layout-check layout-plot

# the GDS takes a few seconds, so every build makes it
all: layout

layout: $(LAYOUT_DIR)/core.gds

$(LAYOUT_DIR)/core.gds: layout/core.py layout/pcell.py circuits/cell.sp | build/deps.stamp
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) layout/core.py $@

# DRC, LVS and extraction of the core alone
layout-check: layout
	signoff run -j 2 --only drc,lvs,pex signoff/core.toml

layout-plot: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_DIR)/core.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@
