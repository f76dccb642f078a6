* odtap_dcell: one current-starved, non-inverting delay cell of the line odtap_vcdl, with a
* two-bit switched MIM load (four bands)
*
* Topology
*   Two equal halves, each inverting: a current-starved inverter (starving PMOS on VBP at the
*   supply, starving NMOS on VBN at ground, switching pair between them) drives the node X, which
*   carries the band capacitors; two plain inverters (I1, I2) follow.
*   Half A runs IN -> XA -> YA -> M, half B runs M -> XB -> YB -> OUT.
*   - Each half inverts, so an edge crosses one NMOS-starved and one PMOS-starved transition in
*     every cell, whichever way it goes: rise and fall delays are equal by construction, whatever
*     the ratio of the two starving currents and the inverters' thresholds, and the tap high time
*     stays where the reference put it all along the line (only rising tap edges are timed, but
*     the combiner needs each tap low again before the next one rises).
*   - Every starved stage is driven by a plain inverter's sharp edge. A starved stage driven
*     straight from another starved node conducts through both switching devices while its input
*     crosses the middle and its output stalls ("dead zone"); that made the delay depend on
*     thresholds and, at ss_hot with long delays, shrank the pulses until they were lost. The
*     plain inverters also give the taps sharp edges for the combiner and the detector.
*   - M carries a dummy tap-load inverter, so the two halves see the same load (OUT drives the
*     next cell and one tap-load inverter outside).
*   - Band capacitors: bottom-plate NMOS switches to VSS (DLL-based Fractional-N Frequency
*     Synthesizers, 5.3.3: switched capacitors set the coarse range, the control current the fine
*     one; Configurable frequency synthesizer for large scale physics experiments, 4.5.3: the
*     current-starved cell with starving devices on both rails). B0 switches one unit on each of XA
*     and XB, B1 two units on each (B1:B0 = 00 is the fastest band). A switch that is off leaves
*     its capacitor's bottom plate floating on the switch's junction, so the capacitor adds almost
*     nothing.
*   - Starving devices follow DLL-based Fractional-N Frequency Synthesizers 5.3.2 (current
*     control, rail to rail output) and 5.3.5 (mismatch falls with gate area): long channels
*     (l = 0.5, over three times the minimum) for matching and lower flicker noise.
*   - The line's longest delay is bounded by odtap_vcdl's floor current: a cell's delay must stay
*     under about half the reference period, or the cell swallows the pulse (the starved node's
*     full swing no longer fits in the pulse; seen at ss_cold in band 11 at 200 MHz with the
*     resistor minimum current that the floor replaced).
*
* Pins
*   VDD  inout  supply
*   VSS  inout  ground
*   VBP  in     PMOS starving bias (gate voltage from odtap_vcdl's bias)
*   VBN  in     NMOS starving bias (gate voltage from odtap_vcdl's bias)
*   B0   in     band bit 0, full-swing CMOS level: high adds one unit capacitor on XA and XB
*   B1   in     band bit 1, full-swing CMOS level: high adds two unit capacitors on XA and XB
*   IN   in     input (the previous tap)
*   OUT  out    output (the next tap), non-inverting
*
* Sizes (um) and why
*   XMPS* pfet_01v8_lvt 16/0.5, XMNS* nfet_01v8 6/0.5: the starving devices, 1:1 copies of the
*     bias diodes MPD and MND in odtap_vcdl. Low-Vt PMOS because pfet_01v8's |Vth| (about 1 V at
*     l = 0.5) left no headroom at 1.71 V; widths keep both in saturation down to about 0.4 V at the
*     highest current (about 314 uA at VCTRL = 1.2 V, tt; 379 uA at ff_cold; figures of the line
*     before its floor current, e62d188).
*   XMP*/XMN* 4/0.15 and 2/0.15: the switching pair. At 2/0.15 and 1/0.15 the PMOS switch, a
*     regular-Vt device with its source a starving device's drain below VDD, set the current at the
*     top of the window, not the starver: with X held at VDD/2 and VCTRL at 1.2 V a half cell
*     carried 57 % of the line's bias current at tt and 49 % at ss_cold (the starving PMOS's VSD
*     0.22 and 0.15 V), the NMOS side 83 % and 85 % (scratch operating points, ffb9e12). At 4/0.15
*     and 2/0.15 the same points give 77 % and 68 % (VSD 0.36 and 0.25 V) and 94 % for the NMOS;
*     the kit's lvt PMOS has no 0.15 um length. The top band's shortest delay fell by 7 % at
*     ss_cold and 10 % at ss_hot (the extracted line with these widths, in runs outside the
*     project that no header records; odtap_vcdl's header gives the line bench's figures of the
*     drawn line with them), so the added gate and drain capacitance costs less than the current
*     gains.
*   XCU* 2.19 x 2.19 (about 11.4 fF at tt) and XCD* 3.1 x 3.1 (about twice the area, 21.5 fF):
*     the band capacitors, 1.2 times the area they had (2 x 2 and 2.83 x 2.83), so that band 11
*     reaches a 150 MHz period at ff_hot well inside the window that the logic holds (odtap_vcdl's
*     header gives the line bench's runs: at ff_hot band 11 locks 150 MHz 63 mV over the held
*     window's bottom). B0 switches one unit per half, B1 the double unit.
*   XSU* 0.5/0.15, XSD* 1.0/0.15: band switches, scaled with their capacitors. On-resistance at
*     VGS = VDD (scratch operating points): 1.96 / 3.12 / 1.36 / 1.95 / 2.10 kOhm and 0.82 / 1.31 /
*     0.55 / 0.79 / 0.90 kOhm at tt / ss_hot / ff_cold / ss_cold / ff_hot, so the switch's
*     resistance times its capacitor is about 22 ps at tt and 36 ps at ss_hot (B0) and 18 and 28 ps
*     (B1), far inside a hop of 300 to 900 ps.
*   XP1*/XN1* 5.2/2.6, l = 0.15: I1, which sees X's slow ramp. Its threshold mismatch, divided
*     by the ramp's slope, is the largest random term in a cell's delay, and it falls with I1's gate
*     area: four times the area of a 1.3/0.65, l = 0.15 inverter halved the relative delay spread
*     (Monte Carlo, 6 seeds, tt, when I1 was 2.6/1.3 at l = 0.3). The drawn line's wiring made I1's
*     drive the limit (the note "Drawn line: the first drawing ran at 0.58 of the schematic's
*     speed"), so I1 keeps that gate area at l = 0.15 and twice the width: four times the W/L,
*     the same load on X. Its gate is most of X's fixed capacitance (no separate base capacitor is
*     needed).
*   XP2*/XN2* 2.6/1.3, l = 0.15: I2, drives the next starved input and one tap-load inverter.
*   XMPL/XMNL 1.3/0.65: the dummy tap-load inverter (the size of the tap-load inverter through which every consumer of a tap enters).
*
* Drawn: layout/odtap_vcdl.tcl draws this cell (its proc draw_dcell) and instances it ten times in
* odtap_vcdl; there it has no CW_* wire loads of its own, the extracted netlist carries its wiring.
* Figures: simulated only as part of odtap_vcdl; its header gives the line bench's runs
* (benches/line.sp) on the drawn line with these sizes at the five corners.
.subckt odtap_dcell VDD VSS VBP VBN B0 B1 IN OUT
* half A: starved inverter IN -> XA (band capacitors on XA), inverters XA -> YA -> M
XMPSA NPA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPA XA IN NPA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA XA IN NNA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSA NNA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCUA XA CUA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCDA XA CDA sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XSUA CUA B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDA CDA B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1A YA XA VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XN1A YA XA VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XP2A M YA VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XN2A M YA VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* dummy tap-load inverter on M, so that M carries the load of a tap
XMPL ML M VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNL ML M VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* half B: starved inverter M -> XB (band capacitors on XB), inverters XB -> YB -> OUT
XMPSB NPB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPB XB M NPB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB XB M NNB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSB NNB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCUB XB CUB sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCDB XB CDB sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XSUB CUB B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDB CDB B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1B YB XB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XN1B YB XB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XP2B OUT YB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XN2B OUT YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends odtap_dcell
