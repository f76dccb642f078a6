# Timing of the routed odtap_ctrl with one library loaded (flow/run.sh runs it once for each of the
# four libraries of the range's ends, in openroad): the final database (6_final.odb), the project's
# SDC (flow/constraint.sdc, with the tree built: clocks propagated, 5 % derate early and late on
# cells and nets), and the parasitics that ORFS extracted from the routed layout (6_final.spef,
# OpenRCX with the platform's rules; the same extraction serves both libraries).
#
# Environment: ODTAP_CORNER (a library's corner name: ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 or
# ff_100C_1v95), ODTAP_RESULTS (ORFS's results folder), ODTAP_SDC,
# ODTAP_STA_REPORT (the report written), PDK_ROOT.
# The report's first lines are "name = value" figures that benches/flow_bench.py reads:
#   corner, library, parasitics, setup_slack_ns, hold_slack_ns (worst over every path group:
#   register to register, ports, recovery and removal, the synchronisers' datapath limits),
#   check_setup_findings, max_slew_violations, max_cap_violations
#   (the Liberty limits; the SDC sets no fanout limit, and OpenSTA's fanout count crashes without
#   one), then the line "end of figures"; then OpenSTA's own reports (check_setup, worst paths,
#   the synchronisers' paths, slew and capacitance violators).
foreach var {ODTAP_CORNER ODTAP_RESULTS ODTAP_SDC ODTAP_STA_REPORT PDK_ROOT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "sta.tcl: $var is not set" }
}
set corner $::env(ODTAP_CORNER)
set corners {ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95}
if {[lsearch -exact $corners $corner] < 0} { error "sta.tcl: ODTAP_CORNER must be one of $corners, not $corner" }
set lib_name sky130_fd_sc_hd__$corner
set lib_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$lib_name.lib
set odb $::env(ODTAP_RESULTS)/6_final.odb
set spef $::env(ODTAP_RESULTS)/6_final.spef
foreach f [list $lib_file $odb $spef $::env(ODTAP_SDC)] {
  if {![file readable $f]} { error "sta.tcl: cannot read $f" }
}

read_liberty $lib_file
read_db $odb
set ::clock_tree_built 1
read_sdc $::env(ODTAP_SDC)
# The 5 % derate, early and late on cells and nets, set here as well as in the SDC, so that this
# timing holds it whatever the SDC says.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
read_spef $spef

if {[llength [get_clocks -quiet clk]] != 1 || [llength [get_clocks -quiet REF]] != 1 ||
    [llength [get_clocks -quiet PCLK]] != 1} {
  error "sta.tcl: the SDC did not create the clocks REF, clk and PCLK"
}

proc worst {side {to ""}} {
  if {$to eq ""} {
    set slack [sta::worst_slack_cmd $side]
  } else {
    set paths [find_timing_paths -path_delay $side -to $to -group_path_count 1]
    if {[llength $paths] != 1} { error "sta.tcl: no $side path to $to" }
    set slack [get_property [lindex $paths 0] slack]
  }
  # OpenSTA gives seconds in sta:: commands and the SDC's unit (ns) through get_property.
  if {$to eq ""} { set slack [expr {$slack * 1e9}] }
  if {abs($slack) > 1e6} { error "sta.tcl: no constrained $side path (slack $slack)" }
  return [format %.4f $slack]
}

set setup [worst max]
set hold [worst min]
# check_setup's findings (unconstrained endpoints, unclocked registers, loops, generated clocks
# that reach no master), one line each: none is expected.
sta::redirect_string_begin
check_setup -verbose
set setup_findings [sta::redirect_string_end]
set setup_lines [llength [lsearch -all -inline -not -exact [split $setup_findings "\n"] ""]]
set slew_viol [sta::max_slew_violation_count]
set cap_viol [sta::max_capacitance_violation_count]

set out [open $::env(ODTAP_STA_REPORT) w]
puts $out "corner = $corner"
puts $out "library = $lib_name"
puts $out "parasitics = 6_final.spef"
puts $out "setup_slack_ns = $setup"
puts $out "hold_slack_ns = $hold"
puts $out "check_setup_findings = $setup_lines"
puts $out "max_slew_violations = $slew_viol"
puts $out "max_cap_violations = $cap_viol"
puts $out "end of figures"
close $out

puts "sta.tcl: $corner ($lib_name): setup $setup ns, hold $hold ns"
# OpenSTA's own reports after the figures, for the reader.
sta::redirect_file_append_begin $::env(ODTAP_STA_REPORT)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -from [get_clocks PCLK] -to [get_clocks clk] -path_delay max -group_path_count 20 -digits 3
report_checks -from [get_clocks clk] -to [get_clocks PCLK] -path_delay max -group_path_count 20 -digits 3
report_check_types -max_slew -max_capacitance -violators
sta::redirect_file_end
