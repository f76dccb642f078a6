* odtap_vwin: VCTRL window detector (two comparators with hysteresis and their own reference)
*
* Function
*   LO is high while VCTRL lies under the window's bottom, HI while it lies over its top. Each
*   comparator has hysteresis: LO rises when VCTRL falls below vlo_fall and falls when VCTRL rises
*   above vlo_rise; HI rises when VCTRL rises above vhi_rise and falls when VCTRL falls below
*   vhi_fall. With LO = HI = 0 the present VCTRL is at least vlo_fall and at most vhi_rise. The
*   thresholds were set for fixed bounds, 0.53 .. 1.17 V: the range of lock points whose loop
*   bandwidth stays inside the specification's, read off the sampled model with the drawn line's
*   measured blocks (no lock outside about 0.56 .. 1.12 V leaves every lock point at 1.61 .. 4.37
*   MHz, and every reference from 150 to 200 MHz with a band at every corner). The window lies
*   inside those bounds, within the mismatch spread, at tt, ss_hot, ff_cold and ss_cold, but not
*   at ff_hot, where the bias current is 15.8 uA and every threshold is 31 to 65 mV higher than
*   at tt (vhi_rise 1.2149 V), and not over the whole range of process, temperature and supply
*   (the page named below, its window detector's part on this netlist: vlo_fall 0.5376 .. 0.5955
*   V, vhi_fall 1.0753 .. 1.1862 V, vhi_rise 1.1023 .. 1.2176 V). The pump's own window,
*   VCTRL_LO .. VCTRL_HI = 0.50 .. 1.20 V (odtap_cp's header), holds the held window (vlo_fall ..
*   vhi_fall) at every one of the 45 points since HI's hysteresis became about 30 mV (9e86501;
*   before, vhi_fall read 1.2038 V at ff_hot); vhi_rise, at which a held lock is dropped, lies
*   over 1.20 V at ff and fs with 125 C at every supply (1.2069 to 1.2176 V; 1.2149 V at ff_hot).
*   Against the pump's static window (the compensated sink within 1 % of the source and Iup /
*   I_ref within 10 % of its value at 0.85 V, trim codes 0, 4 and 7; DC sweeps with VCTRL held,
*   no loop: the page "The window detector and the pump's static window over process,
*   temperature and supply", `make vwin-pvt`; this part of the page is of the design at 9fc8e7b,
*   before the line's floor current and HI's 30 mV hysteresis, and was not run again): the held
*   window's bottom lies inside every code's window at all 45 points (the
*   matching holds down to 0.50 V but for code 0 at ff with 125 C, from 0.511 / 0.528 V at 1.8 /
*   1.89 V); its top leaves code 7's window at 15 points and code 4's at 9, among them ss_hot
*   (code 7 holds to 1.109 V, vhi_fall 1.145 V), ff_hot (codes 4 and 7 to 1.149 and 1.098 V,
*   vhi_fall 1.204 V) and every point at 125 C and 1.71 V. Iup / I_ref sets the pump window's top
*   everywhere: it falls away at high VCTRL, the more with a larger code, heat and a lower supply.
*   Code 7 is band 00's reset trim (rtl/odtap_ctrl.sv's TRIM_RESET).
*   With the thresholds below, the model bench's held window (LO's falling to HI's falling
*   threshold, measured in its own run) gives a least lock-point bandwidth of 1.87 / 1.53 /
*   1.91 MHz at tt / ss_hot / ff_cold (`signoff sim signoff/odtap.toml model --corner C --out
*   build/run-thr-model-C` on this netlist, 686cf3b; the note "VCTRL window: LO's threshold too low
*   at ss_hot").
*
* Topology
*   Bias: IBIAS is odtap_bias's spare IBCP output (10 uA at tt); it sinks its current from the
*   diode MPD (pfet_01v8_lvt, l = 8). Every PMOS gated by IBIAS has l = 8 and carries 0.5 uA per
*   um of width: MPR 5 uA (the reference), MTL 2 uA (LO's tail), MPN 1 uA into the NMOS diode MNB,
*   whose copy MTH gives HI's tail (2 uA).
*   Reference: a VGS multiplier. MPR feeds node X; the shunt nfet MS (drain X, gate G) and a string
*   of sky130_fd_pr__res_high_po_0p35 from X to VSS, tapped at G, settle where X = VGS(MS) * R_total
*   / R(G..VSS). MS runs at about 3.5 uA, under its zero-temperature-coefficient current: at a
*   fixed 10 uA on IBIAS its VGS falls with temperature, 0.750 / 0.730 / 0.708 V at -40 / 27 /
*   125 C (tt), -0.25 mV/K, and moves with the nfet's process, 0.749 / 0.710 / 0.704 / 0.756 V at
*   ss / ff / sf / fs and 27 C (the kit's nfet_01v8 vth0 shifts +15 / -15 / -27 / +27 mV). At the
*   sign-off pairings (slow devices with 125 C, fast with -40 C) the process offsets the
*   temperature (0.727 and 0.730 V at 10 uA), and odtap_bias's IBCP, a beta-multiplier current
*   that rises with temperature (8.2 / 10.0 / 12.5 uA at -40 / 27 / 125 C, tt) and falls with the
*   resistors (ss: high, ff: low), moves the taps by 9 to 12 mV per uA at LDN and 18 to 25 mV per
*   uA at X; with it VGS is 0.731 V at tt and within 3 mV of it at ss_hot and ff_cold. Off the
*   pairings the shifts add: ss at -40 C (6.93 uA) and ff at 125 C (15.8 uA) take the bias current
*   to its ends, and sf / fs move VGS by -26 / +26 mV at the same current, so the thresholds move
*   with the bias current, the nfet's process and the temperature (hand decks outside the project
*   on this netlist as of ffb9e12: the reference's taps at DC with IBCP and with an ideal 10 uA, at
*   every point of the sweep below). The taps are resistor ratios: X (1.150 V at tt) and HDN
*   (about 29 mV below) are HI's two thresholds, LUP (0.572 V) and LDN (about 10 mV below) LO's.
*   The string's 1.5 uA and its long segments are cut into equal pieces under 40 um (as
*   odtap_vcdl's and odtap_bias's resistors are), each segment's pieces equal.
*   The window's ends do not track VDD (from 1.71 to 1.89 V they rise by 2.0 mV or less at -40 and
*   27 C, 3.1 mV or less at tt, ss and sf with 125 C, and by 4.4 (LO) and 8.2 mV (HI) at ff, 3.2
*   and 5.7 mV at fs with 125 C): the bandwidth reading above asks for fixed bounds (0.53 and 1.17
*   V), and a VDD-referenced top would move by +-90 mV with the supply alone, more than the room
*   between the wanted top (1.12 V) and its bound. They do move with the bias current and the nfet
*   (above): over the sweep by 58 mV (vlo_fall) and 115 mV (vhi_rise).
*   Comparators: LO has a pfet_01v8_lvt pair (VCTRL near 0.55 V leaves no headroom for a regular
*   pfet's 1 V VSG, nor for an NMOS pair's tail), its wells on the pair's common source TL; HI has
*   an nfet_01v8 pair. Each pair has VCTRL on one gate (XM1L, XM1H) and the reference node (REFL,
*   REFH) on the other, diode loads (XM3, XM4), and a current comparator behind them: XM6 copies
*   the VCTRL side's current, XM8/XM9 mirror it onto the output node (OL, OH), against XM7's copy
*   of the reference side's current. The diode loads keep the pair's common source set by the
*   device that conducts, so the VCTRL device is cut off when VCTRL is far from that
*   comparator's threshold (its gate capacitance is then the depletion capacitance alone), and
*   its drain moves by millivolts when the comparator switches: the charge that a switching
*   moves through VCTRL is about 0.2 fC (kick_fc below).
*   Hysteresis: each comparator's reference node is tied to its in-window tap through 0.1 MOhm
*   of res_high_po_0p35 (REFL to LDN, REFH to X) and switched by a transmission gate (nfet_01v8
*   and pfet_01v8_lvt) to the other tap while its output is high (REFL to LUP while LO = 1, REFH
*   to HDN while HI = 1). So the thresholds that bound the accepted window, vlo_fall and
*   vhi_rise, are tap voltages with no switch in the path, and the hysteresis is a tap ratio less
*   the switch's share (its resistance against the 0.1 MOhm). A CMOS Schmitt trigger takes each
*   current comparator's output to a full level; LO's driver is an inverter after it, HI's two.
*   Both guard against the output hovering at mid-rail (notes/vwin-chatter.md): with plain
*   inverters, or with a mux of two gates whose controls sat half way, the reference node
*   floated; once it had drifted outside the two taps, either gate that turned on pulled it the
*   same way, the loop through the mux turned negative and held LO at mid-rail for 10 us.
*   The pfets are lvt: a regular pfet's threshold (about 1 V) would leave HI's gate, at 1.14 V,
*   with neither device on.
*   Nothing switches on VCTRL and VCTRL sees two gates only.
*
* Pins
*   VDD    inout  supply, 1.71 .. 1.89 V
*   VSS    inout  ground
*   VCTRL  in     the loop's control voltage (odtap_cp's VCTRL): two gates only
*   IBIAS  in     bias: a current that a sink draws from this diode-connected pfet (odtap_bias's
*                 IBCP: 10 uA at tt, 6.93 .. 15.8 uA over the sweep below); the pin sits 0.84 ..
*                 0.96 V under VDD at the five corners (odtap_bias's header, its operating point in
*                 odtap_core's loading), inside IBCP's 0.6 V .. VDD - 0.3 V
*   LO     out    high while VCTRL is under the window's bottom; full-swing CMOS, for a flip-flop's
*                 D input (the logic synchronises it)
*   HI     out    high while VCTRL is over the window's top; the same
*
* Sizes and why (w, l in um)
*   MPD pfet_01v8_lvt 20/8; MPR 10/8, MTL 4/8, MPN 2/8: l = 8 for matching (the reference's
*     current error goes into VGS(MS)); lvt for headroom: X sits 0.56 V under VDD at ss_hot.
*   MS nfet_01v8 5.5/8: the width was chosen for VGS to hold at the sign-off pairings (slow with
*     125 C, fast with -40 C) at the current that MPR leaves it (5 uA less the string's 1.5 uA),
*     which it does (above); it is not a zero-temperature-coefficient point, since at a fixed
*     current and process VGS falls 0.25 mV/K. 44 um2 for VGS matching. Its gate capacitance
*     (about 0.37 pF) makes G the dominant pole of the multiplier's loop.
*   String: res_high_po_0p35 pieces; segment VSS..LDN 10 x 36.69, LDN..LUP 4.39, LUP..G 3 x 34.85,
*     G..HDN 7 x 36.28, HDN..X 19.10 (about 0.77 MOhm in all, 1.5 uA); lengths from the target taps
*     at tt with 0.995 kOhm/um and 0.96 kOhm of contact heads a piece (the kit's model at tt),
*     then LDN and LUP moved 4 mV down (2.7 kOhm from VSS..LDN to LUP..G) once the mismatch
*     spread had shown LO 7 mV more margin against 0.53 V than HI had against 1.17 V, then 15.5 mV
*     up (10.4 um, about 10 kOhm, from LUP..G to VSS..LDN; G and X unchanged): at LO's falling
*     threshold of 0.548 V the sampled model's least lock-point bandwidth at ss_hot was 1.47 MHz,
*     under the specification's 1.5 (band 00 reaches 1.50 MHz at 0.556 V; the note "VCTRL window:
*     LO's threshold too low at ss_hot"); then HDN 20 mV down (13.7 kOhm from G..HDN to HDN..X;
*     G and X unchanged), so that HI's hysteresis is about 30 mV: the logic takes a lock where HI
*     has cleared (under vhi_fall) and drops it where HI rises again (over vhi_rise), so a lock
*     taken just under the held window's top, where the search hands a reference to the next
*     faster band, is still held until VCTRL has moved the hysteresis up (about 10 mV before;
*     odtap/search.py's lock margin counts to vhi_rise). The held window's top is 20 mV lower.
*   LO pair pfet_01v8_lvt 8/2: the kit's lvt pfet matches poorly at short length (a 40-pair
*     scratch run at 1 uA: 5.2 mV sigma at 8/1, 3.5 mV at 8/2, 1.8 mV at 8/4), and the gate's
*     capacitance grows with its area; 8/2 is the compromise (8/4 halved LO's offset but took the
*     input capacitance to about 90 fF).
*   HI pair nfet_01v8 8/1: weak inversion at 1 uA (large gm/I, so the load mirrors' errors refer
*     to the input small), 2.0 mV pair sigma.
*   Loads and current comparators: nfet_01v8 2/8, pfet_01v8_lvt 4/8 (strong inversion: low
*     gm/I, so their mismatch refers to the input small; VGS low enough that the input devices
*     stay saturated at VCTRL 0.5 and 1.2 V, and the lvt pfet's VSG, about 0.75 V at 1 uA, leaves
*     HI's input drain 0.3 V of room at ss_hot).
*   Schmitt triggers: series pfet_01v8 and nfet_01v8 0.42/0.5 (longer than minimum: less current
*     while the input crosses mid-rail), feedback 0.42/0.15.
*   Drivers pfet 0.84/0.15, nfet 0.42/0.15 (a flip-flop's D pin and the wire to the logic).
*   Switches: nfet_01v8 0.42/0.15 with pfet_01v8_lvt 0.42/0.35 at LO's taps (the nfet conducts,
*     VGS 1.2 V), pfet_01v8_lvt 1/0.35 at HI's (the pfet conducts, VSG 1.14 V; the wider pfet
*     keeps its share of HI's hysteresis small); the tie resistors 3 x 33 um of res_high_po_0p35
*     (0.1 MOhm: much more than a switch, much less than the reference node's leakage).
*
* Loads assumed: VCTRL's node in the loop (odtap_cloop and the pump's and the line's inputs,
*   about 1.7 pF) behind a high-impedance source (the pump); IBIAS from odtap_bias's IBCP; LO and HI
*   each into a flip-flop's D pin (sky130_fd_sc_hd__dfrtp_1) through about 100 um of wire.
*   The block adds its input capacitance (cin below, 53 to 73 fF at the five corners) to VCTRL, 3
*   to 4 % of its 1.7 pF; over the sweep cin_max_ff reaches 89 fF at fs with 125 C, where HI's
*   thresholds lie at 1.20 V, the highest of the bench's seven points (`make vwin-pvt`'s sweep).
*
* Figures simulated (schematic; the vwin bench, whose header defines each figure: `signoff sim
* signoff/odtap.toml vwin --corner C` on this netlist, at 0ece2c8):
*   figure                                  tt        ss_hot    ff_cold   ss_cold   ff_hot
*   vlo_fall_v  (LO rises, VCTRL falling)   0.5617    0.5637    0.5636    0.5577    0.5930
*   vlo_rise_v  (LO falls, VCTRL rising)    0.5716    0.5733    0.5742    0.5675    0.6050
*   vhi_fall_v  (HI falls, VCTRL falling)   1.1212    1.1250    1.1250    1.1150    1.1830
*   vhi_rise_v  (HI rises, VCTRL rising)    1.1500    1.1550    1.1540    1.1440    1.2150
*   lo_hyst_mv                              9.89      9.58      10.59     9.79      11.98
*   hi_hyst_mv                              29.22     29.44     29.38     29.29     31.61
*   dly_lo_off_ns (step to 20 mV over)      126.0     136.9     112.0     131.9     120.5
*   dly_lo_on_ns                            133.3     148.1     117.3     136.1     126.8
*   dly_hi_on_ns                            134.0     150.4     122.0     134.1     127.3
*   dly_hi_off_ns                           126.0     146.0     110.0     127.5     118.0
*   kick_fc (largest of the four edges)     0.503     0.458     0.555     0.501     0.427
*   kick_uv (over 1.7 pF)                   296       270       327       295       251
*   i_total_ua (largest 10 us mean)         24.95     24.58     28.03     17.78     44.92
*   ibias_ua (odtap_bias's IBCP)            10.03     10.39     10.22     6.93      15.80
*   cin_max_ff (0.50 .. 1.20 V)             70.8      69.0      73.2      71.7      71.6
*   cin_mid_ff (0.85 V)                     56.1      60.4      53.4      53.2      60.4
*   out_low_max_v                           0.004     0.003     0.000     0.004     0.012
*   out_high_min_v                          1.798     1.708     1.889     1.706     1.889
*   The larger hysteresis moves HI's reference node three times as far when HI switches, so the
*   kick on VCTRL grew from about 0.19 to 0.50 fC (under 0.33 mV on VCTRL's 2.1 pF); HI switches
*   only as VCTRL crosses the window's top, never while a lock is held.
*   The table at 686cf3b (HDN 20 mV higher) read vhi_fall_v 1.1404 / 1.1445 / 1.1453 / 1.1345 /
*   1.2038 V, hi_hyst_mv 10.24 / 9.70 / 8.99 / 9.70 / 11.17 and kick_fc 0.189 / 0.192 / 0.177 /
*   0.152 / 0.216; the other figures within their last digits.
*   (Before LO's taps moved up 15.5 mV, at 2e082b5: vlo_fall_v 0.5460 / 0.5481 / 0.5481 V,
*   vlo_rise_v 0.5561 / 0.5574 / 0.5587 V; the note "VCTRL window: LO's threshold too low at
*   ss_hot".)
* Mismatch, tt, 20 samples (`signoff sim signoff/odtap.toml vwin --corner tt --samples 20 -j 1
* --out build/run-thr-vwin-mc20` at 686cf3b, with HDN 20 mV higher than this netlist's: its
* vhi_fall_v and hi_hyst_mv rows are of that netlist; not run again), spread by `python3
* scripts/vwin_spread.py build/run-thr-vwin-mc20`; the bias's own mismatch is in it):
*   figure          mean      sigma     least     greatest  mean-3s   mean+3s
*   vlo_fall_v      0.56173   0.00432   0.55505   0.56905   0.54877   0.57469
*   vlo_rise_v      0.57161   0.00432   0.56508   0.57888   0.55864   0.58458
*   vhi_fall_v      1.1397    0.00385   1.1339    1.1469    1.1281    1.1512
*   vhi_rise_v      1.1499    0.00397   1.1441    1.1574    1.1380    1.1618
*   lo_hyst_mv      9.879     0.336     9.272     10.466    8.872     10.887
*   hi_hyst_mv      10.215    0.286     9.604     10.786    9.356     11.074
*   kick_fc         0.17723   0.0256    0.07141   0.19128   0.10056   0.2539
*   i_total_ua      25.751    0.762     24.311    27.347    23.465    28.037
*   dly_lo_on_ns    132.75    1.75      130.05    136.05    127.50    138.00
*   dly_hi_on_ns    118.72    2.80      114.04    126.04    110.30    127.13
*   Worst case (each corner's nominal shift from tt added to the tt spread's 3 sigma):
*     vlo_fall_v: tt 0.5615 - 3 x 4.32 mV = 0.5486 V (ss_hot 0.5506, ff_cold 0.5505 V): over 0.53 V;
*     vhi_rise_v: ff_cold 1.1543 + 3 x 3.97 mV = 1.1662 V (tt 1.1626, ss_hot 1.1661): under 1.17 V.
*     ss_cold: 0.5580 - 0.0130 = 0.5450 V and 1.1442 + 0.0119 = 1.1561 V, inside 0.53 .. 1.17 V;
*     ff_hot: 0.5932 - 0.0130 = 0.5802 V, but vhi_rise_v is over 1.17 V already nominal (1.2150,
*     + 0.0119 = 1.2269 V). Over the whole sweep (nominal extremes, `make vwin-pvt`): vlo_fall_v
*     0.5375 V at sf, -40 C, 1.71 V (- 0.0130 = 0.5245 V, under 0.53 V), vhi_rise_v 1.2177 V at fs,
*     125 C, 1.89 V (+ 0.0119 = 1.2296 V). The tt spread is taken for every point; mismatch was
*     not run elsewhere.
*     The samples' own extremes: vlo_fall_v 0.5551 V, vhi_rise_v 1.1574 V. Every sample shows one
*     edge per threshold crossing (the post script fails on more).
*   Contributions (scratch runs of 20 samples on this netlist's earlier sizes, the detector's own
*   nodes read in the same runs): the reference's taps 1.6 mV (LUP) and 3.5 mV (X) sigma, most of
*   it the bias current's mismatch (odtap_bias's IBCP, 1.6 % sigma, moves VGS(MS) through its
*   current); LO's comparator 4.6 mV (its lvt pair), HI's 2.1 mV.
* Scratch runs (hand decks outside the project, this netlist or its earlier sizes, ideal 10 uA
*   bias where named): a threshold moves by under 0.4 mV from a 2 mV/us ramp to 0.5 mV/us (tt);
*   VGS(MS) at 3.5 uA within +2.5 mV of tt at ss_hot and ff_cold (earlier sizes; on this netlist,
*   with an ideal 10 uA on IBIAS, -3.4 / +0.2 mV at ss_hot / ff_cold and +38 / -42 mV at ss_cold /
*   ff_hot; with odtap_bias's IBCP +2.5 / +2.5 mV and -4.3 / +41 mV: the hand decks named under
*   Topology).
* In the loop (odtap_core, the loop bench, the CI run at 3391f5a against the one at cedcbec, before
*   the detector was in the core; schematic blocks, the line extracted): static phase error 3.881 /
*   5.637 / 1.285 ps against 3.877 / 5.630 / 1.284 ps at tt / ss_hot / ff_cold, reference spur
*   -45.10 / -44.49 / -48.05 dBc against -45.10 / -44.50 / -48.05, duty and period deviation
*   within 0.001 % and 0.03 ps; power at tt 3.392 mW against 3.356 (the block's 20 uA or so); WLO
*   and WHI read low in all 20 judged cycles at every corner (wlo_high_cycles, whi_high_cycles).
* Not simulated: the extracted layout (not drawn); mismatch at any point but tt (the worst cases
*   above add tt's spread); supply ripple and noise on the thresholds;
*   VCTRL moving faster than the bench's ramps (the comparators lag by about 0.1 us); IBIAS off
*   (odtap_bias's ENB high leaves every current at zero and LO and HI undefined, so the logic
*   must not read them then).
*
.subckt odtap_vwin VDD VSS VCTRL IBIAS LO HI
* ---- bias: IBIAS (odtap_bias's IBCP) sinks its current from the diode MPD; every PMOS gated by
* IBIAS has l = 8 and carries 0.5 uA per um of width (10 uA at tt)
XMPD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPN NBH IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NBH NBH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- threshold reference: VGS multiplier MS with its res_high_po string, fed by MPR (5 uA)
* X = VGS(MS) * R_total / R(G..VSS); taps from the top: X (HI up), HDN (HI down), G, LUP (LO up),
* LDN (LO down)
XMPR X IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS X G VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=8 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRH X HDN VSS sky130_fd_pr__res_high_po_0p35 l=19.10
XRM1a HDN RM11 VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM1b RM11 RM12 VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM1c RM12 RM13 VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM1d RM13 RM14 VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM1e RM14 RM15 VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM1f RM15 RM16 VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM1g RM16 G VSS sky130_fd_pr__res_high_po_0p35 l=36.28
XRM2a G RM21 VSS sky130_fd_pr__res_high_po_0p35 l=34.85
XRM2b RM21 RM22 VSS sky130_fd_pr__res_high_po_0p35 l=34.85
XRM2c RM22 LUP VSS sky130_fd_pr__res_high_po_0p35 l=34.85
XRL LUP LDN VSS sky130_fd_pr__res_high_po_0p35 l=4.39
XRBa LDN RB1 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBb RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBc RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBd RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBe RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBf RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBg RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBh RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBi RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=36.69
XRBj RB9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=36.69
* ---- LO comparator: PMOS pair (VCTRL on XM1L), diode loads, current comparator output OL
XMTL TL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1L AL VCTRL TL TL sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2L BL REFL TL TL sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3L AL AL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4L BL BL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6L CL AL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7L OL BL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8L CL CL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9L OL CL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Schmitt trigger OL -> LOB, then LO's driver
XSL1P SLP OL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2P LOB OL SLP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL3P SLP LOB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1N SLN OL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2N LOB OL SLN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL3N SLN LOB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIL2P LO LOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIL2N LO LOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reference: REFL is tied to LDN through 0.1 MOhm; LO = 1 switches it to LUP (LO falls once VCTRL
* rises above it)
XTLUN LUP LO REFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTLUP LUP LOB REFL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRLPa LDN RLP1 VSS sky130_fd_pr__res_high_po_0p35 l=33
XRLPb RLP1 RLP2 VSS sky130_fd_pr__res_high_po_0p35 l=33
XRLPc RLP2 REFL VSS sky130_fd_pr__res_high_po_0p35 l=33
* ---- HI comparator: NMOS pair (VCTRL on XM1H), diode loads, current comparator output OH
XMTH TH NBH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1H AH VCTRL TH VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2H BH REFH TH VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3H AH AH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4H BH BH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6H CH AH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7H OH BH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8H CH CH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9H OH CH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Schmitt trigger OH -> HIX, then two inverters: HIB and HI's driver
XSH1P SHP OH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2P HIX OH SHP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH3P SHP HIX VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1N SHN OH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2N HIX OH SHN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH3N SHN HIX VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIH1P HIB HIX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIH1N HIB HIX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIH2P HI HIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIH2N HI HIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reference: REFH is tied to X through 0.1 MOhm; HI = 1 switches it to HDN (HI falls once VCTRL
* falls under it)
XRHPa X RHP1 VSS sky130_fd_pr__res_high_po_0p35 l=33
XRHPb RHP1 RHP2 VSS sky130_fd_pr__res_high_po_0p35 l=33
XRHPc RHP2 REFH VSS sky130_fd_pr__res_high_po_0p35 l=33
XTHDN HDN HI REFH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTHDP HDN HIB REFH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads
CW_VCTRL VCTRL VSS 3f  ; 30 um of met2 from the pin to the two input gates at 0.1 fF/um
CW_IBIAS IBIAS VSS 5f  ; 50 um of met1 along the PMOS row gated by IBIAS at 0.1 fF/um
CW_NBH NBH VSS 2f  ; 20 um of met1 to the HI tail at 0.1 fF/um
CW_X X VSS 3f  ; 30 um of met1 from MPR and MS to the string's top and the HI mux at 0.1 fF/um
CW_G G VSS 3f  ; 30 um of met1 from the string's tap to MS's gate at 0.1 fF/um
CW_HDN HDN VSS 2f  ; 20 um of met1 from the tap to the HI mux at 0.1 fF/um
CW_LUP LUP VSS 3f  ; 30 um of met1 from the tap to the LO mux at 0.1 fF/um
CW_LDN LDN VSS 3f  ; 30 um of met1 from the tap to the LO mux at 0.1 fF/um
CW_REFL REFL VSS 1f  ; 10 um of met1 from the mux to XM2L's gate at 0.1 fF/um
CW_REFH REFH VSS 1f  ; 10 um of met1 from the mux to XM2H's gate at 0.1 fF/um
CW_OL OL VSS 1f  ; 10 um of met1 at 0.1 fF/um
CW_OH OH VSS 1f  ; 10 um of met1 at 0.1 fF/um
CW_LOB LOB VSS 2f  ; 20 um of met1 to LO's driver and the mux gates at 0.1 fF/um
CW_HIB HIB VSS 2f  ; 20 um of met1 to HI's driver and the mux gates at 0.1 fF/um
.ends odtap_vwin
