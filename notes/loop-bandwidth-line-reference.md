# Loop: a pump reference proportional to the line current does not hold the bandwidth in band 10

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

Attempts (each estimated over every band's lock points at the three corners, with the best trim
per band; worst point against the nearer limit):
1. Icp proportional to I_line: worst band 10, 1.1 to 6.6 MHz.
2. Icp proportional to I_line minus 0.5 to 1.0 times R0's minimum current (a replica of MNC
   alone): at best 1.41 to 5.33 MHz in band 10 (0.8 times R0's current), with band 01 down to
   1.53 MHz.
3. Icp proportional to I_line plus a steeper part above a knee (odtap_vcdl's MPK, MNK and MNKR
   with odtap_bias's 10 uA as the knee current), knees of 100 to 190 uA and slopes of 1.5 to 6
   times scanned: the best (the one built) gives 1.61 to 4.00 MHz in band 01, 1.44 to 5.40 MHz in
   band 10 and 1.94 to 4.56 MHz in band 11 (estimate from scratch DC sweeps of the reference and
   the line bench's gains). Band 10 is still 4 % under 1.5 MHz at ss_hot, 175 MHz, and 8 % over
   5 MHz at ff_cold, 200 MHz.

Fix: the knee reference (attempt 3) is built; it is the best of the three, and the remaining miss
is one band's two extreme lock points. What would remove it: a line whose gain does not collapse
near a band's shortest delay (less fixed delay in the cell), or a VCTRL window whose top stays
below the collapse (band 10's 175 MHz point at ss_hot lies at 1.13 V; a window ending at 1.10 V
excludes it and the same estimate then gives 1.6 to 4.6 MHz in every band with a proportional
reference alone). The window is a design constant that the model, the line bench's range rows and
the pump share, so it has not been moved here. The figures of record are the line bench's
bw_estimate lines and, for the rows, the model's.
