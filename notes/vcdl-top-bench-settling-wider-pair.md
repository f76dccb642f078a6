# The line at the window's top: band 11 at ss_hot not settled in five edges after the wider pair

**Seen.** `signoff run signoff/vcdl.toml` at 7a6e650 (the drawing of the floor current and of the
cells' sizes of e62d188; run folder /work/runs/layout/signoff1, not committed) passed DRC, LVS,
extraction and the layout fault, but the line at the window's top gave no figure at ss_hot:
line_top_post found no settled edge in band 11 at VCTRL_HI, the delay moving by +8.543, +3.420,
+0.626, +0.123 ps from edge to edge against the 0.1 ps it asks of a settled edge. The other
eleven runs at VCTRL_HI settled (tt and ff_cold all bands, ss_hot bands 00 to 10).

**Cause.** Not the drawing alone: the schematic's change at e62d188 makes the first edges' drift
larger. Scratch runs of the same deck at ss_hot, band 11, VCTRL 1.20 V, nine edges (the deck of
that run with bit0 = bit1 = 1 and 53 ns, the bias nodes saved; run folders under /work/runs/layout,
not committed) gave these steps from edge to edge:

| netlist | D (ns) | 1->2 | 2->3 | 3->4 | 4->5 | 5->6 | ps |
|---|---|---|---|---|---|---|---|
| schematic at ffb9e12 | 5.313 | +4.345 | +0.991 | +0.161 | +0.026 | +0.004 | |
| schematic at e62d188 | 4.899 | +7.423 | +1.697 | +0.282 | +0.046 | +0.008 | |
| drawn at ffb9e12 (its signoff run) | 6.883 | +5.52 | +2.11 | +0.42 | +0.08 | | |
| drawn at 7a6e650 | 6.306 | +8.563 | +3.426 | +0.636 | +0.129 | +0.025 | |

The schematic's own drift is 1.7 times larger at e62d188, and the drawing multiplies each
schematic's steps by about the same factors (1.15 to 3.1, growing from edge to edge). The drift lives in the bias lines: each
5 ns period's mean of VBN falls from 1.0936 V to 1.0918 V over the first four periods of the drawn
line's run, VBP rises from 0.7586 to 0.7605 V, while the floor's nodes (GF6, BF, AF, DF3) move
by under 20 uV. The mechanism is that of the note "The line at the window's top: the first edges
of a static run are not settled"; which of e62d188's changes (the switching pair twice as wide,
the band capacitors and their switches 1.2 times larger, the floor) makes the drift larger was
not isolated.

**Fix.** Not made here: benches/line_top.sp is not part of the drawing. In the drawn line's nine
edge run the fifth step is 0.025 ps, so a sixth edge at VCTRL_HI (runs 5 ns longer) would settle
band 11 at ss_hot; the drawing itself passes its checks.
