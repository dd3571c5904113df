# ==============================================================================
# drivers.mk     driver delay tables, driver and mux benches
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk

DELAY_DIR    := build/tables
DELAY_TABLES := $(DELAY_DIR)/delay_inverter_tt.csv $(DELAY_DIR)/delay_inverter_ss_hot.csv \
                $(DELAY_DIR)/delay_shifter_tt.csv $(DELAY_DIR)/delay_shifter_ss_cold_3v6.csv
DRIVER_RUN   := build/drivers

DRIVER_FIGURES   := nsteer_on_ns nsteer_off_ns psteer_on_ns psteer_off_ns reset_on_ns reset_off_ns \
                    select_on_ns select_off_ns nsteer_overlap_ns psteer_overlap_ns overlap_mid_diff_ps \
                    select_gap_ns i_vdd_ua i_vddl_ua vhn_source_ua vlp_sink_ua
FOLLOWER_FIGURES := held_step_uv held_peak_mv tau_ns cin_ff
MUX_FIGURES      := mux_gain mux_nl_pct settle_err_uv settle_err_pct shared_err_uv mux_current_ua

.PHONY: delay-tables test-drivers

# delay tables of the driver stages
delay-tables: $(DELAY_TABLES)

$(DELAY_DIR)/delay_inverter_tt.csv: scripts/delay_table.py
	$(PYTHON) $< inverter $@ --corner tt --temp 27 --vdd 3.3 --vddl 1.2

$(DELAY_DIR)/delay_inverter_ss_hot.csv: scripts/delay_table.py
	$(PYTHON) $< inverter $@ --corner ss --temp 125 --vdd 3.0 --vddl 1.08

$(DELAY_DIR)/delay_shifter_tt.csv: scripts/delay_table.py
	$(PYTHON) $< shifter $@ --corner tt --temp 27 --vdd 3.3 --vddl 1.2

# the shifter's hardest case: weakest input pair against the strongest latch
$(DELAY_DIR)/delay_shifter_ss_cold_3v6.csv: scripts/delay_table.py
	$(PYTHON) $< shifter $@ --corner ss --temp -40 --vdd 3.6 --vddl 1.08

# driver, follower and mux benches at the typical corner
# Every figure must be printed, so a deck that stops early fails here.
test-drivers: deps
	$(BLOCK_SIM) driver follower mux --out $(DRIVER_RUN) > $(DRIVER_RUN).log 2>&1 \
		|| { tail -n 20 $(DRIVER_RUN).log; exit 1; }
	@status=0; for figure in $(DRIVER_FIGURES); do \
		grep -E "^$$figure = " $(DRIVER_RUN)/spec/driver/tt/run.log || { echo "driver: $$figure missing"; status=1; }; \
	done; \
	for figure in $(FOLLOWER_FIGURES); do \
		grep -E "^$$figure = " $(DRIVER_RUN)/spec/follower/tt/run.log || { echo "follower: $$figure missing"; status=1; }; \
	done; \
	for figure in $(MUX_FIGURES); do \
		grep -E "^$$figure = " $(DRIVER_RUN)/spec/mux/tt/run.log || { echo "mux: $$figure missing"; status=1; }; \
	done; exit $$status
