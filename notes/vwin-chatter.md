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

## The second time: LO hovered at mid-rail in two of 20 mismatch samples

**Seen.** With the Schmitt triggers and a two-gate mux (LUP or LDN onto REFL), the bench's
20-sample run at tt (`signoff sim signoff/odtap.toml vwin --corner tt --samples 20 -j 1` at
a1525c3) failed in samples 17 and 19: on the way down LO rose at 0.5532 V, fell back 1 us later,
then sat between 0.38 and 1.05 V for 11 us before it rose for good at 0.5472 V (vwin_post:
"vlo_fall_v: 2 rise and 1 opposite edges on the way down").

**Cause.** A rerun of sample 17's deck with the inner nodes saved: while LO and LOB sat near
mid-rail both gates of the mux were off and REFL floated, and the gates' feedthrough had taken it
to 0.541 V, under both taps (LDN 0.547, LUP 0.555). From there either gate that conducts pulls
REFL up, so the loop through the mux was negative: it held the comparator in its linear range,
OL at the Schmitt trigger's trip point (0.80 V) and the trigger's output at mid-rail.

**Fix.** The reference node is never left floating: REFL is tied to LDN (REFH to X) through
0.1 MOhm of res_high_po, and one gate switches it to LUP (HDN) while the output is high. REFL
then always lies between its two taps, and more conduction in the gate always moves it the way
that reinforces the output, at any control level. The bench's 20-sample run at the header's
commit holds one edge per crossing in every sample.
