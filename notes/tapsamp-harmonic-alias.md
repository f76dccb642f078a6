# Tap samplers: a three-period delay reads as lock

**Seen.** At ss_hot the line stuck at its maximum (band 11, VCTRL at 0 V) gives D = 16.24 ns,
3.25 T at 200 MHz. With the first samplers (flip points 130 to 165 ps after CK's edge) the
bench read 1100 there, the one-period lock code (tapsamp bench at 1a6d1f8); the model's code is
1000, with P5's rising edge 150 ps after CK.

**Cause.** Two things. (1) The samplers took their sample well after CK's edge, so a tap edge
150 ps after CK counted as passed. (2) Sampling the odd taps P1, P3, P5, P7 at P0 cannot tell
D = 3T from D = T: tap k's phase at CK is k D / 8 mod T, and for D = 3T the taps 1, 3, 5, 7 take
the phases 3/8, 1/8, 7/8, 5/8 of a period, the same halves as 1/8, 3/8, 5/8, 7/8 at D = T. The
model's code is 1100 for 0.8 T < D < 8T/7 and again for 20T/7 < D < 3.2 T (2.86 to 3.2 T). The
line reaches past 2.86 T only at ss_hot and only with VCTRL below VCTRL_LO: band 11's longest D
in the window is 14.24 ns, 2.85 T (line bench figures in odtap_vcdl's header).

**Fix.** (1) Two delay inverters of l = 0.3 in each data input (odtap_tapsamp's header) put the
flip points within 35 ps of CK's edge; the max-delay case at ss_hot now reads 1000 (bench at
a690c74), 150 ps from the edge in the model. (2) is not fixed in this block, whose four inputs
and codes are set by the block list and the model: a line between 2.86 T and 3.2 T, a
three-period harmonic lock among them, reads as lock. A fifth sampler on P2 or P6 would tell
them apart (at CK, P2 is low at D = T and high at D = 3T), or the pump can keep VCTRL at or
above VCTRL_LO, which leaves band 11 at ss_hot 0.01 T under the alias.
