# VCTRL window: LO's threshold too low at ss_hot

Seen: with the window detector in the model (the held window from LO's falling to HI's falling
threshold), the model bench gave bw_min_mhz 1.715 / 1.474 / 1.732 MHz at tt / ss_hot / ff_cold
(`make model-cases` on branch work at 590da85; odtap_vwin's LO falling threshold 0.5460 / 0.5481 /
0.5481 V): bandwidth_low (at least 1.5 MHz) missed at ss_hot, at band 00's lock point 0.552 V.
Band 00 at ss_hot reaches 1.50 MHz only from about 0.556 V up.

Cause: the block's thresholds were placed against the bounds 0.53 / 1.17 V (mismatch spread
included) that a first reading of the model gave, not against the bandwidth at each corner's
lowest held lock point; LO's falling threshold sat 8 mV under what ss_hot needs.

Fix: LO's two taps moved up 15.5 mV (10.4 um of res_high_po_0p35 from the string's LUP..G segment
to its VSS..LDN segment; G and X, so VGS(MS) and HI's taps, unchanged). The vwin bench
(`signoff sim signoff/odtap.toml vwin --corner C --out build/run-thr-C`): vlo_fall_v 0.5616 /
0.5637 / 0.5635 V, vlo_rise_v 0.5718 / 0.5732 / 0.5739 V; HI's thresholds unchanged within 1 mV.
The model bench at ss_hot (`MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml model --corner ss_hot
--out build/run-thr-model-ss_hot`): bw_min_mhz 1.529 MHz (band 00 at the held window's bottom,
0.5636 V), bw_max_mhz 2.522, lock_time 1.949 us, every reference of 150, 175 and 200 MHz locked
by the logic. The margin is 2 %: the row is judged on the nominal model, and LO's 20-sample spread
(4.3 mV sigma at tt) puts a 3-sigma sample's lowest held lock point near 1.47 MHz.
