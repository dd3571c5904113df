# ==============================================================================
# model.mk       model bench by hand, its parameter set and held-out run
# ==============================================================================

PYTHON ?= python3

MODEL_RUN    := build/model_tt
MODEL_PARAMS := tests/cases/model_tt.params

.PHONY: model-params

# model bench at tt; its parameter set is kept for the logic benches
model-params: all
	signoff sim signoff/mooringhold.toml model --corner tt --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1 \
		|| { tail -n 20 $(MODEL_RUN).log; exit 1; }
	cat $(MODEL_RUN).log
	mkdir -p tests/cases
	{ echo "# written by make model-params from the model bench at tt in $(MODEL_RUN), commit $$(git rev-parse --short HEAD)"; \
	  grep -v '^#' $(MODEL_RUN)/spec/model/tt/model.params; } > $(MODEL_PARAMS)

MODEL_HELDOUT_RUN := build/model_heldout

.PHONY: model-heldout

# the model against a sine through the whole circuit at tt, about 17 CPU-minutes
model-heldout: all
	signoff sim signoff/mooringhold.toml model_heldout --corner tt --out $(MODEL_HELDOUT_RUN) \
		> $(MODEL_HELDOUT_RUN).log 2>&1 || { tail -n 20 $(MODEL_HELDOUT_RUN).log; exit 1; }
	cat $(MODEL_HELDOUT_RUN).log

RESIDUE_RUN := build/residue_tt

.PHONY: model-residue

# the model against the residue bench's full-scale steps at tt, with the
# parameter set of make model-params, about 7 CPU-minutes
model-residue: all
	test -f $(MODEL_RUN)/spec/model/tt/model.params || { echo "run make model-params first"; exit 1; }
	signoff sim signoff/mooringhold.toml residue --corner tt --out $(RESIDUE_RUN) > $(RESIDUE_RUN).log 2>&1 \
		|| { tail -n 20 $(RESIDUE_RUN).log; exit 1; }
	$(PYTHON) -B scripts/model_residue.py $(RESIDUE_RUN)/spec/residue/tt/residue.dat \
		$(MODEL_RUN)/spec/model/tt/model.params $(RESIDUE_RUN)/model
