# Flow: the host's write into the restart count missed setup at PCLK

Seen (flow/run.sh on the working tree with the register block on pclk, before the write port was
registered; 5_1_grt.log): the repair after global routing reported WNS -0.266 ns against its
50 ps margin, endpoint p_rq[1]'s D (the gray-coded restart count), with the clock tree's repair
before it at 0.010 ns.

Cause: reg_we, reg_addr and reg_wdata arrive up to 1.25 ns after PCLK's edge (the SDC's port
budget, a quarter of the 5 ns host period), and the path went on through the address decode and
the gray increment (gray to binary, +1, binary to gray) to the counter in the same cycle, at the
slow cold library.

Fix (rtl/odtap_ctrl.sv): the write port is registered first (p_we, p_addr, p_wdata, p_wcomp), and
the registers take the write one pclk cycle later; the input pins now reach flip-flops alone. The
harness waits that cycle before it looks for the write in the REF / 2 domain. The next run
(`NUM_CORES=1 flow/run.sh build/flow` on the tree of f030945) met setup at every library, its
worst the increment itself, p_rq[3] to p_rq[1], 0.185 ns at ss_n40C_1v60.
