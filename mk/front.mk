# ==============================================================================
# front.mk       gm/ID tables, the front-end and the reset block benches
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk

TABLE_DIR := build/tables
TABLES    := $(foreach kind,nmos pmos,$(foreach corner,tt ss_cold ss_hot ff_hot,$(TABLE_DIR)/$(kind)_$(corner).csv))
FRONT_RUN := build/front

FRONT_FIGURES := icm_ua ip_icm_ratio vds_v vhn_v vlp_v vrst_v gm_d_us gm_nl_pct y_margin_v z_margin_v
RESET_FIGURES := reset_tau_ns reset_left_pct

.PHONY: tables test-front

# gm/ID tables, one per device and sign-off corner
tables: $(TABLES)

$(TABLE_DIR)/%_tt.csv: scripts/gmid_table.py
	$(PYTHON) $< $* $@ --corner tt --temp 27

$(TABLE_DIR)/%_ss_cold.csv: scripts/gmid_table.py
	$(PYTHON) $< $* $@ --corner ss --temp -40

$(TABLE_DIR)/%_ss_hot.csv: scripts/gmid_table.py
	$(PYTHON) $< $* $@ --corner ss --temp 125

$(TABLE_DIR)/%_ff_hot.csv: scripts/gmid_table.py
	$(PYTHON) $< $* $@ --corner ff --temp 125

# front-end and reset block benches at the typical corner
# Every figure must be printed, so a deck that stops early fails here.
test-front: deps
	$(BLOCK_SIM) front_dc reset_tau --out $(FRONT_RUN) > $(FRONT_RUN).log 2>&1 \
		|| { tail -n 20 $(FRONT_RUN).log; exit 1; }
	@status=0; for figure in $(FRONT_FIGURES); do \
		grep -E "^$$figure = " $(FRONT_RUN)/spec/front_dc/tt/run.log || { echo "front_dc: $$figure missing"; status=1; }; \
	done; for figure in $(RESET_FIGURES); do \
		grep -E "^$$figure = " $(FRONT_RUN)/spec/reset_tau/tt/run.log || { echo "reset_tau: $$figure missing"; status=1; }; \
	done; exit $$status
