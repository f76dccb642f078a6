# Window detector: the outputs chattered at their thresholds

**Seen.** In the first detector (two-stage comparators whose outputs drove plain inverters, and a
reference mux of nfet_01v8 and pfet_01v8 transmission gates), scratch ramps of VCTRL at 0.5 mV/us
through the thresholds gave LO and HI several edges at one crossing in some mismatch samples:
LO fell, rose again 0.3 us later and fell for good 0.7 us after that (tt, sample 5), and HI did
the same on the way up in another sample (tt, sample 11). A bench that took the first edge read
the falling threshold above the rising one (scratch decks, the detector's schematic).

**Cause.** Two. (1) At a slow ramp the comparator's output node crossed mid-rail slowly, so the
inverter after it sat half way for microseconds; with its output and its complement both near
mid-rail, all four gates of the mux were nearly off and the reference node floated on its gate
capacitance, where the gates' charge moved it by about 1 mV and turned the comparator back.
(2) At HI's taps (1.14 V) the mux's gates were nearly off even with full levels: the nfet's
threshold with its body effect exceeds its VGS of 0.66 V, and the regular pfet's threshold (about
1 V) exceeds most of its VSG of 1.14 V.

**Fix.** A CMOS Schmitt trigger after each comparator's output node gives the mux full levels at
once, and the mux's pfets are pfet_01v8_lvt (threshold about 0.45 V). With both, 20 mismatch
samples at tt each show one edge per threshold crossing. The bench now fails on any extra edge
(benches/vwin_post.py, `thresholds`; tests/test_vwin_post.py, `test_chatter_fails`).
