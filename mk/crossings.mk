# ==============================================================================
# crossings.mk   block benches at the crossing corners, outside CI
# ==============================================================================

PYTHON ?= python3

CROSSINGS_CONFIG  := signoff/crossings/crossings.toml
CROSSINGS_RUN     := build/crossings
CROSSINGS_BENCHES := front_dc reset_tau driver follower mux seq_reset
CROSSINGS_CORNERS := tt ff_3v0_hot ff_3v6_cold ss_3v6_cold sf fs tt_passive_wcs tt_passive_bcs
CROSSINGS_JOBS    ?= 2

.PHONY: crossings

# every block bench at every crossing, then the table
# One signoff sim per corner, because seq_reset never reads vdd and signoff
# refuses such a deck across corners of unlike vdd. Its exit status is logged and
# not acted on, since seq_reset exits non-zero on a logic failure that it still
# prints as figures. The table script fails the target when a figure is missing.
crossings: sequencer deps
	rm -rf $(CROSSINGS_RUN)
	mkdir -p $(CROSSINGS_RUN)
	@for corner in $(CROSSINGS_CORNERS); do \
		echo "crossings: $$corner"; \
		signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner -j $(CROSSINGS_JOBS) \
			--out $(CROSSINGS_RUN)/$$corner > $(CROSSINGS_RUN)/$$corner.log 2>&1; \
		echo "signoff sim exit status $$?" >> $(CROSSINGS_RUN)/$$corner.log; \
	done
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS_CONFIG) $(CROSSINGS_RUN) doc/crossings.rst
