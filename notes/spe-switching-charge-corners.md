# The pump's switching charge at the fast-hot and slow-cold corners

Seen: in the CI run at bb06a42 the loop bench's static phase error is -9.703 ps at ff_hot
(-4.572 at 851ef11) and +4.979 ps at ss_cold (+5.112); the pump bench's nominal spe_comp_dyn_ps
(the detector driving the pump, VCTRL held at 0.71 V, code 4) reads +3.47 / +5.66 / -2.04 /
+9.64 / -11.63 ps at tt / ss_hot / ff_cold / ss_cold / ff_hot, of which spe_term_rest_ps (the
switching's charge: injection, feed-through, the steering nodes' recharge) is +3.19 / +5.66 /
-2.70 / +10.19 / -11.67; the detector's, the drivers' and the currents' terms are each under 0.8 ps.

Cause: the switching charge changes sign across the corners: positive (DN's charge larger) at
slow devices and negative at fast ones, largest at the two diagonal corners. The PMOS steering
switches went from w = 4 to w = 8 (12d74d7) and the follower's offset fell; no run separates the
two at ff_hot or ss_cold, and the pump bench of 851ef11 printed no dynamic figure in its CI run.

Effect on the rows: static_phase_error (the loop, at every corner) stays inside +-30 ps. The
mismatch rows sample tt and ss_hot only (the locked limits' corners for them); with a spread
like ss_hot's (7.1 ps sigma) around ff_hot's -11.6 ps, mean - 3 sigma there would be about -33 ps.
Mismatch at ff_hot and ss_cold is not run (signoff/pending: spe_mismatch.other_corners).

Fix: not made. A switching scheme whose charge does not change sign with the corner (the
switches' charge balanced by their dummies' sizes, or a switch whose gate swing follows VCTRL)
is the next step; a fixed trim of one branch was tried and refused for the same reason
(notes/cp-mismatch-steering-charge.md).
