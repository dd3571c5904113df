# ==============================================================================
# sequencer.sdc  timing constraints of the sequencer
# ==============================================================================

current_design sequencer

# clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {clk rst_n}]
set_load 0.02 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# rst_n is asynchronous and reaches only the synchronizer's reset pins, whose
# release the seqbench reset test covers at every point of the cycle.
set_false_path -from [get_ports rst_n]
