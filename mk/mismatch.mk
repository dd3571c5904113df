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
