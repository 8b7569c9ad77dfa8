set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner {slow fast} {
  foreach delay {max min} {
    puts -nonewline "sta $corner $delay "
    puts [format %.4f [worst_slack -$delay -scene $corner]]
  }
}
report_checks -path_delay min_max -scene slow -format full_clock_expanded > $::env(FLOW_OUT)/sta_slow.rpt
report_checks -path_delay min_max -scene fast -format full_clock_expanded > $::env(FLOW_OUT)/sta_fast.rpt
report_check_types -max_slew -max_capacitance -violators > $::env(FLOW_OUT)/sta_drv.rpt

# every placed cell, decap and tap cells too, for the power-down deck
write_verilog $::env(FLOW_OUT)/ctrl_cells.v
