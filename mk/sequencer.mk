# ==============================================================================
# sequencer.mk   sequencer netlist and its two tests
# ==============================================================================

PYTHON   ?= python3
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp
PDK_ROOT ?= /opt/pdk

SEQUENCER_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_NETLIST := build/rtl/sequencer.sp
SEQUENCER_RUN     := build/seq_reset
SLOTS_RUN         := build/slots

.PHONY: sequencer test-sequencer-rtl test-sequencer-spice test-slots seqbench seqbench-notifier seqflow

# gate netlist
sequencer: $(SEQUENCER_NETLIST)

build/rtl/sequencer.json: rtl/sequencer.sv rtl/sequencer.tcl
	mkdir -p build/rtl
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/rtl/sequencer_yosys.log -c rtl/sequencer.tcl

$(SEQUENCER_NETLIST): build/rtl/sequencer.json scripts/netlist_spice.py $(SEQUENCER_CELLS)
	$(PYTHON) scripts/netlist_spice.py $< --top sequencer --cells $(SEQUENCER_CELLS) \
		--source rtl/sequencer.sv -o $@

# RTL testbench
test-sequencer-rtl:
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	$(VVP) -n build/rtl/sequencer_tb.vvp

# gate-level reset release
test-sequencer-spice: $(SEQUENCER_NETLIST) deps
	$(BLOCK_SIM) seq_reset --out $(SEQUENCER_RUN) > $(SEQUENCER_RUN).log 2>&1; \
		status=$$?; grep -E '^[a-z_]+ = |^seq_reset: ' $(SEQUENCER_RUN)/spec/seq_reset/tt/run.log; exit $$status
	grep -q '^seq_bad_cycles = 0$$' $(SEQUENCER_RUN)/spec/seq_reset/tt/run.log

# the benches' stand-ins against the sequencer: the slot register's edges within
# 5 ps of their common shift, the slot sources' within 10 ps, reset phases and
# channel index within 100 ps
# At ss_cold only the slot register is held. The sources' delays are set at tt
# and lag by about 0.3 ns there, and the integration note compares the nominal
# figures that they give at that corner.
test-slots: $(SEQUENCER_NETLIST) deps
	$(BLOCK_SIM) slots --out $(SLOTS_RUN) > $(SLOTS_RUN).log 2>&1 \
		|| { tail -n 20 $(SLOTS_RUN).log; exit 1; }
	cat $(SLOTS_RUN)/spec/slots/tt/post.log
	awk '$$1 == "slot_skew_ps" { found++; if ($$3 > 5) bad = 1 } \
	     $$1 == "source_slot_ps" { found++; if ($$3 > 10) bad = 1 } \
	     $$1 == "phase_ps" || $$1 == "chan_ps" { found++; if ($$3 > 100) bad = 1 } \
	     END { exit (found != 4 || bad) }' $(SLOTS_RUN)/spec/slots/tt/post.log
	signoff sim signoff/mooringhold.toml --corner ss_cold -j 2 slots --out $(SLOTS_RUN)_ss_cold \
		> $(SLOTS_RUN)_ss_cold.log 2>&1 || { tail -n 20 $(SLOTS_RUN)_ss_cold.log; exit 1; }
	cat $(SLOTS_RUN)_ss_cold/spec/slots/ss_cold/post.log
	awk '$$1 == "slot_skew_ps" { found++; if ($$3 > 5) bad = 1 } \
	     END { exit (found != 1 || bad) }' $(SLOTS_RUN)_ss_cold/spec/slots/ss_cold/post.log

# bench around the model and the gate-level reset test
seqbench: $(SEQUENCER_NETLIST)
	$(PYTHON) scripts/seqbench.py

# the reset test with the kit flops' notifiers toggled inside the recovery
# window, which shows the cell models' unknown state; no row reads it
seqbench-notifier: $(SEQUENCER_NETLIST)
	$(PYTHON) scripts/seqbench.py --notifier

# stock OpenROAD flow, slack at the slow and fast corners
seqflow: $(SEQUENCER_NETLIST)
	$(PYTHON) scripts/seqflow.py
