# Flow: a reset launched by REF into flip-flops on REF / 2 failed removal by 2.5 ns

Seen (flow/run.sh at the working tree with the host's clock, 4_1_cts.log): the repair after the
clock tree found 9 hold endpoints, the worst keep_meta's and rst_keep_n's RESET_B at -2.514 ns,
and ten hold buffers left -0.590 ns.

Cause: the synchroniser for the registers kept through a loss of reference (keep_meta,
rst_keep_n, on clk) took its clear from ref_rst_n, REF's own reset synchroniser. OpenSTA checks a
clear launched at a REF edge against the clk edge at the same time, which reaches the flip-flops
through the divider and the tree some 2.5 ns later: a removal check that only a long delay on the
reset could meet (the kind of delay cell that the flow had once put on rst_n).

Fix (rtl/odtap_ctrl.sv): the synchroniser's clears take rst_n itself, as REF's and pclk's
synchronisers do; its release still comes after the divider's start (rst_n's release reaches it
first, the clock two REF edges later). rst_n's paths to the three synchronisers are cut in the SDC
like the other synchronisers'. ref_rst_n now reaches the divider alone (REF to REF, timed).
