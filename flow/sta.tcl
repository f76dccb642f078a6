# Timing of the routed odtap_ctrl with one library loaded (flow/run.sh runs it once for each of the
# four libraries of the range's ends, in openroad): the final database (6_final.odb), the project's
# SDC (flow/constraint.sdc, with the tree built: clocks propagated, 5 % derate early and late on
# cells and nets), and the parasitics that ORFS extracted from the routed layout (6_final.spef,
# OpenRCX with the platform's rules; the same extraction serves every library).
#
# Environment: ODTAP_CORNER (a library's corner name: ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 or
# ff_100C_1v95), ODTAP_RESULTS (ORFS's results folder), ODTAP_SDC,
# ODTAP_STA_REPORT (the report written), PDK_ROOT.
# The report's first lines are "name = value" figures that benches/flow_bench.py reads:
#   corner, library, parasitics, setup_slack_ns, hold_slack_ns (worst over every path group:
#   register to register, ports, recovery and removal, the synchronisers' datapath limits),
#   check_setup_findings, max_slew_violations, max_cap_violations
#   (the Liberty limits; the SDC sets no fanout limit, and OpenSTA's fanout count crashes without
#   one); crossing_paths and crossing_paths_other (the paths between the clock groups REF and clk
#   on one side, PCLK on the other, one for each startpoint and endpoint, and those of them that
#   end elsewhere than at a synchroniser's first flip-flop); rst_n_endpoints_other (flip-flop pins
#   or ports that rst_n reaches other than the reset synchronisers') and rst_n_path_cells (the
#   cells between the port and them); recovery_slack_ns and removal_slack_ns (the worst of OpenSTA's
#   asynchronous path group: the synchronised resets' releases); the worst paths' pins by name
#   (setup_worst_from, setup_worst_to, hold_worst_from, hold_worst_to, recovery_worst_to,
#   removal_worst_to); then the line "end of figures"; then the crossings and rst_n's cells listed,
#   and OpenSTA's own reports (check_setup, worst paths, rst_n's path, recovery and removal, the
#   synchronisers' paths, slew and capacitance violators).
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

# The worst path of each kind by name: its startpoint and endpoint pins (the worst over every path
# group, the same path whose slack is setup_slack_ns or hold_slack_ns).
proc worst_path {side} {
  set best ""
  set best_slack 1e30
  foreach path [find_timing_paths -path_delay $side -group_path_count 1 -endpoint_path_count 1] {
    set slack [get_property $path slack]
    if {$slack < $best_slack} {
      set best_slack $slack
      set best $path
    }
  }
  if {$best eq ""} { error "sta.tcl: no $side path to name" }
  return [list [odtap_pin_name [get_property $best startpoint]] \
            [odtap_pin_name [get_property $best endpoint]] [format %.4f $best_slack]]
}
# A pin's or a port's name, with no spaces (the report's figure lines take one word).
proc odtap_pin_name {pin} {
  return [string map {" " "_"} [get_full_name $pin]]
}
lassign [worst_path max] setup_from setup_to setup_path_slack
lassign [worst_path min] hold_from hold_to hold_path_slack
if {abs($setup_path_slack - $setup) > 0.0011 || abs($hold_path_slack - $hold) > 0.0011} {
  error "sta.tcl: the named worst paths ($setup_path_slack, $hold_path_slack ns) are not the worst slacks ($setup, $hold ns)"
}

# ---- Clock-domain crossings, read from the routed database --------------------------------------
# The synchronisers' first flip-flops (rtl/odtap_ctrl.sv's names; the SDC's odtap_regs finds a
# register by the net its output drives, and fails for a name that matches nothing):
#   into clk from PCLK: cfg_meta (CTRL, TRIM0..3), rq_meta, cq_meta (the command counts),
#     ack_meta (the snapshot's acknowledge), rst_meta and rst_sync_n (ref_dead's asynchronous clear);
#   into PCLK from clk: hb_meta (the heartbeat), tog_meta (the snapshot's toggle), p_snap (the
#     snapshot, taken once its toggle has passed tog_meta and the next stage);
#   from rst_n: the reset synchronisers ref_rst_meta, ref_rst_n (REF), keep_meta, rst_keep_n
#     (clk), prst_meta, prst_n (PCLK).
# Every path launched in one clock group (REF and clk; PCLK) and captured in the other must end at
# one of them: crossing_paths counts the crossing paths (one for each startpoint and endpoint
# pair), crossing_paths_other those that end elsewhere (each listed in the report).
proc odtap_cell_names {cells} {
  set names {}
  foreach cell $cells { lappend names [get_full_name $cell] }
  return $names
}
set sync_first [odtap_cell_names [odtap_regs {cfg_meta* rq_meta* cq_meta* ack_meta rst_meta rst_sync_n
                                               hb_meta tog_meta p_snap*}]]
set rst_sync [odtap_cell_names [odtap_regs {ref_rst_meta ref_rst_n keep_meta rst_keep_n prst_meta prst_n}]]
set crossing_first [concat $sync_first $rst_sync]

# The cell of a pin (an empty name for a port).
proc odtap_pin_cell {pin} {
  if {[get_property $pin is_port]} { return "" }
  return [get_full_name [get_cells -of_objects $pin]]
}
set crossings {}
set crossings_other {}
foreach {from to} {{REF clk} PCLK PCLK {REF clk}} {
  foreach path [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
                  -group_path_count 100000 -endpoint_path_count 1000 -unique_paths_to_endpoint] {
    set start [get_property $path startpoint]
    set end [get_property $path endpoint]
    set line "[get_full_name $start] ([join $from /]) -> [get_full_name $end] ([join $to /]),\
      slack [format %.3f [get_property $path slack]] ns"
    lappend crossings $line
    if {[lsearch -exact $crossing_first [odtap_pin_cell $end]] < 0} {
      lappend crossings_other $line
    }
  }
}
if {[llength $crossings] == 0} { error "sta.tcl: no path between the clock groups (REF and clk; PCLK)" }
# Nothing else is cut: every path under the SDC's set_max_delay (OpenSTA's path group "path
# delay") must end at one of the same flip-flops (the crossings, and rst_n into pclk's reset
# synchroniser); one that ends elsewhere stops the timing with an error.
set cut_paths {}
foreach path [find_timing_paths -path_group [list {path delay}] -path_delay max -group_path_count 100000 \
                -endpoint_path_count 1000 -unique_paths_to_endpoint] {
  set line "[get_full_name [get_property $path startpoint]] -> [get_full_name [get_property $path endpoint]],\
    slack [format %.3f [get_property $path slack]] ns"
  if {[lsearch -exact $crossing_first [odtap_pin_cell [get_property $path endpoint]]] < 0} {
    error "sta.tcl: a path under the SDC's max delay ends elsewhere than at a synchroniser: $line"
  }
  lappend cut_paths $line
}
if {[llength $cut_paths] < [llength $crossings]} {
  error "sta.tcl: [llength $cut_paths] paths under the SDC's max delay, fewer than the [llength $crossings] crossings"
}

# rst_n: the cells it reaches (through buffers) must be the reset synchronisers' flip-flops alone;
# the cells between the port and them are listed (a delay cell there is hold repair's).
# The walk goes from net to net through every cell that is not a flip-flop or a latch (buffers,
# delay cells, any gate) and stops at flip-flops, latches and output ports. The kit's flip-flops
# are named df*, edf*, sdf*, its latches dl[rx]* and (s)dlclkp; its delay cells dlygate* and
# dlymetal* are no latches.
set rst_n_other {}
set rst_n_path_cells {}
set rst_n_ends {}
# (OpenSTA finds no net of a port: the port's net bears its name, which is checked.)
set odtap_nets [get_nets -quiet rst_n]
if {[llength $odtap_nets] != 1 ||
    [lsearch -exact [odtap_cell_names [get_ports -quiet -of_objects $odtap_nets]] rst_n] < 0} {
  error "sta.tcl: no net rst_n on the port rst_n"
}
set odtap_seen {}
while {[llength $odtap_nets] > 0} {
  set net [lindex $odtap_nets 0]
  set odtap_nets [lrange $odtap_nets 1 end]
  foreach port [get_ports -quiet -of_objects $net -filter "direction == output"] {
    lappend rst_n_other [get_full_name $port]
  }
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    set name [get_full_name $cell]
    if {[lsearch -exact $odtap_seen $name] >= 0} { continue }
    lappend odtap_seen $name
    if {[regexp {__(df|edf|sdf|dl[rx]|s?dlclkp)} [get_property $cell ref_name]]} {
      lappend rst_n_ends "[get_full_name $pin] ([get_property $cell ref_name])"
      if {[lsearch -exact $rst_sync $name] < 0} { lappend rst_n_other [get_full_name $pin] }
      continue
    }
    lappend rst_n_path_cells "$name ([get_property $cell ref_name])"
    foreach out [get_pins -quiet -of_objects $cell -filter "direction == output"] {
      set onet [get_nets -quiet -of_objects $out]
      if {[llength $onet] == 1} { lappend odtap_nets $onet }
    }
  }
}
if {[llength $rst_n_ends] == 0} { error "sta.tcl: rst_n reaches no flip-flop" }

# The recovery and removal checks (the synchronised resets' releases, and rst_n's recovery at the
# synchronisers' clears under its cut): the worst of each, which must exist.
proc odtap_async_worst {side} {
  set paths [find_timing_paths -path_delay $side -path_group asynchronous -group_path_count 1]
  if {[llength $paths] != 1} { error "sta.tcl: no [expr {$side eq "max" ? "recovery" : "removal"}] check" }
  set path [lindex $paths 0]
  return [list [format %.4f [get_property $path slack]] [odtap_pin_name [get_property $path endpoint]]]
}
lassign [odtap_async_worst max] recovery recovery_to
lassign [odtap_async_worst min] removal removal_to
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
puts $out "crossing_paths = [llength $crossings]"
puts $out "crossing_paths_other = [llength $crossings_other]"
puts $out "rst_n_endpoints_other = [llength $rst_n_other]"
puts $out "rst_n_path_cells = [llength $rst_n_path_cells]"
puts $out "recovery_slack_ns = $recovery"
puts $out "removal_slack_ns = $removal"
puts $out "setup_worst_from = $setup_from"
puts $out "setup_worst_to = $setup_to"
puts $out "hold_worst_from = $hold_from"
puts $out "hold_worst_to = $hold_to"
puts $out "recovery_worst_to = $recovery_to"
puts $out "removal_worst_to = $removal_to"
puts $out "end of figures"
close $out

puts "sta.tcl: $corner ($lib_name): setup $setup ns, hold $hold ns"
# OpenSTA's own reports after the figures, for the reader.
sta::redirect_file_append_begin $::env(ODTAP_STA_REPORT)
puts "Paths between the clock groups (REF and clk; PCLK), one for each startpoint and endpoint:"
foreach line $crossings { puts "  $line" }
puts "Of those, ending elsewhere than at a synchroniser's first flip-flop: [llength $crossings_other]"
foreach line $crossings_other { puts "  $line" }
puts "Paths under the SDC's max delay (the cut ones), one for each startpoint and endpoint: [llength $cut_paths]"
foreach line $cut_paths { puts "  $line" }
puts "rst_n's endpoints other than the reset synchronisers': [llength $rst_n_other]"
foreach name $rst_n_other { puts "  $name" }
puts "rst_n's flip-flop pins: [llength $rst_n_ends]"
foreach name $rst_n_ends { puts "  $name" }
puts "Cells between rst_n and the reset synchronisers: [llength $rst_n_path_cells]"
foreach name $rst_n_path_cells { puts "  $name" }
report_checks -from [get_ports rst_n] -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_group asynchronous -path_delay max -format full_clock_expanded -digits 3
report_checks -path_group asynchronous -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -from [get_clocks PCLK] -to [get_clocks clk] -path_delay max -group_path_count 20 -digits 3
report_checks -from [get_clocks clk] -to [get_clocks PCLK] -path_delay max -group_path_count 20 -digits 3
report_check_types -max_slew -max_capacitance -violators
sta::redirect_file_end
