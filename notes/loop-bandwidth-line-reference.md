# Loop: a pump reference proportional to the line current does not hold the bandwidth

Seen: with the pump's reference a fixed share of the line's bias current (odtap_vcdl's MNR alone,
Icp about 0.17 I_line at code 4), the estimated bandwidth at the lock points of 150, 175 and 200 MHz
spread 1.8 times in band 01, 2.6 times in band 11 and 4.2 times in band 10 over tt, ss_hot and
ff_cold, with the best trim per band (the line bench's gains, the pump's nominal mirror and the
loop capacitor at each corner's MIM density). The specification's 1.5 to 5 MHz allows 3.3 times:
band 10 gave 1.1 MHz at ss_hot, 175 MHz (VCTRL 1.13 V) and 6.6 MHz at ff_cold, 200 MHz (0.71 V).

Cause: the first-order rule D ~ 1/I_line, which makes Icp ~ I_line cancel the line current, fails
near each band's shortest delay. There the cells' fixed delay grows with the current and the line's
gain falls faster than 1/I_line (band 10 at ss_hot: 1.6 ns/V at 1.13 V against 6.0 ns/V at
0.85 V, for 1.64 times the current). The pump current needed for 3 MHz rises 3.2 times over that
span, and at equal line current ss_hot needs about twice what ff_cold needs.

Attempts (each estimated over every band's lock points at the three corners with the best trim
per band, from the line bench's gains and scratch DC sweeps of the reference; the worst point):
1. Icp proportional to I_line: band 10 at 1.1 to 6.6 MHz.
2. I_line minus 0.5 to 1.0 times R0's minimum current (a replica of MNC alone): at best band 10
   at 1.41 to 5.33 MHz, band 01 down to 1.53 MHz.
3. I_line plus a steeper part above a knee set by a fixed 10 uA (odtap_bias's IBCP), knees of
   100 to 190 uA and slopes of 1.5 to 6 times: at best band 10 at 1.44 to 5.40 MHz. Built and run
   through the line bench at 38b1d59: band 10 at 1.42 (ss_hot, 150 MHz) to 5.54 MHz (ff_cold,
   200 MHz). The fixed knee comes at a higher line current at ss_hot (163 uA) than at ff_cold
   (131 uA), the wrong way round.
4. The same with the knee set by a resistor inside odtap_vcdl (RK, from the knee node to VSS,
   below MNK's threshold): the knee current falls at ss_hot (high resistance) and rises at
   ff_cold, so the knee comes at 84 uA at ss_hot, 112 uA at tt and 139 uA at ff_cold. Estimate
   from scratch sweeps: band 01 at 1.96 to 3.60 MHz, band 10 at 1.73 to 4.13 MHz, band 11 at 2.27
   to 4.00 MHz, with trims 5, 2 and 0.

Fix: attempt 4 is built (odtap_vcdl's header), with trims 5, 5, 2, 0 for bands 00 to 11. The line
bench at 3320cfe estimates 1.70 MHz (band 10, ss_hot, 175 MHz) to 4.05 MHz (band 10, tt, 200 MHz)
over every band's lock points at the three corners; with the pump bench's measured currents in
place of the nominal mirror, 1.55 to 4.09 MHz (the pump's source units droop by 9 % at 1.13 V at
ss_hot). The closed loop (band 01, trim 5) decays at 3.0 MHz at ss_hot and 3.8 MHz at tt, against
estimates of 2.96 and 3.52 MHz. The model gives the rows. Left: the reference's random spread
(notes/vcdl-reference-mismatch.md) and the droop at the top of the window.
