# ==============================================================================
# report.tcl     routed sequencer's slack and DRC at both corners
# ==============================================================================

set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

# design and corners
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc flow/sequencer.sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# slack
# Each corner's worst path in every group, for setup and for hold. The
# derate comes with the SDC.
foreach corner {slow fast} {
  foreach delay {max min} {
    puts "paths $corner $delay"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew capacitance} -digits 4
  }
}

# routing and DRC
puts "antenna_nets [check_antennas]"
drt::check_drc -output_file $::env(REPORTS_DIR)/6_check_drc.rpt
