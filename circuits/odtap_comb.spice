* odtap_comb: set/reset edge combiner of the line's eight taps
*
* Function: rising edges of P0 P2 P4 P6 set OUT and rising edges of P1 P3 P5 P7 reset it, so OUT runs
* at four times the reference with 50% duty. Only rising tap edges time OUT: the taps' high time
* (30% to 70% of the period along the line) does not move OUT's edges.
*
* Topology (after the edge combiners of "DLL-based Fractional-N Frequency Synthesizers", 2.3.4 and
* 2.3.4.2, which combine the line's phases in AND-OR logic; here each window is a tap AND the
* complement of the next tap, and the set and reset windows drive OUT's two sides separately, so each
* OUT edge is timed by one rising tap edge; the multiplying DLL of 3.4.3 was read as the alternative
* and not used):
*   1. Each tap enters through one tap-load inverter (TLI, nfet 0.65 / pfet 1.3), giving tbK.
*   2. A phase splitter makes ttK = not tbK (an inverter) and tcK = tbK through an always-on pass gate:
*      a rising tap edge gives ttK rising and tcK falling. Even taps use ttK, odd taps tcK; the unused
*      phase of each tap carries dummy gates equal to the used phase's load, so all eight channels are
*      loaded alike.
*   3. Window gates, one per eighth of the period:
*        set window K (K even):  sKb = NAND2(ttK, tc(K+1)) is low from PK rise to P(K+1) rise;
*        reset window J (odd):   rJ  = NOR2(tcJ, tt(J+1)) is high from PJ rise to P(J+1) rise
*                                (P8 is P0: the last window ends at the next P0 rise).
*      A window is open exactly while its tap is high and the next tap is still low; for any high time
*      between 1/8 and 7/8 of the period that is [PK rise, P(K+1) rise], so only rising edges time it.
*      The late input of each gate is the one next to its output; the early input's stack node is
*      settled at least 0.17 of a period before the window opens (0.3 T - T/8, at 70% high time).
*   4. OUT is driven by one device per window: a PMOS gated by sKb pulls OUT high, an NMOS gated by
*      rJ pulls it low. The windows tile the period, so exactly one driver is on at a time (and OUT's
*      load does not depend on which taps are high). At a window boundary one signal closes a gate and
*      opens the next. The closing side of each gate (its parallel device on that signal) is made
*      wider than the opening side (its stack), so the drivers break before they make: at VDD/2 the
*      closing driver's gate crosses 7 to 18 ps before the opening one's at tt, ss_hot and ff_cold
*      (scratch probe of the P5 and P6 boundaries).
*   5. A weak keeper holds OUT when the taps stop and no window is open.
*
* Balance: set path = TLI, inverter, NAND2 (nfet stack), PMOS driver; reset path = TLI, pass gate,
* NOR2 (pfet stack), NMOS driver. The pass gate/inverter pair takes the one inversion by which the
* paths differ; each path has one stack and one driver, sized to equal delays. Stage delays (ps,
* tap at VDD/2 to OUT at VDD/2; the comb bench at b4b4558, set_*_ps and reset_*_ps):
*                      TLI    splitter  window gate  driver   total
*   tt      set       54.43    55.01      44.16      64.08   217.68
*           reset     55.48    45.58      60.74      55.30   217.10
*   ss_hot  set       80.22    66.15      64.28      80.01   290.66
*           reset     82.19    62.34      75.45      78.07   298.05
*   ff_cold set       39.03    45.58      31.38      50.66   166.65
*           reset     39.62    34.38      46.11      40.47   160.58
*   The reset path's share of nfet-limited delay (pass gate, NMOS driver) is larger, so it slows
*   more at ss_hot: the residue is +0.6% of duty there and -0.4% at ff_cold.
*
* Pins
*   pin     dir  meaning
*   VDD     in   supply, 1.8 V
*   VSS     in   ground
*   P0..P7  in   the line's taps P0..P7; each enters through exactly one tap-load inverter
*                (nfet w=0.65, pfet w=1.3, l=0.15), the same load on every tap
*   OUT     out  the 4x clock, 50% duty, into odtap_obuf (first inverter nfet 1.0 / pfet 2.0)
*
* Sizes (all l = 0.15 except the keeper's feedback)
*   TLI nfet 0.65 / pfet 1.3: fixed by the tap-load interface.
*   Splitter inverter nfet 0.8 / pfet 2.0: drives the true phase of an even tap (one NAND2 input,
*     one NOR2 input: nfet 2.5 and pfet 2.42 of gate) and 1.5 fF of wire; its rising edge is the timed
*     one, hence the wide pfet.
*   Pass gate nfet 0.65 / pfet 1.3: passes the TLI's falling edge to the complement phase of an odd
*     tap (nfet 1.42 and pfet 5.0 of gate); it comes about 8 ps sooner than the true phase, which the
*     slower NOR2 takes up.
*   NAND2 of set window K: stacked nfets 1.0 (the timed falling edge, ttK next to the output);
*     parallel pfet on ttK 0.42 (it only acts when PK falls, outside the window); parallel pfet on
*     tc(K+1) 3.0 (it closes the window and must turn the 3.4 PMOS driver off before the next NMOS
*     driver comes on).
*   NOR2 of reset window J: stacked pfets 2.0 (the timed rising edge, tcJ next to the output);
*     parallel nfet on tcJ 0.42; parallel nfet on tt(J+1) 1.5 (closes the window). With NOR2 pfets of
*     2.5 the duty at tt fell to 49.58% (hand run).
*   Drivers: PMOS 3.4, NMOS 1.9, giving OUT 91 ps rise and 57 ps fall (10-90%, tt) into the obuf's
*     first inverter. The NMOS width trims the duty: 1.6 gave 50.33% and 1.9 gives 50.07% at tt (hand
*     runs of the bench). A wider NMOS moves reset delay out of the driver (nfet-limited) into the
*     NOR2 (pfet-limited); with 1.9 the ss_hot to ff_cold spread is 1.03% of duty (1.23% in the
*     version with NMOS 1.5 and equal parallel devices in the window gates).
*   Dummy gates on each unused phase: the load of the other phase, so that every TLI sees the same
*     load (even taps' tcK: nfet 1.42 / pfet 5.0; odd taps' ttK: nfet 2.5 / pfet 2.42).
*   Keeper: forward inverter nfet and pfet 0.42 / 0.15 (OUT to outb), feedback nfet and pfet
*     0.42 / 2.0 (outb back to OUT). Its strength is bounded from both sides (hand decks at the
*     five corners, below). It must hold OUT against the off drivers' leakage, worst with OUT low
*     at ff_hot: the four off PMOS drivers (3.4 um each) leak 1.9 uA into OUT there (2 nA at tt,
*     35 nA at ss_hot), and the feedback nfet, which carries 4.0 uA at VDS = 0.1 V, holds OUT at
*     43 mV (1.3 mV or less at the other corners). And it must lose to the driver that turns on:
*     with gates full on and VDS = VDD/2 the feedback nfet carries 3.2 to 7.6 % of a PMOS
*     driver's current and the feedback pfet 0.56 to 0.81 % of an NMOS driver's (W/L 0.21 against
*     22.7 and 12.7; l = 2 makes the minimum-width device that weak). The forward inverter's equal
*     widths put its switching point at 0.79 to 0.87 V, under VDD/2: on OUT's rise the feedback
*     nfet, the stronger of the two and the one that fights the rise, starts to let go before OUT
*     reaches mid-rail; on OUT's fall the feedback pfet fights until OUT is under that point, with
*     under 1 % of the NMOS driver's current. Its cost, against a copy with the feedback devices
*     removed (the comb bench by hand): t_set +5.0 ps, t_reset +2.7 ps, OUT's 10-90 % rise +15.9 ps
*     and fall +2.4 ps at tt (+5.1, +3.8, +14.1, +4.0 ps at ss_hot), duty 49.954 against 50.141 %
*     at tt; the NMOS driver's duty trim (1.9 above) was made with the keeper in place.
*
* Simulated: the comb bench, `signoff sim signoff/odtap.toml comb --corner C` at b4b4558 (the
* netlist and the bench are unchanged since): OUT into odtap_obuf with its 200 fF and clkbuf_16
* load; taps from pulse sources with 100 ps edges through sky130_fd_sc_hd__buf_2 and 4 fF of wire;
* one copy run five times in a row, each judged over its cycles 2 and 3:
*   corner    duty_pct  duty_150_pct  duty_slow_taps_pct  tap_duty_sens_ps  t_set_ps  t_reset_ps  power_uw
*   tt          49.954      49.96          50.036              0.015         217.68    217.1     285.42
*   ss_hot      50.592      50.417         50.63               0.04          290.66    298.05    267.08
*   ff_cold     49.514      49.635         49.619              0.03          166.65    160.58    306.43
*   out_rise_ps / out_fall_ps (10-90 %): tt 101.87 / 62.38, ss_hot 122.19 / 88.7, ff_cold
*   86.33 / 46.99. duty_slow_taps_pct has 40 fF more on every tap. tap_duty_sens_ps is the largest
*   move of an output edge (against its tap's rising edge) when the taps' high time goes from 50 %
*   to 35 % or 65 % (duty_35_pct tt 49.952, duty_65_pct tt 49.954).
*   power_uw is the combiner's own supply (its tap-load inverters included) at 200 MHz.
* Hand runs (scratch decks, tt unless named): the same bench with 40 fF added on every tap (tap rise
*   338 ps, 10-90%) gave duty 50.10%, tap_duty_sens 0.01 ps, t_set 279 ps; taps stopped low after two
*   cycles at ss_hot: OUT held at 1.25 mV after 900 ns with the keeper, drifted to 0.81 V without it.
*   The keeper's figures above (hand decks outside the project on this netlist as of ffb9e12, the
*   kit's corner files as signoff/odtap.toml's five corners take them): DC operating points of the
*   block with every tap low (OUT set low, then high; and a copy without XKBN/XKBP with OUT held at
*   0 and at VDD by a source, whose current is the leakage), single devices at the stated bias,
*   the forward inverter's DC transfer; the comb bench deck run by ngspice on the block and on the
*   copy at tt and ss_hot (with the keeper it gave t_set / t_reset 217.68 / 217.10 ps at tt, as
*   the bench's table below, and 290.25 / 297.97 ps at ss_hot).
* In the closed loop (loop bench, `signoff sim signoff/odtap.toml loop --corner tt` at 098746a,
*   equal tap loads; reader figures chan_spread_ps, chan1_dev_ps, hop01_dev_ps, hop_dev_max_ps):
*   odtap_obuf inverts, so CLKOUT rises on the reset edges (P1 P3 P5 P7 rising) and falls on the
*   set edges. The four reset channels, odd tap rise to CLKOUT rise through this block and
*   odtap_obuf, take 431.04 to 431.06 ps (chan_spread_ps 0.01); the set channels, even tap rise
*   to CLKOUT fall, 431.58 to 431.63 ps. CLKOUT's periods repeat 1254.5, 1252.1, 1256.0,
*   1237.4 ps (period_dev_ps -12.64): the short one is P7 -> P1', which holds the line's first and
*   last hops (4.2 and 4.5 ps short of the mean hop, bias-line kicks inside odtap_vcdl) and the
*   static phase error with a minus sign (5.3 ps), none of them in this block
*   (notes/loop-clkout-period.md). Before the tap loads were made equal (a scratch copy of the
*   same run on odtap_core as at fa3893b), P0's set channel was 3.8 ps slower than the other three
*   (427.8 ps against 424.0 ps; P0 rose slower): it moved a CLKOUT falling edge, not a period.
* Not run: mismatch, the extracted layout.
.subckt odtap_comb VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 OUT
* tap 0: tap-load inverter; splitter: inverter to tt0, pass gate to tc0
XTLN0 tb0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP0 tb0 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N0 tt0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P0 tt0 tb0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN0 tc0 VDD tb0 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP0 tc0 VSS tb0 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tc0: dummy gates equal to the load this phase carries on odd taps
XDMN0 VSS tc0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XDMP0 VDD tc0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tap 1: tap-load inverter; splitter: inverter to tt1, pass gate to tc1
XTLN1 tb1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP1 tb1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N1 tt1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P1 tt1 tb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN1 tc1 VDD tb1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP1 tc1 VSS tb1 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tt1: dummy gates equal to the load this phase carries on even taps
XDMN1 VSS tt1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDMP1 VDD tt1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
* tap 2: tap-load inverter; splitter: inverter to tt2, pass gate to tc2
XTLN2 tb2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP2 tb2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N2 tt2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P2 tt2 tb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN2 tc2 VDD tb2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP2 tc2 VSS tb2 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tc2: dummy gates equal to the load this phase carries on odd taps
XDMN2 VSS tc2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XDMP2 VDD tc2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tap 3: tap-load inverter; splitter: inverter to tt3, pass gate to tc3
XTLN3 tb3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP3 tb3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N3 tt3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P3 tt3 tb3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN3 tc3 VDD tb3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP3 tc3 VSS tb3 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tt3: dummy gates equal to the load this phase carries on even taps
XDMN3 VSS tt3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDMP3 VDD tt3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
* tap 4: tap-load inverter; splitter: inverter to tt4, pass gate to tc4
XTLN4 tb4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP4 tb4 P4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N4 tt4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P4 tt4 tb4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN4 tc4 VDD tb4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP4 tc4 VSS tb4 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tc4: dummy gates equal to the load this phase carries on odd taps
XDMN4 VSS tc4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XDMP4 VDD tc4 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tap 5: tap-load inverter; splitter: inverter to tt5, pass gate to tc5
XTLN5 tb5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP5 tb5 P5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N5 tt5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P5 tt5 tb5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN5 tc5 VDD tb5 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP5 tc5 VSS tb5 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tt5: dummy gates equal to the load this phase carries on even taps
XDMN5 VSS tt5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDMP5 VDD tt5 VDD VDD sky130_fd_pr__pfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
* tap 6: tap-load inverter; splitter: inverter to tt6, pass gate to tc6
XTLN6 tb6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP6 tb6 P6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N6 tt6 tb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P6 tt6 tb6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN6 tc6 VDD tb6 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP6 tc6 VSS tb6 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tc6: dummy gates equal to the load this phase carries on odd taps
XDMN6 VSS tc6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XDMP6 VDD tc6 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tap 7: tap-load inverter; splitter: inverter to tt7, pass gate to tc7
XTLN7 tb7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLP7 tb7 P7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XI2N7 tt7 tb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XI2P7 tt7 tb7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN7 tc7 VDD tb7 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTGP7 tc7 VSS tb7 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unused phase tt7: dummy gates equal to the load this phase carries on even taps
XDMN7 VSS tt7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDMP7 VDD tt7 VDD VDD sky130_fd_pr__pfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
* set window 0: s0b low while P0 has risen and P1 has not; PMOS pulls OUT high
XSNA0 s0b tt0 ms0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB0 ms0 tc1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA0 s0b tt0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPB0 s0b tc1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSET0 OUT s0b VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* set window 2: s2b low while P2 has risen and P3 has not; PMOS pulls OUT high
XSNA2 s2b tt2 ms2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB2 ms2 tc3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA2 s2b tt2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPB2 s2b tc3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSET2 OUT s2b VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* set window 4: s4b low while P4 has risen and P5 has not; PMOS pulls OUT high
XSNA4 s4b tt4 ms4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB4 ms4 tc5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA4 s4b tt4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPB4 s4b tc5 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSET4 OUT s4b VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* set window 6: s6b low while P6 has risen and P7 has not; PMOS pulls OUT high
XSNA6 s6b tt6 ms6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB6 ms6 tc7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA6 s6b tt6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPB6 s6b tc7 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSET6 OUT s6b VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* reset window 1: r1 high while P1 has risen and P2 has not; NMOS pulls OUT low
XRPA1 r1 tc1 mr1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB1 mr1 tt2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNA1 r1 tc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNB1 r1 tt2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRST1 OUT r1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* reset window 3: r3 high while P3 has risen and P4 has not; NMOS pulls OUT low
XRPA3 r3 tc3 mr3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB3 mr3 tt4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNA3 r3 tc3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNB3 r3 tt4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRST3 OUT r3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* reset window 5: r5 high while P5 has risen and P6 has not; NMOS pulls OUT low
XRPA5 r5 tc5 mr5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB5 mr5 tt6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNA5 r5 tc5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNB5 r5 tt6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRST5 OUT r5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* reset window 7: r7 high while P7 has risen and P0 has not; NMOS pulls OUT low
XRPA7 r7 tc7 mr7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB7 mr7 tt0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNA7 r7 tc7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNB7 r7 tt0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRST7 OUT r7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* keeper: holds OUT when the taps stop (no window open)
XKFN outb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKFP outb OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBN OUT outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBP OUT outb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads
CW_TT0 tt0 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TC1 tc1 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TT2 tt2 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TC3 tc3 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TT4 tt4 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TC5 tc5 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TT6 tt6 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_TC7 tc7 VSS 1.5f ; 15 um of met1 at 0.1 fF/um (splitter to two window gates)
CW_S0B s0b VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_S2B s2b VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_S4B s4b VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_S6B s6b VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_R1 r1 VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_R3 r3 VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_R5 r5 VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_R7 r7 VSS 0.5f ; 5 um of met1 at 0.1 fF/um
CW_OUT OUT VSS 3f ; 30 um of met1 at 0.1 fF/um (along the eight drivers and to odtap_obuf)
.ends odtap_comb
