* odtap_pfd: tristate phase-frequency detector (two TSPC flip-flops, one-shot reset)
*
* Function: the flip-flop of each input has D tied high and is set by that input's rising edge:
* REF sets UP, FB sets DN. When both are set, their AND, through a delay, fires a one-shot reset
* pulse that clears both, so at zero phase error UP and DN both pulse for the reset time (no dead
* zone) and UP - DN follows the phase error. A flip-flop that is set holds its output until the
* reset, so a missing edge of either input (a frequency error) keeps the other output high: the
* detector is also a frequency detector. EN low holds both flip-flops clear (UP = DN = 0,
* UPB = DNB = 1); EN's rise is retimed on P0's rising edge and a blanking time after it (Enable,
* below), so the first edge counted is the first P8 edge after that blank. The tristate PFD
* with a reset-path delay against the dead zone follows Configurable frequency synthesizer for
* large scale physics experiments, section 3.4.1; the reset-path race at large errors is the one
* of DLL-based Fractional-N Frequency Synthesizers, section 5.4 (see notes/pfd-reset-race.md).
*
* Topology (the UP and DN halves are identical device for device and load for load):
*   input:  one tap-load inverter (the size every tap consumer uses, nfet 0.65 / pfet 1.3) then a clock driver, so
*           REF (tap P0) and FB (tap P8) each see exactly one tap-load inverter.
*   flip-flop (TSPC, D = 1): master x is precharged while its clock is low and is cleared by the
*           reset only while its own clock is high (the late flip-flop; the early one keeps its
*           master armed), and only until ndl falls. Slave y (= QB) falls on the clock edge when x
*           is high; rstb sets it high directly and opens its pull-down stack. enb (EN low)
*           clears and holds x.
*   reset:  Q (a) passes two inverters (the reset-path delay) to ad; rstb = NAND3(ad_u, ad_d,
*           ndl) falls when both are set; ndl = NAND2(ad_u, ad_d) delayed by two inverters ends
*           it, so rstb is a one-shot on the rising edge of UP AND DN; rst = NOT rstb. Both gates
*           on ad_u and ad_d are two stacks with the inputs in swapped order (equal loads).
*   output: Q buffer o, then an inverter (b) and an always-on transmission gate (bp) into two
*           equal output inverters, so UP and UPB (DN and DNB) cross together.
*
* Pins
*   VDD  inout  supply
*   VSS  inout  ground
*   EN   in     enable, CMOS level; low holds both flip-flops clear (a blanking time after EN
*               falls); its rise acts from the next rising edge of REF (P0) on, a blanking
*               time after that edge
*   REF  in     reference, tap P0; enters through one tap-load inverter
*   FB   in     feedback, tap P8; enters through an identical tap-load inverter
*   UP   out    high from a REF rising edge to the reset (the pump sources current)
*   UPB  out    complement of UP
*   DN   out    high from an FB rising edge to the reset (the pump sinks current)
*   DNB  out    complement of DN
*
* Sizes (um; l = 0.15 throughout) and why
*   The width UP and DN hold at equal inputs sets the static phase error that the detector itself
*   leaves (the pump integrates tdn - tup), and the kit draws each device's mismatch by
*   1 / sqrt(l w mult) (vth0, voff, toxe, and nfactor for the pfet). The devices that time an
*   edge of one output alone are sized for that: the set edge (REF rising: tap-load nfet, clock
*   driver pfet, slave pull-down, Q buffer pfet, inverter b nfet, output pfet) and the reset edge
*   (slave pull-up on rstb, Q buffer nfet, inverter b pfet, output nfet). The reset gate, the
*   reset-path delay, the master and EN act on both outputs at once or off the edge, so their
*   mismatch does not reach tdn - tup. Ranking (tt, no mismatch, one device's gate moved by 20 mV
*   at a time, at the sizes before 174605e, times that device's vth0 sigma; per half, both
*   halves the same with the sign swapped): Q buffer pfet 0.89 ps, slave rstb pull-up 0.83,
*   output pfet 0.80, inverter b pfet 0.72, inverter b nfet 0.66, tap-load nfet 0.57, Q buffer
*   nfet 0.56, clock driver pfet 0.56, output nfet 0.53, slave ck nfet 0.47; every other device
*   under 0.08. The whole draw gives about twice that root sum (voff, toxe and nfactor add to
*   vth0): see "Mismatch" below for the shares by group.
*   TLI 0.65/1.3: the tap load that every tap consumer presents (not changed here; it is the
*     largest single share, see "Mismatch"). Clock driver n 0.42 / p 2.1: its pfet times ck's
*     rising edge (the set edge); its nfet acts only on the falling edge, so it is the least
*     width, which keeps the tap-load inverter's load (and that inverter's share) small.
*   Master precharge pfets 1.0 (not timing-critical: the clock's low phase). Master clear stack
*     (rst, ck, ndl) 2.0 each: brings the late master to 0.1 V at ss_hot before ndl ends the
*     clear. enb clear 0.42 (static).
*   Slave: rstb pull-up 5.04 (times the reset edge of UP/DN; drives the Q buffers' 8.8 um),
*     x-gated pull-up 1.0 (holds y once x is low; small to keep x light), pull-down stack 2.6
*     with ck at the top (its inner nodes are discharged before the edge, which keeps the
*     pulse's memory small).
*   Q buffer to the reset path 0.42/0.84 (a light load on y) and the two reset-path delay
*     inverters 0.65/1.3: they set the reset time (214 ps at tt) and put about 165 ps between a
*     slave's fall and rstb at tt, which holds the gain error near zero (notes/pfd-pulse-memory.md).
*   Output: Q buffer 2.52/5.04, inverter 1.95/3.9 against the transmission gate n 1.26 / p 3.9
*     (three times the widths that balanced the two paths, notes/pfd-complement-pair.md), output
*     inverters 1.95/3.9 into 5 fF of pump switch gates and 2 fF of wire. Each is three times its
*     former width (the chain's share of the tdn - tup sigma: 2.66 ps at twice, 1.91 at three
*     times; "Mismatch" below).
*   NAND3: nfets 2.52 (ndl's at the bottom 5.04), pfets 0.42 on ad_u/ad_d (they act only after
*     the pulse) and 4.5 on ndl (ends the pulse quickly); 1.5 times their former widths for the
*     heavier rstb (the slave's pull-ups and stacks). NAND2 for ndl 0.42 (drives only the
*     delay); pulse delay inverters 0.42/0.84 and 0.65/1.3 (ndl also drives both clear stacks).
*     Reset inverter 1.3/2.6 (drives both clear stacks and wire). EN inverter 0.42/0.84.
*   Wire loads CW_* are estimates (length and metal on each line).
*
* Enable (the EN path; the UP and DN paths, their sizes and loads are those of 174605e and after,
* but for the enable clock's inverter on ck_u and its copy on ck_d)
*   Which edge: P0's rising edge, through the clock driver's output ck_u, a minimum inverter
*   (eckb, n 0.42 / p 0.42) and a second inverter (eck, 0.42 / 0.84), clocks a TSPC flip-flop with
*   D = EN (ex, ey, eqb; 0.42, its output stack 0.84); its output enr passes two long-channel
*   inverters (the blank: bl1 and enbl, 0.42 / 0.42 at l = 1.2) into the EN inverter (enb) that
*   clears both masters. EN low clears the flip-flop at once (MPE5 pulls eqb high, MNE6 opens its
*   pull-down), so the detector stops a blanking time after EN falls; EN's rise reaches enb a
*   blanking time after the next P0 rising edge. A whole copy of that clock and flip-flop hangs on
*   ck_d (dckb, dck, D tied high, the state of the real one while EN is high; its output into a
*   copy of the first blanking inverter), so ck_u and ck_d carry the same load
*   (notes/pfd-enable-retime-load.md).
*   Why that edge: the P0 edge that takes EN is not counted (enb is still high at it, and the U
*   master, cleared, cannot precharge while ck_u is high), and the next edge at either input is
*   then P8's, D mod T after it (D the line delay), as long as D mod T lies between the blank and
*   T: DN acts first and the line's delay grows to one period, whatever the delay of PFDEN from
*   REF through the logic (any time inside a reference cycle, and any cycle) and whatever the
*   band. A falling edge of P0 or an edge of P8 would make the first edge depend on D against
*   T / 2, or on the line's own phase, which the band sets.
*   Why the blank: a P8 edge inside the blanking time after that P0 edge belongs to a line just
*   over one period (D between T and T + the blank); the next P0 edge is then counted first and
*   pairs with the P8 edge after it (UP first, the error D - T), the right pairing for such a
*   line. The loop bench starts such a line (VCTRL under its lock point), and its first P8 edge,
*   through a line at rest, comes up to 0.95 ns after the P0 edge that takes EN (ss_cold): with
*   the blank of two inverters at l = 0.6 (0.62 ns at tt) that edge was counted at ss_cold, a DN
*   pulse first (notes/pfd-enable-blank-ss-cold.md); l = 1.2 gives the margins below.
*   The blank, from the pfd bench (`signoff sim signoff/odtap.toml pfd --corner C -j 1`, on
*   778e052's netlist): en_delay_ps, REF's rise at the detector's input to enb's fall (a P8 edge
*   before it is not counted), and en_arm_ps, to the FB master's rise through VDD/2 (a P8 edge
*   after it is counted; between the two the master is still precharging), each the worst of
*   three EN times:
*     corner      tt       ss_hot   ff_cold  ss_cold  ff_hot
*     en_delay_ps 1202.1   1790.7   855.8    1473.5   1057.9
*     en_arm_ps   1333.5   1949.7   966.0    1667.3   1150.2
*   (at l = 0.6: en_delay_ps 624.5 at tt, 869.1 at ss_hot, 462.4 at ff_cold; at l = 0.9: 884.9 at
*   tt, 1124.0 at ss_cold.) Long devices hot are the slowest (mobility), hence ss_hot's blank.
*   Margin (a), the logic's starts (`python3 scripts/pfd_start_margin.py
*   tt:1202.1:1333.5 ss_hot:1790.7:1949.7 ff_cold:855.84:965.96 ss_cold:1473.5:1667.3
*   ff_hot:1057.9:1150.2`: every band that the search, as the logic walks it, starts from 150 to
*   200 MHz, on tests/cases/blocks_<corner>.json, the model bench's blocks of 3e78275, schematic
*   with the line extracted; the line parked at the band's minimum delay d_min): under one period,
*   P8 comes d_min after the retiming P0 edge and the margin is d_min - en_arm (counted, DN
*   first); a band parked over one period (d_min >= T) puts P8 d_min - T after it and the margin
*   is en_delay - (d_min - T) (blanked: UP first, the line stays at its minimum delay with HI high
*   and the band fails; odtap.search counts a start over one period as failed, though its text
*   has such a start grow towards 2 T, which is what a P8 edge after the blank would do):
*     tt       band 10 from 1000 (d_min 3.847 ns): 2.51 ns; band 11 from 1000 (4.290): 2.96
*     ss_hot   band 01 from 1000 and 1100 (4.415): 2.47; band 10 from 1000 (5.110): 3.16
*     ff_cold  band 11 from 0000 and 1000 (3.137): 2.17
*     ss_cold  band 00 from 1000 (3.865): 2.20; band 01 from 1000 and 1100 (4.638): 2.97;
*              band 10 from 1100 over one period (5.412 ns at 185-200 MHz, P8 0.15 to 0.41 ns
*              after P0): blanked with 1.06 ns to spare
*     ff_hot   band 11 from 0000 and 1000 (3.395): 2.25
*   Margin (b), the loop bench's own start (16-cycle runs, `signoff sim signoff/odtap.toml loop
*   --corner C --at ncyc=16 --out /work/runs/pfden/loopstart-C`, at 778e052 and f555de7, the
*   same circuits; read by benches/pfden_release.py with T_REL 3.5 ns): the second P0 edge takes
*   EN, P8's first edge comes inside the blank, and the first pulse is UP at every corner:
*     corner      P8 after P0 (ns)  enb's fall after P0 (ns)  margin (ns)  delay start, end (T)
*     tt          0.257             1.216                     0.96         1.049, 1.008
*     ss_hot      0.514             1.808                     1.29         1.095, 1.014
*     ff_cold     0.218             0.864                     0.65         1.044, 1.008
*     ss_cold     0.952             1.494                     0.54         1.174, 1.013
*     ff_hot      0.173             1.067                     0.89         1.034, 1.004
*   (the end after 16 cycles; VCTRL rises from its start at every corner). ss_cold's is the
*   least: its first P8 edge through a line at rest is the latest, and its blank is shorter than
*   ss_hot's.
*   The PFDEN-release case (make loop-pfden, README's Limitations): the line from its minimum
*   delay, P8's first edge after the retiming edge is the band's minimum delay, counted (DN first).
*
* Simulated: the pfd bench, `signoff sim signoff/odtap.toml pfd --corner C -j 1` at 174605e
* (these sizes; the header's text only has changed since); REF and FB through
* sky130_fd_sc_hd__buf_2 from 100 ps edges; each output loaded by a copy of odtap_cp's input
* inverter (pfet 1.68 / nfet 0.84, 5 fF behind it) and 2 fF of wire; 200 MHz unless stated:
*   figure                 tt       ss_hot    ff_cold
*   t_rst_ps               214.23   278.80    168.53
*   updn_skew_ps           0        0         0
*   gain_lin_pct           1.20     1.21      0.88
*   updn_offset_ps         0        0         0
*   range_err_pct          0.49     1.88      0.38
*   range_ok               1        1         1
*   upb_skew_ps            -3.38    -3.93     -3.15
*   dnb_skew_ps            -3.38    -3.93     -3.15
*   fdet_ok                1        1         1
*   en_hold_ok             1        1         1
*   en_first_ok            1        1         1
*   power_uw               216.86   202.58    233.70
*   tup_ps = tdn_ps        214.23   278.80    168.53
*   updn_width_ps          0        0         0
*   ref_up_ps              198.47   263.91    151.47
* With EN retimed (these netlists: `signoff sim signoff/odtap.toml pfd --corner C -j 1 --out
* /work/runs/pfden/pfd-C` at 778e052, the bench as retimed there; the table above was the detector
* before, at tt `... --out /work/runs/pfden/pfd-before-tt` on e73ea8c gave it again to the digit):
*   figure                 tt        ss_hot    ff_cold   ss_cold   ff_hot
*   t_rst_ps               214.22    278.77    168.52    272.94    185.54
*   updn_skew_ps           0         0         0         0         0
*   gain_lin_pct           1.21      1.21      0.87      1.24      1.14
*   updn_offset_ps         -0.0001   -0.0002   0         0.0000    -0.0002
*   range_err_pct          0.52      1.88      0.42      1.41      0.50
*   range_ok, fdet_ok, en_hold_ok, en_first_ok, en_blank_ok: 1 at every corner
*   upb_skew_ps = dnb_skew -3.38     -3.93     -3.15     4.53      -5.99
*   en_delay_ps            1202.1    1790.7    855.8     1473.5    1057.9
*   en_arm_ps              1333.5    1949.7    966.0     1667.3    1150.2
*   power_uw               227.77    212.57    245.64    199.14    272.91
*   tup_ps = tdn_ps        214.22    278.77    168.52    272.94    185.54
*   updn_width_ps          0         0         0         0         0
*   ref_up_ps              202.67    268.76    155.21    254.55    174.41
*   At tt against the detector before: updn_skew_ps 0 and 0, updn_offset_ps 0 and -0.0001, tup_ps
*   and tdn_ps 214.23 and 214.22, updn_width_ps 0 and 0, t_rst_ps 214.23 and 214.22, gain_lin_pct
*   1.20 and 1.21, range_err_pct 0.49 and 0.52; ref_up_ps 198.47 and 202.67 (+4.2 ps, the enable
*   clock's inverter on ck_u, matched by its copy on ck_d), power_uw 216.86 and 227.77 (+10.9 uW:
*   the enable clock's inverters and both enable flip-flops' clock gates switch every cycle).
*   ss_hot and ff_cold against the table above: t_rst_ps and tup/tdn 0.03 and 0.01 ps less,
*   gain_lin_pct +0.00 and -0.01 points, range_err_pct 0.00 and +0.04 points, skews the same to
*   0.01 ps; ref_up_ps +4.85 and +3.74 ps, power_uw +10.0 and +11.9 uW.
*   A measure that fails ends the run with an error (the bench prints measure_failures).
*   t_rst_ps is the UP (and DN) width at zero phase error; gain_lin_pct the worst deviation from
*   one of the UP-DN width difference over the phase error at +-2, +-20, +-100 ps (after
*   subtracting updn_offset_ps, which is 0 here); range_err_pct the worst relative error of that
*   difference at +-0.25, +-0.5, +-0.75, +-0.9 T (200 MHz) and +-0.9 T (150 MHz). Mismatch is not
*   in these runs (the schematic is exactly symmetric, so the zero-error skew and offset are 0).
*   The sizes before 174605e gave (at b4b4558): t_rst_ps 211.54 / 284.15 / 161.68, gain_lin_pct
*   2.32 / 2.29 / 2.32, range_err_pct 0.46 / 0.83 / 0.38, upb_skew_ps 2.19 / 5.91 / -4.76,
*   power_uw 140.12 / 130.16 / 151.52 (tt / ss_hot / ff_cold), the rest as above.
* Mismatch (tdn - tup at equal inputs, what the pump integrates). Scratch decks, not committed:
* the pfd bench's loads, REF and FB both from one kit buffer (so the buffers' own mismatch is
* out), 200 MHz, the widths of the second reference cycle at VDD/2, the kit's mismatch on
* (MC_MM_SWITCH = 1, .option seed = 1..20); a group's share from samples in which every other
* device carries mult = 1e6 (the kit divides its draw by sqrt(l w mult)); sigma over 20 seeds, tt
* unless stated:
*   devices that keep their mismatch       before (b4b4558 sizes)   these sizes (174605e)
*   all                                    6.37                     3.59
*   the two tap-load inverters only        3.08                     2.99
*   output chain only (Q buffer to UP)     -                        1.91
*   slave and clock driver only            -                        0.99
*   all, at ss_hot                         9.31                     5.26
* The pfd bench itself over mismatch (REF and FB from their own kit buffers, whose mismatch is
* in): `signoff sim signoff/odtap.toml pfd --corner tt --samples 20 -j 1` at 174605e gives
* updn_width_ps -7.76..10.07 (sigma 4.63), updn_offset_ps sigma 4.62, tup_ps sigma 2.97, tdn_ps
* 3.21, t_rst_ps 2.05, ref_up_ps 1.82; range_ok, fdet_ok, en_hold_ok, en_first_ok 1 in every
* sample. Not run at the sizes before.
* With EN retimed (`signoff sim signoff/odtap.toml pfd --corner tt --samples 20 -j 2 --out
* /work/runs/pfden/pfd-mc-tt` at 778e052's netlist and bench): updn_width_ps -7.81..10.15 (sigma
* 4.62, from 4.63), updn_offset_ps sigma 4.61, updn_skew_ps 4.95, tup_ps 3.01, tdn_ps 3.25, t_rst_ps
* 2.12, ref_up_ps 1.87; en_delay_ps 1158..1255 (sigma 22.5), en_arm_ps 1287..1389 (24.2); range_ok,
* fdet_ok, en_hold_ok, en_first_ok, en_blank_ok 1 in every sample. The scratch decks' 3.59 ps
* (one kit buffer for both inputs) were not run again: the enable path acts on both halves alike
* off the edges, and the bench's own sigma moved by 0.01 ps.
* The pump bench (`signoff sim signoff/odtap.toml pump --corner tt --samples 20 -j 2` at 174605e,
* its PFD-driven copy, REF and FB from their own kit buffers): tdn_ps - tup_ps over the 20 samples
* (from each sample's printed tup_ps and tdn_ps) -11.11..11.46, mean 0.28, sigma 6.55 ps, where a
* run at an older commit read 8.37; the root-sum-square difference from this detector's 3.59,
* about 5.5 ps, is the share that the two kit buffers bring (about 5.4 ps in that older run).
* The nominal deck of that run: spe_comp_dyn_ps -0.236, spe_fallback_dyn_ps -0.728.
* At twice the former widths (clock driver 1.5 times): all 4.41, output chain 2.66, slave and
* clock driver 1.19. The tap-load inverter's share grows with its load: 2.62, 3.08 and 3.93 ps with
* 1.26, 2.52 and 5.04 um of clock driver gate (about 2 ps with none), so the 2 ps aimed for cannot
* be met with the tap-load inverter as it is; at four times its area (2.6/5.2) its share is 1.73
* ps (scratch, these sizes otherwise), but its size is every tap consumer's input (the combiner,
* the tap samplers, the dummies), so changing it moves the line's tap loads and range with it.
* EN, before the retiming (at 174605e, EN straight into the EN inverter; scratch runs, no
* mismatch): these sizes armed x 17 to 19 ps later after EN rose (172 ps at tt, 217 at ss_hot, 145
* at ff_cold) than the sizes before; the window against REF that the logic's constraints then
* gave is gone with the retiming (Enable, above).
* Not in the committed bench, at the sizes before 174605e and not re-run (separate runs with the
* same drive, 200 MHz): at ss_hot an early
* edge 0.91 T after the other is still taken but fires 90 ps late, at 0.92 T 330 ps late (it is
* held while rstb is low), and at 0.94 T it is lost (the detector then reads -0.06 T); at tt the
* UP-DN width difference steps by about -9 ps where the early input's clock falls before the
* reset (an error of about T/2 less the reset time), because that slave then resets with its
* stack open at the clock; ff_cold was not run for these. REF to UP delay at tt was 227 ps
* (now printed as ref_up_ps).
* In the loop, at the sizes before 174605e and not re-run but for the line at the end of this
* part: where the static phase error comes from (loop bench, benches/loop.sp with
* benches/loop_post.py, the last 20 reference cycles; reader figures det_in_skew_ps,
* det_ff_skew_ps, updn_skew_ps). Each judged edge is followed from the detector's inputs through
* its input paths (tap-load inverter and clock driver, to ck_u and ck_d) and flip-flops to UP
* and DN at the pump's switches, so that
*     spe = updn_skew - det_in_skew - det_ff_skew   (ps; spe = t(P8) - t(next P0) at REF and FB)
*   term (ps)                          (a) before   (b) open     (c) equal tap loads, at 098746a
*                                      tt           dummies tt   tt       ss_hot    ff_cold
*   updn_skew: DN - UP at the pump,      +5.56        +5.21      +5.28    +12.67    +2.71
*     the skew at which the pump
*     delivers no net charge
*   det_in_skew: FB input path later     -2.14        +0.64      +0.06    +0.06     +0.10
*     than REF's
*   det_ff_skew: flip-flops, outputs     -0.05        -0.05      -0.04    -0.01     -0.08
*   spe_ps                               +7.754       +4.616     +5.271   +12.615   +2.695
*   (a) odtap_core as signed off (fa3893b): P0 carried the combiner's and this detector's tap-load
*   inverters and P8 only this detector's (besides the dummy cell), so P0 rose slower (20-80%
*   55.4 ps against P8's 48.8 ps), REF's input path took 71.2 ps against FB's 69.1 ps, and the
*   loop put P8 2.1 ps late to make up for it. A scratch copy of the signoff run folder (the same
*   deck and header, 120 cycles) with that odtap_core; it gives the signed-off spe_ps, 7.754,
*   exactly. (b) `signoff sim signoff/odtap.toml loop --corner tt` on the netlist of aa0be64
*   (started on the working tree just before that commit, with the same files): every tap
*   carries the next cell and three tap-load inverters, the dummies' outputs open; P8 (two open
*   dummies) rose in 65.1 ps, P0 (one) in 63.5 ps. (c) `signoff sim signoff/odtap.toml loop
*   --corner C` at 098746a: each dummy drives a copy of the real consumer's next stage
*   (odtap_core's header); P0 62.45 ps, P8 62.52 ps at tt. The mend took the input paths' share
*   from -2.14 to +0.06 ps; spe_ps is now the pump's term.
*   At ss_hot the loop is still settling when the run ends (pp_error_ps 6.07, the error falling
*   by 0.969 a cycle, VCTRL at 0.971 V where band 01's gain is low): spe_ps there is the mean of a
*   falling error, not its static value. A fit e_inf + A r^n to the last 60 cycles of the same run
*   gives e_inf = +2.55 ps.
*   The pump's term, +5.28 ps at tt: the pump bench (odtap_cp's header: VCTRL held at 0.71 V by a
*   source, trim code 4, this detector driven by kit buffers) gives +0.08 ps from the static
*   current mismatch and +2.46 ps with the switching included, so about +2.4 ps is the switching
*   (charge injection, charge sharing, UP and DN timing). A scratch open-loop run of the loop
*   deck at tt with VCTRL held at 0.72236 V by a source (12 cycles, not quite settled: the charge
*   per cycle fell from 0.062 to 0.054 fC over the last four) puts the zero-charge skew near
*   +4.3 ps (6.72 ps less 0.054 fC / 22.5 uA). So about +0.9 ps comes from VCTRL moving during
*   each pulse in the closed loop (0.9 mV, odtap_cloop alone holds it), and about +1.9 ps from
*   what else differs between the pump bench and the loop (trim code 5 against 4, VCTRL 0.722
*   against 0.71 V, taps rather than kit buffers at this detector's inputs), not separated
*   further. In the loop UP is 214.96 ps wide and DN 209.55 ps (both end on one reset).
* At 174605e (these sizes), `signoff sim signoff/odtap.toml loop --corner tt -j 1`: locked 1,
* spe_ps 1.699 (2.281 in the CI run at 851ef11, the sizes before), updn_skew_ps 1.70,
* det_in_skew_ps 0.03, det_ff_skew_ps -0.03, duty_pct 50.032, power_mw 4.3543 (4.277), ref_spur_dbc
* -48.32 (-47.32), pp_error_ps 0.021. `signoff sim signoff/odtap.toml agreement --corner tt -j 1`
* at 174605e: model_agreement 4.78 % (19.12 in the CI run at 851ef11; the commits between, a91f488
* among them, are not separated from this change). The loop at ss_hot and ff_cold and the
* agreement there were not re-run.
* With EN retimed (`signoff sim signoff/odtap.toml loop --corner C --out /work/runs/pfden/loop-C`,
* 778e052's circuits; tt with loop.sp as at f555de7, ss_hot as at e32aff6), against the CI run at
* bb06a42 (the detector before, the same loop otherwise):
*   figure          tt                  ss_hot
*   locked          1 (1)               1 (1)
*   spe_ps          0.398 (0.469)       2.275 (2.23)
*   duty_pct        50.045 (50.04)      50.190 (50.19)
*   power_mw        4.4311 (4.42)       4.0677
*   ref_spur_dbc    -51.06 (-50.89)     -49.25 (-49.33)
*   updn_skew_ps    0.34                2.19
*   pp_error_ps     0.027               0.195
* The agreement bench was not run on this detector; in the history it moved with this same enable
* clock on ck_u and ck_d (notes/agreement-ff-cold-retimed-detector.md).
.subckt odtap_pfd VDD VSS EN REF FB UP UPB DN DNB
*
* ---- U half: input REF, outputs UP UPB
* tap-load inverter (the size every tap consumer uses), then the clock driver
XMNTLI_U ckb_u REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTLI_U ckb_u REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNCKD_U ck_u ckb_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCKD_U ck_u ckb_u VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* TSPC flip-flop, D tied high. x: master, high = armed; precharged while ck is low
* (EN high); cleared by rst only while its own ck is high and ndl is still high; held
* low by enb. y: slave (QB), falls on ck rising when x is high; set high by rstb,
* which also opens its pull-down stack (ck at the top of the stack).
XMP1_U n1_u enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2_U x_u ck_u n1_u VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_U x_u rst n3_u VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_U n3_u ck_u n5_u VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_U n5_u ndl VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN11_U x_u enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_U y_u x_u VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6_U y_u rstb VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMN7_U y_u ck_u n2_u VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN8_U n2_u rstb n4_u VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN9_U n4_u x_u VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* Q for the reset gate (a, then two inverters of reset-path delay to ad) and Q for the
* output pair (o)
XMNIA_U a_u y_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPIA_U a_u y_u VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNTD_U1 td_u1 a_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTD_U1 td_u1 a_u VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNTD_U2 ad_u td_u1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTD_U2 ad_u td_u1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNIO_U o_u y_u VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPIO_U o_u y_u VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* complementary pair: an inverter (b) against an always-on transmission gate (bp),
* then equal output inverters
XMNIB_U b_u o_u VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMPIB_U b_u o_u VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNTG_U bp_u VDD o_u VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPTG_U bp_u VSS o_u VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNIC_U UP b_u VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMPIC_U UP b_u VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNICB_U UPB bp_u VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMPICB_U UPB bp_u VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
CW_AU ad_u VSS 1f  ; 10 um of met1 to the reset gate at 0.1 fF/um
CW_UP UP VSS 2f  ; 20 um of met2 to the pump's switch at 0.1 fF/um
CW_UPB UPB VSS 2f  ; 20 um of met2 to the pump's switch at 0.1 fF/um
*
* ---- D half: input FB, outputs DN DNB
* tap-load inverter (the size every tap consumer uses), then the clock driver
XMNTLI_D ckb_d FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTLI_D ckb_d FB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNCKD_D ck_d ckb_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCKD_D ck_d ckb_d VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* TSPC flip-flop, D tied high. x: master, high = armed; precharged while ck is low
* (EN high); cleared by rst only while its own ck is high and ndl is still high; held
* low by enb. y: slave (QB), falls on ck rising when x is high; set high by rstb,
* which also opens its pull-down stack (ck at the top of the stack).
XMP1_D n1_d enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2_D x_d ck_d n1_d VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_D x_d rst n3_d VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_D n3_d ck_d n5_d VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_D n5_d ndl VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN11_D x_d enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_D y_d x_d VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6_D y_d rstb VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMN7_D y_d ck_d n2_d VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN8_D n2_d rstb n4_d VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN9_D n4_d x_d VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* Q for the reset gate (a, then two inverters of reset-path delay to ad) and Q for the
* output pair (o)
XMNIA_D a_d y_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPIA_D a_d y_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNTD_D1 td_d1 a_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTD_D1 td_d1 a_d VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNTD_D2 ad_d td_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTD_D2 ad_d td_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNIO_D o_d y_d VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPIO_D o_d y_d VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* complementary pair: an inverter (b) against an always-on transmission gate (bp),
* then equal output inverters
XMNIB_D b_d o_d VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMPIB_D b_d o_d VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNTG_D bp_d VDD o_d VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPTG_D bp_d VSS o_d VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNIC_D DN b_d VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMPIC_D DN b_d VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNICB_D DNB bp_d VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMPICB_D DNB bp_d VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
CW_AD ad_d VSS 1f  ; 10 um of met1 to the reset gate at 0.1 fF/um
CW_DN DN VSS 2f  ; 20 um of met2 to the pump's switch at 0.1 fF/um
CW_DNB DNB VSS 2f  ; 20 um of met2 to the pump's switch at 0.1 fF/um
*
* ---- reset. rstb = NAND3(au, ad, ndl) falls when both flip-flops are set; ndl, the
* delayed NAND2(au, ad), ends the pulse, so rstb is a one-shot on the rising edge of UP AND
* DN; rst = NOT rstb. EN low (enb high) clears and holds both masters directly. The gates on
* au and ad are built as two stacks with the inputs in swapped order (equal loads).
XMNEN enb enbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPEN enb enbl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* ---- EN retimed on P0's rising edge (header: Enable). The enable flip-flop's clock: a
* minimum inverter on ck_u (eckb), then an inverter (eck, P0's phase). Its copy on ck_d (dckb,
* dck) keeps the two halves' clock nodes loaded alike.
XMNECK1 eckb ck_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPECK1 eckb ck_u VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNECK2 eck eckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPECK2 eck eckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNDCK1 dckb ck_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDCK1 dckb ck_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDCK2 dck dckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDCK2 dck dckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW_ECKB eckb VSS 0.5f  ; 5 um of met1 beside the clock driver at 0.1 fF/um
CW_DCKB dckb VSS 0.5f  ; 5 um, as eckb's
CW_ECK eck VSS 1f  ; 10 um of met1 to the enable flip-flop at 0.1 fF/um
CW_DCK dck VSS 1f  ; 10 um, as eck's (the copy's output ends there)
* TSPC flip-flop, D = EN, clocked by eck. ex: ~EN while eck is low; ey: precharged while eck
* is low, kept high at eck's rise when ex is low (EN was high); eqb falls at eck's rise when ey
* is high. EN low clears it at once: MPE5 pulls eqb high and MNE6 opens its pull-down stack.
XMPE1 ne1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE2 ex eck ne1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE1 ex EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE3 ey eck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE2 ey ex ne2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE3 ne2 eck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE4 eqb ey VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE5 eqb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE4 eqb eck ne3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE5 ne3 ey ne4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE6 ne4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* enr: the retimed enable (high from the first P0 rising edge after EN rises), into the blanking delay
XMNER enr eqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPER enr eqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW_ENR enr VSS 0.5f  ; 5 um of met1 to the blanking delay at 0.1 fF/um
* The blanking delay: long-channel inverters from enr to enbl, the EN inverter's input, so that
* enb falls a blanking time after P0's edge (header: Enable).
XMNBL1 bl1 enr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBL1 bl1 enr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBL2 enbl bl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBL2 enbl bl1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CW_BL enbl VSS 0.5f  ; 5 um of met1 to the EN inverter at 0.1 fF/um
* The copy of the enable flip-flop on dck, D tied high (the state of the real one while EN is
* high, so that its nodes stand still as the real one's do), output into a copy of the first
* blanking inverter's input: dck carries what eck carries.
XMPE1D ne1d VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE2D exd dck ne1d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE1D exd VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE3D eyd dck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE2D eyd exd ne2d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE3D ne2d dck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE4D eqbd eyd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE5D eqbd VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE4D eqbd dck ne3d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE5D ne3d eyd ne4d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE6D ne4d VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNERD enrd eqbd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPERD enrd eqbd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW_ENRD enrd VSS 0.5f  ; 5 um, as enr's
XMNBLD bld enrd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBLD bld enrd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CW_ENB enb VSS 2f  ; 20 um of met1 to both flip-flops at 0.1 fF/um
XMPR1 rstb ad_u VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 rstb ad_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR3 rstb ndl VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNR1 rstb ad_u s1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNR2 s1 ad_d s3 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNR3 rstb ad_d s2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNR4 s2 ad_u s3 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNR5 s3 ndl VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPN1 nd ad_u VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPN2 nd ad_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN1 nd ad_u s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 s4 ad_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN3 nd ad_d s5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN4 s5 ad_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTP1 tp1 nd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTP1 tp1 nd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNTP2 ndl tp1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPTP2 ndl tp1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
CW_NDL ndl VSS 2f  ; 20 um of met1 from the pulse delay to both flip-flops at 0.1 fF/um
CW_RSTB rstb VSS 2f  ; 20 um of met1 from the reset gate to both flip-flops at 0.1 fF/um
XMNRST rst rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPRST rst rstb VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
CW_RST rst VSS 2f  ; 20 um of met1 from the reset inverter to both flip-flops at 0.1 fF/um
.ends odtap_pfd
