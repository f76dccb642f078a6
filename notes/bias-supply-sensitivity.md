# odtap_bias: 17 %/V supply sensitivity in the plain beta multiplier

**Seen.** The first version (uncascoded NMOS pair, PMOS mirrors at l = 2) gave
dibcp_dvdd_pct_v = 17 %/V at tt in benches/bias.sp.

**Cause.** I*R1 is only about 0.09 V, so small changes of VGS move the current a lot. MN2's drain
follows VDD (its drain is VP = VDD - VSG), and drain-induced barrier lowering shifts its VGS; MP1's
source-drain voltage also follows VDD while MP2's (a diode) does not, so the mirror ratio moves; and
the separate PMOS copy feeding the output reference added its own output conductance.

**Fix.** Cascode MN1 and MN2 (MK1, MK2, gate VNC), take the outputs straight from MN1 as a
wide-swing cascode mirror (no extra PMOS copy), lengthen MP1/MP2 to l = 8, and use K = 8 so I*R1 is
0.12 V. The sensitivity is now 2.1 .. 2.4 %/V over the three corners with the diode load at the
output range's low end, 1.9 %/V at tt with the output held at 1.1 V.
