# Line: tap high time shrinking along the line

**Seen.** A first cell made of two non-inverting halves (each a current-starved inverter followed
by one plain inverter) lost about 100 ps of high time per cell at tt, band 00 and 01, VCTRL
0.85 V: the 2.5 ns high time of P0 fell to about 1.7 ns at P8 (34 % duty at 200 MHz).

**Cause.** With non-inverting halves, a rising edge crosses only NMOS-starved transitions and a
falling edge only PMOS-starved ones. Any difference between the two (the starving currents, the
following inverter's threshold) adds up over the sixteen stages.

**Fix.** Each half inverts (a starved inverter and two plain inverters), so every edge crosses one
NMOS-starved and one PMOS-starved transition per cell, and the halves carry equal loads (a dummy
tap-load inverter on the middle node). Rise and fall delays are then equal by construction: the
line bench shows every tap's duty between 48.9 % and 52.6 % over all bands and the VCTRL window at
tt (48.6-51.4 % at ss_hot, 48.7-51.0 % at ff_cold).
