# ORFS's POST_SYNTH_TCL (scripts/synth_odb.tcl, after the synthesised netlist and the SDC are
# loaded, before 1_synth.odb and 1_synth.sdc are written): inserts the buffer clkdiv_buf after
# the divider register, and reads the SDC again so that the generated clock clk sits on its output.
#
# Why: the tree builder crashes on a generated clock that sits on a divider flip-flop's own
# output ("closing: tool traps between a stock flow and sign-off", every kit). The divider
# register is the flip-flop clocked by the port ref whose output is the net clk (rtl/odtap_ctrl.sv:
# the toggle flip-flop clk). Every clock pin of a register on that net moves to the buffer's
# output; the divider's own feedback (its inverter) stays on the register's output, so no data
# path runs through the clock's definition pin.

set odtap_block [ord::get_db_block]
set odtap_clk_net [$odtap_block findNet clk]
if {$odtap_clk_net eq "NULL"} {
  error "post_synth.tcl: the synthesised netlist has no net clk (the divider register's output)"
}

# The divider register: the net's one driver, a flip-flop whose clock pin is on the port ref.
set odtap_div ""
set odtap_sinks {}
set odtap_sink_iterms {}
foreach iterm [$odtap_clk_net getITerms] {
  set mterm [$iterm getMTerm]
  if {[$mterm getIoType] eq "OUTPUT"} {
    if {$odtap_div ne ""} { error "post_synth.tcl: net clk has more than one driver" }
    set odtap_div [$iterm getInst]
    continue
  }
  set pin [sta::find_pin "[[$iterm getInst] getName]/[$mterm getName]"]
  if {$pin ne "NULL" && [get_property $pin is_register_clock]} {
    lappend odtap_sinks $pin
    lappend odtap_sink_iterms $iterm
  }
}
if {$odtap_div eq ""} { error "post_synth.tcl: net clk has no driver" }
set odtap_div_name [$odtap_div getName]
set odtap_div_ck [get_pins -quiet "$odtap_div_name/CLK"]
if {[llength $odtap_div_ck] != 1 || [get_full_name [get_nets -of_objects $odtap_div_ck]] ne "ref"} {
  error "post_synth.tcl: the driver of net clk ($odtap_div_name) is not a flip-flop clocked by ref"
}
if {[llength $odtap_sinks] < 2} {
  error "post_synth.tcl: net clk reaches [llength $odtap_sinks] register clock pins (expected the logic's registers)"
}
puts "post_synth.tcl: divider register $odtap_div_name ([[$odtap_div getMaster] getName]);\
  [llength $odtap_sinks] register clock pins of net clk move to clkdiv_buf"

# A clock buffer of the kit drives the registers (the tree builder buffers its output further):
# the instance clkdiv_buf, its input on the net clk, its output on a new net clk_tree that takes
# every register clock pin of clk. (OpenROAD keeps its timer in step with these database edits.)
set odtap_buf [odb::dbInst_create $odtap_block \
  [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_2] clkdiv_buf]
if {$odtap_buf eq "NULL"} { error "post_synth.tcl: could not create clkdiv_buf" }
set odtap_tree [odb::dbNet_create $odtap_block clk_tree]
[$odtap_buf findITerm A] connect $odtap_clk_net
[$odtap_buf findITerm X] connect $odtap_tree
foreach iterm $odtap_sink_iterms {
  $iterm disconnect
  $iterm connect $odtap_tree
}
set_dont_touch [get_cells clkdiv_buf]

if {[llength [get_pins -quiet clkdiv_buf/X]] != 1} {
  error "post_synth.tcl: insert_buffer left no clkdiv_buf/X"
}
foreach pin $odtap_sinks {
  if {[get_full_name [get_nets -of_objects $pin]] ne [get_full_name [get_nets -of_objects [get_pins clkdiv_buf/X]]]} {
    error "post_synth.tcl: [get_full_name $pin] is not on clkdiv_buf's output"
  }
}

# The SDC again, now with clkdiv_buf in: clk is created on clkdiv_buf/X.
read_sdc $::env(ODTAP_SDC)
if {[llength [get_clocks -quiet clk]] != 1} {
  error "post_synth.tcl: the SDC created no clock clk on clkdiv_buf/X"
}
