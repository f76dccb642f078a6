# Loop: at ss_hot the bandwidth falls under 1.5 MHz with one trim

Seen: with band 01 and trim code 5 the loop bench's phase error shrinks to 0.95 of itself a cycle at
ss_hot far from lock and 0.97 near it (1.6 to 1.0 MHz), against 0.884 at tt (3.9 MHz) and 0.87 at
ff_cold (4.4 MHz). The settling at ss_hot sets the bench's length (120 reference cycles).

Cause: at ss_hot band 01 locks at 0.9 V, where the line's gain has flattened (about 3.5 ns/V against
8.6 ns/V at tt), and the pump's current is the same at every corner.

Fix: the pump's reference now follows the line's bias current (odtap_vcdl's IREF into odtap_cp's
IBCP: a proportional share plus a steeper part above a knee), so Icp rises where the line locks at
a high current, and the trim per band comes from odtap_cp's table; the attempts and figures are in
loop-bandwidth-line-reference.md. The loop bench at ss_hot with this reference measures the
figure in odtap_cloop's header.
