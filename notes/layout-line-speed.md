# Drawn line: the first drawing ran at 0.58 of the schematic's speed

**Seen.** The first full drawing of odtap_vcdl (layout/odtap_vcdl.tcl at be3a8e3: a 7 um channel
of seven metal3 tracks between the NMOS and PMOS rows, the band capacitors above the PMOS row over
the switch columns, their switches' drains rising about 17 um in metal2) passed DRC and LVS, but
its extracted netlist (`signoff run signoff/vcdl.toml`) gave f_high_mhz 820.4 at tt, against
1405 for the schematic: the shortest line delay (band 00, VCTRL 1.2 V) was 4.875 ns against
2.607 ns. Scaled to ss_hot (3.362 ns for the schematic) the line would have stopped near 640 MHz,
short of the 800 MHz that vcdl_range_high needs.

**Cause.** Wiring on the nodes that set a cell's delay, read from the extracted netlist (cell 4):
XA 8.75 fF (the schematic's CW_XA was 1 fF), M 7.8 fF, each tap 7.1 fF, YA 4.6 fF, and each band
capacitor's bottom plate 4.4 to 5.4 fF. A bottom plate whose switch is off still hangs on X through
the capacitor in series, so the fastest band carried it too. A static scratch deck (the line with
the line bench's loads, band 00, VCTRL 1.2 V held, the edge of the fourth reference rise timed at
tt) on that netlist, with one group of extracted capacitors removed at a time, gave 4.878 ns as
drawn; 3.895 ns without the X nodes' wiring, 4.371 ns without the bottom plates', 3.564 ns without
that of M, YA, YB, the taps and the starving nodes, and 2.670 ns without any.

**Fix.** Three changes, each measured with the same scratch deck at tt:
1. The channel shrinks from 7 um to 3.5 um. Only the signal track, a VSS shield and VBN stay
   between the rows. VBP runs on the PMOS gate contacts at the PMOS row's inner edge, with B0 and
   B1 above it, so the switches' gate wires rise through their PMOS-free columns.
2. Each half's band capacitors sit over its NMOS row, right above its two switches. Each switch's
   drain drops straight onto its bottom plate. The X node reaches the top plates by one metal4
   wire along the NMOS row's inner edge. The B1 capacitor becomes one 2.83 x 2.83 unit, with
   twice the B0 unit's area, in place of two 2 x 2 units, so that both fit in one column.
   With changes 1 and 2 the delay was 4.340 ns (5.533 ns at ss_hot).
3. The line was still too slow. With the wiring of M, YA, YB and the taps removed, the delay fell
   to 3.250 ns, and without YA and YB alone it fell to 3.717 ns. I1, which turns X's slow ramp
   into YA, set this. I1 becomes 5.2/0.15 and 2.6/0.15 in place of 2.6/0.3 and 1.3/0.3. The gate
   area is the same, so the same threshold mismatch and the same load on X, but it has four times
   the W/L. The delay fell to 3.349 ns at tt, 4.278 ns at ss_hot and 2.645 ns at ff_cold.

The line bench on the extracted netlist (`signoff run signoff/vcdl.toml` at 2884a9d) then gave
f_high_mhz 1194.8 / 934.1 / 1516.1 at tt / ss_hot / ff_cold. vcdl_range_high was met, and the
drawing signed off (SIGNOFF PASS vcdl). The bands still cover 600 to 800 MHz, with
band_overlap_pct 67.6 / 57.1 / 74.6. That overlap is far more than the schematic's, because the
wiring adds to every band's base capacitance alike.

## Found on the way

- **Snake resistors:** the kit's generator draws a snake resistor (snake 1, the default once
  nx > 1 for some calls) with end contacts that have no metal. R0 and RK are rows of straight
  segments (snake 0, nx 5 and 11), joined in series by metal1 at alternate ends. The schematic
  gives the same segments (res_high_po_1p41, l = 17.175 and 20.74; at tt R0 is 21.17 kOhm and RK
  is 55.60 kOhm, against 21.17 and 55.60 for the former w = 1 resistors; at ss within 0.3 %).
- **A short:** the bias block's MPK drain riser first lay 0.06 um from MND's riser. The two
  metal2 wires merged, and LVS saw NK and VBN as one net (signoff extract: 'unmatched nets ...
  vbn'). Magic's DRC finds no error on overlapping shapes, so only LVS could see this. The PMOS
  gates of the bias block now turn at JP, clear of their drains, as in the cells.
- **Magic extraction:** in a Magic session that has run `drc check` in the drc(full) style,
  `extract all` dropped the resistor devices (scratch runs). The layout script does not run DRC;
  signoff checks the GDS, and the scratch checks extract before they run DRC.
