source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose

# worst of every setup-type and hold-type check at each corner
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded -digits 3
  set slack [expr {min([worst_slack -corner $corner -max], [worst_slack -corner $corner -min])}]
  if {abs($slack) > 1e6} {
    error "no constrained path at the $corner corner"
  }
  puts [format "slack_%s_ns = %.3f" $corner $slack]
}
