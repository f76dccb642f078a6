# odtap_ctrl's timing constraints (ORFS's SDC_FILE; flow/sta.tcl reads the same file).
# Names ports and leaf pins only (the layout is timed flat), never a module's pins.
# Units: ns and pF (the sky130_fd_sc_hd Liberty files').
#
# Clocks
#   REF  the reference, 150 to 200 MHz, on the port ref: 5 ns, its fastest.
#   clk  the logic's clock, REF divided by two inside odtap_ctrl by a toggle flip-flop (the
#        divider register, rtl/odtap_ctrl.sv's header). The tree builder crashes on a generated
#        clock that sits on a divider flip-flop's own output, so flow/post_synth.tcl inserts a
#        buffer cell, clkdiv_buf, after the divider register (its input on the register's Q, its
#        output driving every register that clk clocks), and the generated clock sits on that
#        buffer's output pin: clkdiv_buf/X, divide by two from REF's port.
#   The ORFS variable that sets Yosys's delay target reads the first `set clk_period` line
#   (scripts/variables.mk): it is the logic's clock's period.
set clk_period 10.0
set ref_period [expr {$clk_period / 2.0}]

create_clock -name REF -period $ref_period [get_ports ref]

# Before the hook has inserted clkdiv_buf (the first read, when ORFS loads the synthesised
# netlist), only REF exists and the constraints against clk wait; flow/post_synth.tcl reads this
# file again once the buffer is in, and every later read has it.
set have_clkdiv [expr {[llength [get_pins -quiet clkdiv_buf/X]] == 1}]
if {$have_clkdiv} {
  create_generated_clock -name clk -source [get_ports ref] -divide_by 2 [get_pins clkdiv_buf/X]
} else {
  puts "constraint.sdc: no clkdiv_buf/X yet (flow/post_synth.tcl inserts it): REF alone"
}

# Ideal clocks until the tree is built; once flow/post_cts.tcl (or flow/sta.tcl) has set
# ::clock_tree_built, every clock is propagated, so the port budgets below count from the built tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate, early and late, on cells and nets, so that the flow's own repair sees what the
# sign-off timing (flow/sta.tcl) judges.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Ports. The register interface (reg_*), the flags (locked, lock_lost, search_fail) and the
# controls to the analog core (band, cp_trim, cp_comp, vctrl_rst) are budgeted as a fabric
# register block clocked by clk would give them: an input arrives at most 25 % of clk's period
# (2.5 ns) after clk's edge (the fabric register's clock-to-output and its wire) and at least
# 0.5 ns after it (the shortest clock-to-output of a kit flip-flop with a short wire); an output
# must arrive 25 % of the period (2.5 ns) before the next edge (the fabric register's setup time
# and its wire), and is held from the edge itself (a fabric register's hold time of 0 at the same
# clock). OpenSTA counts these from clk's edge at clkdiv_buf/X once the tree is built: the delays'
# launch includes REF's way from the port through the divider and the buffer (the generated
# clock's source latency). samp and vwin come from the tap samplers and the window detector, asynchronous to clk,
# and enter two-flip-flop synchronisers: the same budget bounds their wire to the first stage.
# rst_n is asynchronous (the synchroniser and the divider): the same budget bounds its
# recovery and removal at the registers it resets.
set clk_io_max [expr {0.25 * $clk_period}]
set clk_in_min 0.5
set clk_out_min 0.0
set clk_inputs [list rst_n reg_we reg_addr* reg_wdata* samp* vwin*]
set clk_outputs [list reg_rdata* band* cp_trim* cp_comp vctrl_rst locked lock_lost search_fail]
if {$have_clkdiv} {
  set_input_delay -clock clk -max $clk_io_max [get_ports $clk_inputs]
  set_input_delay -clock clk -min $clk_in_min [get_ports $clk_inputs]
  set_output_delay -clock clk -max $clk_io_max [get_ports $clk_outputs]
  set_output_delay -clock clk -min $clk_out_min [get_ports $clk_outputs]
}

# pfd_en (PFDEN, to odtap_pfd's EN) is a timing window against REF (rtl/odtap_ctrl.sv's header):
# its flip-flop is clocked by clk, so it is launched by a rising edge of REF, and it must reach
# the detector after P0's edge and before P8's edge of the same reference cycle, about 0.45 to
# 3.5 ns after REF's edge at the core's REF input (the narrower ends of the windows measured at tt
# and ff_cold). Both ends are output delays against REF's edge at the port ref, with the clock's
# way through the divider and the tree in the arrival:
#   setup side (-max): the latest arrival at most 3.5 ns after the launching edge, a check against
#     the next REF edge (5 ns): output delay 5 - 3.5 = 1.5 ns;
#   hold side (-min): the earliest arrival at least 0.45 ns after the launching edge, a check
#     against the launching edge itself: output delay -0.45 ns.
set pfden_latest 3.5
set pfden_earliest 0.45
set_output_delay -clock REF -max [expr {$ref_period - $pfden_latest}] [get_ports pfd_en]
set_output_delay -clock REF -min [expr {-$pfden_earliest}] [get_ports pfd_en]

# Drive and load: every input but REF from a kit buffer (buf_2) as a fabric register's output
# would drive it, REF from a clock buffer (clkbuf_4, as the core's REF buffer); every output
# into 10 fF (a short wire and a kit flip-flop's or the analog block's input).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $clk_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports ref]
set_load 0.01 [get_ports [concat $clk_outputs pfd_en]]
