# Routed sequencer: wiring, netlist, slack and routing figures (make run RUN_SCRIPT=...)
package require json

set results $::env(RESULTS_DIR)

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $results/5_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# wiring from the platform's extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/tcam_seq.spef
read_spef $results/tcam_seq.spef

# every instance, fill and tap cells too
write_verilog $results/tcam_seq.v

# worst slack over both Liberty corners
proc worst { kind } {
  set slack {}
  foreach corner $::env(CORNERS) {
    set value [sta::worst_slack -corner $corner -$kind]
    if { ![string is double -strict $value] || abs($value) > 1e3 } {
      error "no $kind slack at corner $corner"
    }
    lappend slack $value
  }
  return [tcl::mathfunc::min {*}$slack]
}
set setup [worst max]
set hold [worst min]

# violations left by the detailed router, from the flow's own record of that step
set file [open $::env(LOG_DIR)/5_2_route.json]
set metrics [json::json2dict [read $file]]
close $file
set violations [dict get $metrics detailedroute__route__drc_errors]

set file [open $results/figures.txt w]
puts $file [format "setup_slack_ns = %.3f" $setup]
puts $file [format "hold_slack_ns = %.3f" $hold]
puts $file "route_violations = $violations"
close $file
