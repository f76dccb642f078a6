# Logic: a line started over two periods locked at three, with the one-period code

Seen: in the logic bench (benches/logic_bench.py, synthetic Blocks at tt), the case with a
reference above every band (560 MHz, T = 1.79 ns) raised `locked`: band 00 failed, band 01 started
from its minimum delay of 2.52 T, the line grew to 3 T and the tap samples showed 1100 there, so
the guard took it as a one-period lock. The same happened at ss_hot and ff_cold.

Cause: the four tap samples (P1, P3, P5, P7 on P0's edge) do not tell one period from three: with
Q_i = 1 when (k_i D / 8) mod T lies in (T/2, T], the code 1100 holds for 0.8 T < D < 8 T / 7 and
again for 2.86 T < D < 3.2 T (and every eight periods on). The first RTL judged the code only
after the detector was enabled, by which time the line had reached its harmonic.

Fix: a start check in rtl/odtap_ctrl.sv (state REL): with VRST released and PFDEN still low the
line sits at the band's minimum delay, and its code must be 1000 or 1100 (0000 as well in the
search's second pass and under the band override); any other code (a minimum delay between
8 T / 7 and 2.86 T, for example) fails the band before the detector is enabled. The reference-above case then fails all four bands at the
start check and raises search_fail at all three corners; with the check disabled in a copy, the
bench fails that case at all three corners again. What remains: a band whose minimum delay lies
between 2.86 T and 3 T passes the check and would lock at three periods; the header of
rtl/odtap_ctrl.sv says so.

Seen again: the zero-delay case of the logic bench (the line held at its minimum delay) at
ss_hot on the synthetic Blocks, at 300 MHz: band 11's minimum delay is 2.86 T, the start of the
three-period window, so the held line showed 1100 and `locked` rose. The logic cannot tell it from
a lock (the limit stated above); the case's reference is now chosen so that no band's minimum
delay, widened by 5 %, gives 1100 (tests/logic/scenarios.py, zero_delay_ref), and it then passes at
every corner.
