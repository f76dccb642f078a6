# Window detector's ramp: a lowered LO threshold at ss_cold fell at the slow window's end

Seen: in the CI run at 07da3a8 the fault vwin_lo_ref_wrong_tap went uncaught: "no item of
spec:bandwidth_low went from pass to fail (error bandwidth_low: 1 of 5 runs gave no value: at
ss_cold, ... model_bench: window detector: vlo_fall_v: VCTRL moves 3.01 mV/us at the crossing,
over 0.60 (outside the slow windows))". At tt and ff_cold the faulted model bench's bandwidth
fell under 1.5 MHz, but an error at one corner makes the row's status an error, not a fail.

Cause: the ramp of benches/vwin_harness.sp was slow (0.5 mV/us) from 0.50 to 0.62 V only. The
fault lowers LO's falling threshold by about a tenth; at ss_cold, where the design's lies at
0.5577 V, it lands at 0.5025 V, inside the slope check's +-5 us span of the window's end at
0.50 V, where the fast ramp begins. ss_cold was not a corner when the window was set.

Fix: LO's slow window begins at 0.45 V (each run 200 us longer; the window detector's run in the
model and line benches costs a few seconds more). `signoff sim signoff/odtap.toml vwin --corner
ss_cold` at 24b8179 read vlo_fall_v 0.55772 V as before (the cases: 0.5577 V) and, with the
fault's patch applied, 0.50251 V. In the CI run at 851ef11 the faults check caught all three.

The same review found benches/line_post.py's reader figure mim_ff_per_um2 divided by the loop
capacitor's area before 9e86501 (2 x 20.15^2 um2), so it read about 25 % high; it now takes the
area from circuits/odtap_cloop.spice (f28a8bc).
