# odtap_ctrl's timing constraints (ORFS's SDC_FILE; flow/sta.tcl reads the same file).
# Names ports, leaf pins and the registers behind named nets only (the layout is timed flat),
# never a module's pins. Units: ns and pF (the sky130_fd_sc_hd Liberty files').
#
# Clocks: two that are unrelated (rtl/odtap_ctrl.sv's header: Clock and reset, Host clock).
#   REF   the reference, 150 to 200 MHz, on the port ref: 5 ns, its fastest.
#   clk   the logic's clock, REF divided by two inside odtap_ctrl by a toggle flip-flop (the
#         divider register). The tree builder crashes on a generated clock that sits on a divider
#         flip-flop's own output, so flow/post_synth.tcl inserts a buffer cell, clkdiv_buf, after
#         the divider register (its input on the register's Q, its output driving every register
#         that clk clocks), and the generated clock sits on that buffer's output pin:
#         clkdiv_buf/X, divide by two from REF's port.
#   PCLK  the host's register clock on the port pclk, at most 200 MHz (5 ns): the register block
#         and the watchdog. It has no relation to REF; the only paths between the two are the
#         synchronisers' first flip-flops (below).
#   The ORFS variable that sets Yosys's delay target reads the first `set clk_period` line
#   (scripts/variables.mk): it is the logic's clock's period.
set clk_period 10.0
set ref_period [expr {$clk_period / 2.0}]
set pclk_period 5.0

create_clock -name REF -period $ref_period [get_ports ref]
create_clock -name PCLK -period $pclk_period [get_ports pclk]

# Before the hook has inserted clkdiv_buf (the first read, when ORFS loads the synthesised
# netlist), only REF and PCLK exist and the constraints against clk wait; flow/post_synth.tcl
# reads this file again once the buffer is in, and every later read has it.
set have_clkdiv [expr {[llength [get_pins -quiet clkdiv_buf/X]] == 1}]
if {$have_clkdiv} {
  create_generated_clock -name clk -source [get_ports ref] -divide_by 2 [get_pins clkdiv_buf/X]
} else {
  puts "constraint.sdc: no clkdiv_buf/X yet (flow/post_synth.tcl inserts it): REF and PCLK alone"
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

# Ports on clk. The controls to the analog core (band, cp_trim, cp_comp, vctrl_rst, pfd_en) and
# the flags (locked, lock_lost, search_fail) are budgeted as a register clocked by clk would take
# them: an output must arrive 25 % of the period (2.5 ns) before the next edge (setup time and
# wire) and is held from the edge itself (hold time 0). pfd_en is one of them: odtap_pfd retimes
# EN on P0's rising edge (its header), so its arrival inside a reference cycle does not matter.
# samp and vwin come from the tap samplers and the window detector, asynchronous to clk, and
# enter two-flip-flop synchronisers: the budget of an input from a clk register (at most 2.5 ns
# and at least 0.5 ns after clk's edge) bounds their wire to the first stage. OpenSTA counts these
# from clk's edge at clkdiv_buf/X once the tree is built: the delays' launch includes REF's way
# from the port through the divider and the buffer (the generated clock's source latency).
set clk_io_max [expr {0.25 * $clk_period}]
set clk_in_min 0.5
set clk_out_min 0.0
set clk_inputs [list samp* vwin*]
set clk_outputs [list band* cp_trim* cp_comp vctrl_rst pfd_en locked lock_lost search_fail]
if {$have_clkdiv} {
  set_input_delay -clock clk -max $clk_io_max [get_ports $clk_inputs]
  set_input_delay -clock clk -min $clk_in_min [get_ports $clk_inputs]
  set_output_delay -clock clk -max $clk_io_max [get_ports $clk_outputs]
  set_output_delay -clock clk -min $clk_out_min [get_ports $clk_outputs]
}

# Ports on PCLK: the register port (reg_*) and ref_lost, budgeted as the host's register block
# would give and take them, as above: inputs at most 25 % of PCLK's period (1.25 ns) and at least
# 0.5 ns after its edge, outputs due 25 % of the period before the next edge and held from the
# edge itself.
set pclk_io_max [expr {0.25 * $pclk_period}]
set pclk_inputs [list reg_we reg_addr* reg_wdata*]
set pclk_outputs [list reg_rdata* ref_lost]
set_input_delay -clock PCLK -max $pclk_io_max [get_ports $pclk_inputs]
set_input_delay -clock PCLK -min 0.5 [get_ports $pclk_inputs]
set_output_delay -clock PCLK -max $pclk_io_max [get_ports $pclk_outputs]
set_output_delay -clock PCLK -min 0.0 [get_ports $pclk_outputs]

# rst_n is asynchronous to every clock: it reaches only the asynchronous clears of the three reset
# synchronisers that it feeds directly, REF's (ref_rst_meta, ref_rst_n), clk's for the registers
# kept through a loss of reference (keep_meta, rst_keep_n) and PCLK's (prst_meta, prst_n), each of
# which releases its domain synchronously. It is given as an input at PCLK's edge
# (0 ns) so that OpenSTA times its paths, and those paths are cut below like the synchronisers'.
set_input_delay -clock PCLK 0.0 [get_ports rst_n]

# The synchronisers' first flip-flops: every path between the REF side (REF, clk) and PCLK ends at
# one of them. Each path is cut from its clocks (OpenSTA's -ignore_clock_latency, the
# -datapath_only of other tools: the data path alone, the clocks' latencies left out) and held to
# one host period, so that the bits of one bus reach their first stage within one PCLK cycle of each
# other, and its hold check is dropped (the clocks have no phase relation to check it against).
# The registers are found by the nets their outputs drive (the RTL's register names); a name
# that matches nothing is an error, so that no cut goes missing without a word. Nothing else is
# cut. flow/sta.tcl checks the routed database against this: every path between the two clock
# groups (REF and clk; PCLK) must end at one of the first flip-flops named here (its figure
# crossing_paths_other), and rst_n must reach the reset synchronisers alone.
proc odtap_regs {patterns} {
  set cells {}
  foreach pat $patterns {
    set found 0
    foreach net [get_nets -quiet $pat] {
      foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
        set cell [get_cells -of_objects $pin]
        if {[regexp {__df} [get_property $cell ref_name]]} {
          lappend cells $cell
          incr found
        }
      }
    }
    if {$found == 0} { error "constraint.sdc: no register drives a net $pat" }
  }
  return $cells
}
proc odtap_cut {from to} {
  global pclk_period
  set_max_delay -ignore_clock_latency $pclk_period -from $from -to $to
  set_false_path -hold -from $from -to $to
}
#   PCLK -> clk: the host's registers (CTRL, TRIM0..3) into cfg_meta; the command counts into
#   rq_meta and cq_meta; the snapshot's acknowledge into ack_meta; the watchdog's ref_dead into the
#   asynchronous clears of the REF / 2 domain's reset synchroniser (rst_meta, rst_sync_n).
odtap_cut [odtap_regs {p_ovr_en p_comp p_ovr_band* p_trim0* p_trim1* p_trim2* p_trim3*}] \
  [odtap_regs {cfg_meta*}]
odtap_cut [odtap_regs {p_rq*}] [odtap_regs {rq_meta*}]
odtap_cut [odtap_regs {p_cq*}] [odtap_regs {cq_meta*}]
odtap_cut [odtap_regs {p_ack}] [odtap_regs {ack_meta}]
odtap_cut [odtap_regs {ref_dead}] [odtap_regs {rst_meta rst_sync_n}]
#   clk -> PCLK: the heartbeat into hb_meta; the snapshot's toggle into tog_meta, and the snapshot
#   itself into p_snap (held still by the handshake from its toggle until the host's side has
#   taken it).
odtap_cut [odtap_regs {hb_cnt*}] [odtap_regs {hb_meta}]
odtap_cut [odtap_regs {snap_tog}] [odtap_regs {tog_meta}]
odtap_cut [odtap_regs {snap*}] [odtap_regs {p_snap*}]
#   rst_n -> the asynchronous clears of the reset synchronisers it feeds.
odtap_cut [get_ports rst_n] [odtap_regs {ref_rst_meta ref_rst_n keep_meta rst_keep_n prst_meta prst_n}]

# Drive and load: every input but the clocks from a kit buffer (buf_2) as a register's output
# would drive it, REF and pclk from a clock buffer (clkbuf_4, as the core's REF buffer); every
# output into 10 fF (a short wire and a kit flip-flop's or the analog block's input).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports [concat $clk_inputs $pclk_inputs rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref pclk}]
set_load 0.01 [get_ports [concat $clk_outputs $pclk_outputs]]
