# Flow: the SDC read before clkdiv_buf exists stopped synthesis's netlist load

Seen: `NUM_CORES=2 ODTAP_FLOW_TARGET=synth flow/run.sh build/flow-try` (the first run of the flow,
on the working tree of 971a21c with the flow's files added) stopped in ORFS's step 1_synth:
"Error: 1_2_yosys.sdc, 25 invoked "return" outside of a proc."

Cause: ORFS's synth_odb.tcl reads the SDC when it loads the synthesised netlist, before its
POST_SYNTH_TCL hook (flow/post_synth.tcl) inserts the buffer clkdiv_buf that the generated clock
clk sits on. flow/constraint.sdc then skipped the constraints against clk with a Tcl `return`,
which OpenSTA's read_sdc does not allow at the file's top level.

Fix (64fa3ee): the SDC sets have_clkdiv from `get_pins -quiet clkdiv_buf/X`, and creates clk and
the port delays against it only inside `if {$have_clkdiv}`; before the hook it defines REF alone and
says so. flow/post_synth.tcl reads the SDC again once the buffer is in, and fails when that read
creates no clock clk; every later stage reads the SDC that synth_odb.tcl writes after the hook
(1_synth.sdc, with clk on clkdiv_buf/X), and flow/post_cts.tcl and flow/sta.tcl read the project's
SDC with the buffer in.
