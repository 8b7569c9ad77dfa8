set results $::env(FLOW_RESULTS)
set scenes [dict create {*}$::env(FLOW_SCENES)]

define_corners {*}[dict keys $scenes]
dict for {scene lib} $scenes {
  read_liberty -corner $scene $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach scene [dict keys $scenes] {
  foreach delay {max min} {
    puts "sta $scene $delay [format %.4f [worst_slack -$delay -scene $scene]]"
  }
  report_checks -path_delay min_max -scene $scene -format full_clock_expanded \
    > $::env(FLOW_OUT)/sta_$scene.rpt
}
report_check_types -max_slew -max_capacitance -violators > $::env(FLOW_OUT)/sta_drv.rpt

# every placed cell, decap and tap cells too, for the power-down deck
write_verilog $::env(FLOW_OUT)/ctrl_cells.v
