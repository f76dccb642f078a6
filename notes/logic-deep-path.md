# Logic: the worst path ran 9.0 ns of the 10 ns at ss_100C_1v60

Seen: `tests/logic/depth.sh` on rtl/odtap_ctrl.sv at 5b977d0 (Yosys synth, dfflibmap and abc on the
kit's sky130_fd_sc_hd__ss_100C_1v60 cells without the lpflow cells, then OpenSTA with an ideal 10 ns
clock, inputs and outputs at 0, no wire load): timer -> band_fails -> next step -> band_out_d ->
the trim mux -> cp_trim, 11 gates after the launching flip-flop, 9.00 ns arrival, 0.81 ns of
slack before any wire, clock skew or the flow's 5 % derate.

Cause: a step's end was decided and carried out in one cycle: the timer's compare chose the next
step from the start check's code of the same cycle, that chose the next band, and the band chose
the trim, all before one flip-flop.

Fix (289605a): two pipeline stages. end_q registers band_fails: the next step, the failed-band mask
and FAIL are taken in the next cycle from the registered record (a step that ends without lock
costs one cycle more). cp_trim reads the band output's flip-flops, so it follows band one cycle
later (during BAND, with VRST on and PFDEN off). After: step_q -> state_d -> band, 9 gates, 5.41 ns
(4.28 ns of slack), REF at 5 ns on ref and the logic's clock generated from it
(`tests/logic/depth.sh`, build/logic-depth-after). The logic bench passes with the new cycle counts
(`make logic` at 289605a: failures 0, cases 41).
