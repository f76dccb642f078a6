# Model: the bandwidth leaves 1.5 to 5 MHz at ss_hot and ff_cold with the logic's trims

After the pump reference's redesign (merged before 122c409, the reference following the line
with a knee): `signoff sim signoff/odtap.toml model --corner tt` at 122c409, with the logic's trim
table at its commit 649e624 (4, 5, 3, 2), gives 1.99 to 4.88 MHz at tt (band 01 1.99 to 3.66,
band 10 3.29 to 4.88, band 11 3.25 to 4.65). The agreement bench, which prints the same figures,
at 122c409 (an edit to tests/cases/ uncommitted): ss_hot 1.49 to 2.96 MHz (band 10 at code 3:
1.49 to 2.77, under the row by 0.014 MHz), ff_cold 1.14 to 6.08 MHz (band 01 at code 5: 1.14 to
3.56; band 11 at code 2: 3.74 to 6.08). Everything below is from the design before that merge.

Rows: bandwidth_low (model.bw_min_mhz, at least 1.5 MHz) and bandwidth_high (model.bw_max_mhz,
at most 5 MHz), over every band's lock points from 150 to 200 MHz with the trim that the logic's
registers reset to (rtl/odtap_ctrl.sv's trim table: code 4 in every band).

Seen, with the trim table of rtl/odtap_ctrl.sv at the logic's commit 395d250 (code 4 in every
band; `signoff sim signoff/odtap.toml model --corner C --out build/model-cases/C` at 06a211c for
tt and ff_cold and at b9e7d98 for ss_hot, the pump's reference taken from the line's bias
current):

| corner | bw_min_mhz | bw_max_mhz | band 01 | band 10 | band 11 |
|---|---|---|---|---|---|
| tt | 1.76 | 4.27 | 2.09 to 3.38 | 3.10 to 3.99 | 1.76 to 4.27 |
| ss_hot | 0.85 | 2.18 | 1.50 to 2.18 | 0.85 to 1.92 | no lock point |
| ff_cold | 1.18 | 5.86 | 1.18 to 3.68 | 3.65 to 5.78 | 5.45 to 5.86 |

Band 00 reaches no period from 5.0 to 6.67 ns inside the window at any corner.

With the logic's later table (its commit 649e624: codes 4, 5, 3, 2 for bands 00 to 11;
`signoff sim signoff/odtap.toml model --corner tt` at 5becc43, and `--corner C --out
build/model-rtl/C` at 5becc43 for ss_hot and ff_cold, the latter with an edit to notes/ uncommitted): tt gives 1.31 to 3.83 MHz (band 11 at
code 2: 1.31 to 3.13 MHz), ss_hot 0.68 to 2.46 MHz (band 10 at code 3: 0.68 to 1.67 MHz),
ff_cold 1.33 to 5.00 MHz (band 01 at code 5: 1.33 to 4.17 MHz). bandwidth_low fails at every
corner with that table.

Cause: the loop gain is g = Iup |dD/dVCTRL| / C a cycle. Within one band |dD/dV| changes by up to
a factor of 2.4 over its lock points (ff_cold, band 01), and from corner to corner the same band's
lock points sit at other VCTRL, where the pump's current (a copy of the line's bias current) and
the line's gain differ. For each band, the model's bandwidths with each code at all three
corners:

- band 01: code 7 gives 1.63 to 5.18 MHz, code 6 gives 1.48 to 4.67 MHz: no code holds both ends.
- band 10: ss_hot needs code 7 or more (1.17 to 2.67 MHz at code 7) while ff_cold needs code 3 or
  less (3.16 to 5.00 MHz at code 3).
- band 11: code 3 gives 1.53 to 5.07 MHz, code 2 gives 1.31 to 4.29 MHz.

So no trim table of one code per band meets the rows at every corner.

Fix not made here (the trim table is the logic's, the pump's reference the pump's): the trim must
follow the corner, for example a trim chosen by the logic at start-up from the lock VCTRL it
reaches in the band (the model bench prints, for the reader, b<band>_trim_fit, the code that fits
best at the corner), or a pump reference whose current tracks the line's gain over a band.

## With the line bench loading every tap as odtap_core does (38060e0)

The tap samplers and their dummies put three tap-load inverters and 4 fF of wire on every tap, and
the line bench (whose netlist the model bench measures) now loads the line so. `signoff sim
signoff/odtap.toml model --corner C --out build/m/C` at 38060e0 (trims 5, 5, 2, 0):

| corner | bw_min_mhz | bw_max_mhz | band 00 | band 01 | band 10 | band 11 |
|---|---|---|---|---|---|---|
| tt | 1.97 | 3.71 | no lock point | 2.20 to 3.63 | 2.66 to 3.71 | 1.97 to 2.91 |
| ss_hot | 0.78 | 2.64 | 0.78 to 1.06 (0.50 to 0.55 V) | 2.33 to 2.64 | 1.38 to 2.06 | no lock point |
| ff_cold | 0.96 | 4.19 | no lock point | 0.96 to 3.61 (0.51 to 0.59 V) | 2.50 to 4.10 | 2.42 to 4.19 |

From the same blocks.json records, the model's bandwidths with band 10 at code 3 are 3.10 to 4.32
(tt), 1.61 to 2.40 (ss_hot) and 2.92 to 4.78 MHz (ff_cold): the trim table became 5, 5, 3, 0.

What stays missed is the bottom of the VCTRL window. Band 00 reaches one period of a 200 MHz
reference at ss_hot only at 0.50 to 0.55 V, and band 01 at ff_cold from 0.51 V; there the line's
current rests on its floor (odtap_vcdl's R0) and its gain falls while the pump's reference, a copy
of that current, does not: g falls to a third. No code lifts it (code 7 gives 0.95 to 1.30 MHz in
band 00 at ss_hot). The same records give, with the window's bottom at 0.55 V, 1.61 to 4.78 MHz
over every band at every corner; the window is odtap_cp's design constant (where the pump holds
its currents), and narrowing it also moves the lock points that the logic's search reaches, so it
is not changed here. Next: a reference that falls with the line's gain at the floor (a share of
R0's current taken off I_ref, attempt 2 of notes/loop-bandwidth-line-reference.md, at the knee of
attempt 4), or a band map whose lock points stay above 0.55 V at every corner.
