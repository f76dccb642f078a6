# Line: adjacent bands barely overlapping at ss_hot

**Seen.** After I1 was enlarged, the line bench gave a 00/01 band overlap of 18.8 % at ss_hot
(40 % at tt): band 00 spanned only 3.36 to 4.73 ns over the VCTRL window.

**Cause.** At ss_hot the fixed part of each cell's delay (the plain inverters) is a larger share
of the fastest band's delay, so VCTRL moves that band less; and the first band step (no unit to
one unit on each starved node) is the largest of the three.

**Fix.** The minimum-current resistor R0 was lengthened from 54 to 64 um (about 18 to 21 kOhm),
so the bottom of the window starves the cells more: band 00 at ss_hot now spans 3.36 to 5.00 ns
and the overlap is 27.6 % (45.6 % at tt, 56.9 % at ff_cold), while the longest delay at ss_hot
(14.2 ns) still passes a 200 MHz reference.
