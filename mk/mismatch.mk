# ==============================================================================
# mismatch.mk        long mismatch runs outside CI
# ==============================================================================

MISMATCH_RUN := build/mismatch_200

.PHONY: mismatch-200

# 200 samples at tt and ss_cold, about 18 CPU-hours
mismatch-200: all
	signoff sim signoff/mooringhold.toml mismatch --corner tt,ss_cold --samples 200 -j $(shell nproc) --out $(MISMATCH_RUN) || echo "mismatch-200: signoff sim reported failures, counted below"
	$(PYTHON) scripts/sigma_bounds.py $(MISMATCH_RUN) mismatch offset_dev_pct gain_dev_pct > $(MISMATCH_RUN)/sigma.txt; \
	  status=$$?; cat $(MISMATCH_RUN)/sigma.txt; exit $$status

OFFSET_RUN := build/offset_pooled

.PHONY: offset-pooled

# channel offset and gain at ss_hot pooled over the four channels, 32 samples,
# about 100 CPU-minutes
offset-pooled: all
	signoff sim signoff/mooringhold.toml mismatch --corner ss_hot --samples 32 -j $(shell nproc) --out $(OFFSET_RUN) || echo "offset-pooled: signoff sim reported failures, counted below"
	$(PYTHON) scripts/sigma_bounds.py $(OFFSET_RUN) mismatch 'offset_ch*_pct' 'gain_ch*_pct' offset_dev_pct > $(OFFSET_RUN)/sigma.txt; \
	  status=$$?; cat $(OFFSET_RUN)/sigma.txt; exit $$status
