# ORFS's POST_CTS_TCL (scripts/cts.tcl, after the clock tree and its legalisation; the flow's own
# repair after CTS is off: SKIP_CTS_REPAIR_TIMING = 1 in flow/config.mk). Port budgets follow the
# built tree: the SDC is read again with ::clock_tree_built set (every clock propagated), then
# timing is repaired at both corners and the placement legalised, as "closing: tool traps between
# a stock flow and sign-off" (every kit) describes. SDC_FILE is unset by this stage, so the SDC's
# path comes under the project's own name ODTAP_SDC (flow/config.mk).
if {![info exists ::env(ODTAP_SDC)] || ![file readable $::env(ODTAP_SDC)]} {
  error "post_cts.tcl: ODTAP_SDC does not name a readable SDC"
}
set ::clock_tree_built 1
log_cmd read_sdc $::env(ODTAP_SDC)
if {[llength [get_clocks -quiet clk]] != 1} {
  error "post_cts.tcl: the SDC created no clock clk (clkdiv_buf/X missing after the tree?)"
}

log_cmd estimate_parasitics -placement
repair_timing_helper

set odtap_result [catch { detailed_placement } odtap_msg]
if {$odtap_result != 0} {
  save_progress 4_1_error
  error "post_cts.tcl: detailed placement failed after the repair: $odtap_msg"
}
check_placement -verbose
log_cmd estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
