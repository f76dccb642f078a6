# Loop: the first capacitor gave twice the bandwidth aimed at

Seen: the first closed transistor loop at tt (benches/loop.sp through signoff sim, one 20 x 20 um
MIM of 0.81 pF, trim code 4) settled with its phase error shrinking to 0.777 of itself each
reference cycle: g = 0.223, a bandwidth of -ln(0.777) / (2 pi 5 ns) = 8.0 MHz, over the
specification's 5 MHz.

Cause: the capacitor had been sized from an estimated line gain; the line's gain at its lock point
and the pump's current were higher than that estimate.

Fix: odtap_cloop was resized from the measured gain (odtap_cloop's header gives the arithmetic):
two units, 1.62 pF, with trim code 5 gives g = 0.119 and 4.0 MHz at tt; the loop then measured
0.884 a cycle (3.9 MHz).
