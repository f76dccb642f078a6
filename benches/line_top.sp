odtap_vcdl at the top of the VCTRL window: the least line delay of each band, VCTRL held static
* The line alone, with the same harness as the line bench (benches/line.sp): every tap P0..P8
* loaded as in odtap_core (three tap-load inverters, each loaded by a like inverter's input capacitance, and 4 fF of
* wire), REF at 200 MHz with 100 ps edges through sky130_fd_sc_hd__buf_2, the line's supply VDDL
* apart from the loads' and the buffer's VDDX, IREF sinking from a copy of odtap_cp's reference
* diode (benches/line_harness_supplies.sp and benches/line_harness_loads.sp, which both decks
* include). VCTRL is an ideal DC source (bench only).
*
* Pins: VDD = VDDL (the line), VSS = 0, VCTRL = vc (this deck's VC), B1:B0 = the band (alterparam),
* REF from the buffer, P0..P8 the taps, IREF into the diode copy.
*
* Method: eight short transients, each band (B1:B0 = 00, 01, 10, 11) at VCTRL = 1.20 V (VCTRL_HI,
* the window's top, odtap_cp's design constant) and at 1.15 V (50 mV lower), by alterparam. VCTRL
* is static, so the bias nodes start at their operating point. The reference starts high (every
* tap's first transition is a fall); REF then rises every 5 ns from 3 ns on, and
* benches/line_top_post.py follows each rising edge tap by tap from P0 to P8.
*   At VCTRL_HI a run launches six edges (3 to 28 ns) and ends when the sixth has crossed the line
*   at ss_hot with 1 to 2 ns to spare: 34, 35, 36, 37 ns for bands 00 to 11. The band's delay is
*   that of the first edge after the first that is settled: the next edge's delay lies within
*   0.1 ps of it; a run with none fails.
*   Why six edges: the redrawn line (the drawing from 65a83b4 on, after e62d188's wider switching
*   pair) settles more slowly from the operating point. With five edges band 11 at ss_hot moved
*   by +8.543, +3.420, +0.626, +0.123 ps from edge to edge and no edge was settled, so the run gave
*   no figure (the note "The line at the window's top: band 11 at ss_hot not settled in five
*   edges after the wider pair", whose nine-edge scratch run moved by 0.025 ps from the fifth
*   edge to the sixth). So each run at VCTRL_HI is 5 ns longer, for a sixth edge: the fifth is
*   then taken there. The first five edges' delays are the same as the five-edge run's (Runs).
*   The delay settles over the first edges from the DC
*   operating point (the note "The line at the window's top: the first edges of a static run are
*   not settled"): in this deck's runs at 8fed26d (`signoff sim signoff/vcdl.toml line --corner C`,
*   extracted line, build/run-top2-<corner>) the second edge's delay lay 0.06 to 0.73 ps under the
*   third's at tt, 0.35 to 2.1 ps at ss_hot and -0.02 to 0.19 ps at ff_cold, the third's 0.25 and
*   0.41 ps under the fourth's in bands 10 and 11 at ss_hot; the edge taken was the second to the
*   fourth (edge_b<b>), its next edge within 0.005 to 0.089 ps (settle_b<b>_ps).
*   At 1.15 V a run launches three edges and ends at 19, 20, 21, 22 ns; its third edge's delay
*   serves the check below alone (the runs at VCTRL_HI put the third edge within 0.5 ps of the
*   settled delay, against a difference of 32 ps or more).
* Why the top of the window is the shortest delay: the line bench's tables (line_table.csv, every
* band every 10 mV over 0.50..1.20 V, at tt, ss_hot and ff_cold; the line bench of `signoff run
* signoff/odtap.toml` in the CI run at cedcbec, extracted line) show D falling strictly with VCTRL
* in every band at every corner: each 10 mV step up shortens D by 5.9 ps or more, and the slope at
* the top is -582 to -1914 ps/V; so a band's least delay in the window is D at VCTRL_HI. The bench
* checks the slope where it matters: D at 1.15 V must be longer than at 1.20 V in every band (the
* tables give 32 to 104 ps longer), or the script fails.
*
* Against the line bench (its ramp, the same harness; the CI run at cedcbec, extracted line:
* f_high_mhz 1194.76 / 934.11 / 1516.14 at tt / ss_hot / ff_cold) this deck's runs at 8fed26d
* read 1194.41 / 934.14 / 1515.27 MHz: -0.03 / +0.003 / -0.06 %, inside the 0.2 % that the line
* bench's header gives for its ramp against static runs.
*
* Figures (post script):
*   D                 line delay t(P8 rise) - t(P0 rise) of one rising edge: at VCTRL_HI the first
*                     settled edge after the first, at 1.15 V the third edge
*   f_high_mhz        4 / (least D of the four bands at VCTRL_HI), MHz (the row vcdl_range_high)
*   d_b<b>_top_ns     D of band b (b = B1:B0 = 0..3) at VCTRL_HI, ns
*   d_b<b>_below_ns   D of band b at VCTRL_HI - 50 mV, ns
*   edge_b<b>         which edge of band b's run at VCTRL_HI gave d_b<b>_top_ns (2 = the second)
*   settle_b<b>_ps    |D(next edge) - D(that edge)| in that run, ps
* The supply is {vdd}; models, .temp and the cells come from the sign-off header.
.option method=trap klu

.include benches/line_harness_supplies.sp
* VCTRL: held at vctrl (alterparam) for the whole run
.param vctrl=1.20
VC vc 0 {vctrl}
.include benches/line_harness_loads.sp

* only the vectors written are kept; every DC point of the line needs gmin stepping, and noopiter
* goes to it at once
.save v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
.option noopiter

.control
set wr_singlescale
set wr_vecnames
alterparam bit0=0
alterparam bit1=0
alterparam vctrl=1.20
reset
tran 5p 34n 0 6.25p
wrdata line_top_b0_hi.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam vctrl=1.15
reset
tran 5p 19n 0 6.25p
wrdata line_top_b0_lo.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam bit0=1
alterparam bit1=0
alterparam vctrl=1.20
reset
tran 5p 35n 0 6.25p
wrdata line_top_b1_hi.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam vctrl=1.15
reset
tran 5p 20n 0 6.25p
wrdata line_top_b1_lo.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam bit0=0
alterparam bit1=1
alterparam vctrl=1.20
reset
tran 5p 36n 0 6.25p
wrdata line_top_b2_hi.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam vctrl=1.15
reset
tran 5p 21n 0 6.25p
wrdata line_top_b2_lo.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam bit0=1
alterparam bit1=1
alterparam vctrl=1.20
reset
tran 5p 37n 0 6.25p
wrdata line_top_b3_hi.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
destroy all
alterparam vctrl=1.15
reset
tran 5p 22n 0 6.25p
wrdata line_top_b3_lo.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
echo "line_top_runs_done = 8"
.endc
.end
