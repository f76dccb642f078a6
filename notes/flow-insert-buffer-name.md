# Flow: insert_buffer named the divider's buffer clkdiv_buf1, and the SDC found no clkdiv_buf/X

Seen: flow/post_synth.tcl inserted the buffer after the divider register with OpenROAD's
`insert_buffer -buffer_name clkdiv_buf`; the next command, `set_dont_touch [get_cells clkdiv_buf]`,
warned "instance 'clkdiv_buf' not found" and the script stopped on its own check ("insert_buffer
left no clkdiv_buf/X"). The instance was named clkdiv_buf1: insert_buffer takes -buffer_name as a
base and makes it unique with a number (`ODTAP_FLOW_TARGET=do-1_synth flow/run.sh build/flow-try`,
the working tree of 971a21c with the flow's files added).

Cause: the SDC names the generated clock's pin clkdiv_buf/X exactly, and the name that
insert_buffer gives is not the one asked for.

Fix (64fa3ee): flow/post_synth.tcl makes the instance itself through OpenROAD's database
(odb::dbInst_create with the name clkdiv_buf, sky130_fd_sc_hd__clkbuf_2, its input on the net clk
and its output on a new net clk_tree), moves every register clock pin of clk onto clk_tree, leaves
the divider's own feedback inverter on clk, marks the buffer dont_touch, and checks that each moved
pin is on clkdiv_buf/X's net before it reads the SDC again.
