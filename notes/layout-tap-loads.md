# Tap loads after the drawing: P0 and P8 taken to the detector put 8 ps on one hop

**Seen.** odtap_core's tap wires were re-estimated from the drawn line's floorplan at 8e6176a:
P0's drop lies about 25 um from the row's left end and P8's about 197 um, so a detector under the
row's middle sits about 86 um from each. With CW_P0 and CW_P8 at 9 fF (86 um) and P1..P7 kept at
4 fF, the mismatch bench's nominal run gave tap_spacing_err_ps 7.42 ps at tt and 8.99 ps at
ss_hot (`signoff sim signoff/odtap.toml mismatch --corner C --samples 0`, 4554a22 with those
loads). It had been 1.10 and 1.02 ps with 4 fF on every tap. That systematic error adds to the
mismatch's 3 sigma against the 25 ps of tap_spacing.

**Cause.** Extra load on P8 slows cell 8's last stage alone, and extra load on P0 changes cell 1's
input edge. Tap spacing compares each hop with the mean hop, so any tap loaded apart from the rest
shows up in the figure.

**Fix.** The long run belongs behind each consumer's input inverter, not on the tap. The
detector's two input inverters sit at the P0 and P8 drops (every tap already drives one
tap-load inverter a consumer), and their outputs run the matched 86 um inside the detector, so
both paths carry the same added delay. Every tap keeps the drop and a short run, 4 fF
(odtap_core's header gives the floorplan). The re-estimates of IREF (20 um to a pump beside the
bias block) and VCTRL (50 um) stand.
