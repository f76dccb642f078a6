* odtap_cp: mismatch-compensated charge pump with its fallback, trim and reset
*
* Function
*   Sources (UP) and sinks (DN) a current Icp into VCTRL, the loop capacitor node. With COMP = 1
*   a replica pump and an error amplifier force the sink current onto the source current at the
*   present VCTRL; with COMP = 0 the sink is a plain mirror (the fallback). TRIM2:0 scales Icp;
*   VRST pulls VCTRL to VDD (minimum line delay). UP raises VCTRL; raising VCTRL shortens the
*   line's delay.
*
* VCTRL window (a design constant that the line and pump benches use)
*   VCTRL_LO = 0.50 V, VCTRL_HI = 1.20 V: the range in which the pump holds its currents to its
*   reference. The reference follows the line (odtap_vcdl's IREF), so Icp itself varies over the
*   window by design (the source current about 4 to 91 uA at code 0 and 12 to 237 uA at code 7
*   over the window and the five corners: the model bench's pump tables at 9e86501, run folders
*   /work/runs/model2-C; about 9 to 170 uA at code 4 and three corners at 3320cfe, before the
*   line's floor current); what the pump holds is Icp / I_ref and the compensated match of the
*   sink to the source (pump bench figures iup_ref_dev_pct, idn_ref_dev_pct and
*   mismatch_comp_worst_pct, below).
*
* Topology
*   Reference: odtap_vcdl's IREF sinks I_ref from the PMOS diode MPB (10 units); I_ref follows
*   the line's bias current (a proportional share plus a steeper part above a knee; odtap_vcdl's
*   header), so the loop gain Icp |dD/dV| / C follows the line's gain over VCTRL, the bands and
*   the corners instead of falling where the line locks at a high current (a self-biased DLL:
*   Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased techniques",
*   JSSC 1996). Units: every PMOS source unit carries I_ref / 10 and shares IBCP's gate (or a
*   trim gate PBk); every NMOS sink unit shares NB (or a trim gate NBk).
*   Trim: 4 fixed units plus 1, 2 and 4 units switched by TRIM0, TRIM1, TRIM2 (binary, TRIM0 the
*   LSB): Icp = (4 + code) / 10 * I_ref. A unit that is trimmed off has its gate held at VDD
*   (PMOS) or VSS (NMOS) and its gate net cut from the bias by a transmission gate. The main pump
*   and the replica share the gate nets, so both follow the code.
*   Trim per band (the logic's register reset values, TRIM2:0; rtl/odtap_ctrl.sv's TRIM_RESET_B*):
*     band B1:B0   00   01   10   11
*     code          7    3    1    0
*   Since 9e86501 (band 10 from 2 to 1, with odtap_cloop 1.25 times larger): the line of e62d188
*   (its floor current and 1.2 times larger band capacitors, drawn at 65a83b4) raised the loop
*   gain at every band's lock points, and the table 7 3 2 0 with the 1.62 pF capacitor put
*   bandwidth_high over 5 MHz at tt, ff_cold and ff_hot (notes/loop-bandwidth-five-corners.md).
*   The model bench at 9e86501 (`signoff sim signoff/odtap.toml model --corner C --out
*   /work/runs/model2-C`; the blocks' schematics with the drawn line extracted, the model; each
*   band's b<b>_bw_min_mhz..b<b>_bw_max_mhz over the lock points from 150 to 200 MHz that the
*   loop holds, between LO's and HI's falling thresholds as the bench measures them, with the
*   count of held points of the 36 references in brackets):
*     band (code)  tt               ss_hot           ff_cold          ss_cold          ff_hot
*     00 (7)       1.84..3.03 (15)  1.55..3.11 (35)  - (0)            2.06..3.38 (36)  - (0)
*     01 (3)       2.19..3.97 (36)  2.50..2.92 (36)  1.77..3.46 (22)  2.53..3.13 (29)  3.83..4.46 (8)
*     10 (1)       2.54..3.71 (36)  1.90..2.44 (21)  2.02..3.91 (36)  2.44..2.57 (9)   2.87..4.76 (31)
*     11 (0)       2.85..3.13 (34)  1.77..1.84 (3)   2.38..4.32 (36)  - (0)            3.15..4.47 (36)
*     held window  0.5617..1.1212   0.5637..1.1253   0.5636..1.1246   0.5577..1.1148   0.5930..1.1833 V
*   bw_min_mhz..bw_max_mhz 1.84..3.97 / 1.55..3.11 / 1.77..4.32 / 2.06..3.38 / 2.87..4.76 MHz at
*   tt / ss_hot / ff_cold / ss_cold / ff_hot, inside the specification's 1.5 to 5 MHz; the least
*   margins are band 00 at ss_hot (at the top code) and band 10 at ff_hot.
*   Before e62d188 (the line with its resistor minimum current, odtap_cloop at 2 x 20 x 20 um,
*   1.62 pF; three corners), the tables were these. A first table, 7 3 1 0, came from the line
*   bench's bandwidth estimates on the drawn line's extracted netlist (`signoff run
*   signoff/vcdl.toml` at 2884a9d, the pump's nominal mirror). The model bench, with the pump
*   currents it measures (`signoff sim signoff/odtap.toml model --corner C` at 86ef5f8 with the
*   tree's changes, the table 7 3 1 0), gave these bandwidth ranges over every band's lock points
*   from 150 to 200 MHz:
*     band (code)   tt           ss_hot       ff_cold
*     00 (7)        1.28..3.06   1.29..2.57   1.49..1.77
*     01 (3)        2.27..3.57   1.49..2.39   1.06..3.56
*     10 (1)        2.33..3.14   1.21..1.79   2.23..3.57
*     11 (0)        1.97..2.76   -            2.38..3.93
*   Scaled to each code (g about in proportion to 4 + code), the codes whose ranges lie best
*   inside 1.5..5 MHz were 7, 5, 2, 0: band 00 already had the top code; band 01 at 5 spanned
*   1.36..4.59 (6 would pass 5 MHz at tt); band 10 at 2 spanned 1.45..4.28 (3 would reach 5.0 at
*   ff_cold). Band 01 then went back to 3: at code 5 it locked 200 MHz at tt at 4.7 MHz, where the
*   transistor loop settled about 25 % faster than the model and the agreement row failed (the
*   note "Model agreement: band 01 at tt with code 5"). The least bandwidths lay at the window's
*   bottom (bands 00 and 01) and, at ss_hot, near its top (bands 01 and 10); the window detector
*   keeps the loop's locks off both ends.
*   With the table 7 3 2 0, the loop capacitance measured over VCTRL and the lock points that the
*   loop held with the window detector (odtap_vwin: between LO's and HI's falling thresholds,
*   0.5615..1.1404 / 0.5636..1.1445 / 0.5635..1.1453 V as the model bench measured them then, HI
*   with about 10 mV of hysteresis), the CI run at 3391f5a (`signoff run signoff/odtap.toml`, the
*   model bench, b<b>_bw_min_mhz..b<b>_bw_max_mhz, MHz, with each band's count of held lock points
*   of the 36 references from 150 to 200 MHz; model, blocks from the schematics and the extracted
*   line):
*     band (code)   tt                ss_hot            ff_cold
*     00 (7)        1.87..2.99 (15)   1.53..2.52 (30)   - (0)
*     01 (3)        2.20..3.49 (36)   1.54..2.33 (32)   1.91..3.47 (23)
*     10 (2)        2.77..3.67 (36)   1.54..2.09 (13)   2.60..4.22 (36)
*     11 (0)        2.12..2.68 (30)   - (0)             2.32..3.82 (36)
*   (The window excluded 19 / 34 / 18 lock points at tt / ss_hot / ff_cold, 11 / 9 / 12 of them
*   inside the pump's own window. Before the window detector, the CI run at cedcbec gave over the
*   pump's window 0.50..1.20 V: 1.20..3.07, 2.27..3.61, 2.85..3.81, 1.88..2.78 at tt; 1.25..2.60,
*   1.42..2.40, 1.35..2.17, - at ss_hot; 1.37..1.64, 0.97..3.59, 2.68..4.38, 2.40..3.97 at ff_cold.)
*   Main pump, current steering: the source units (drain node MA) and the sink units (MB)
*   always conduct; a switch pair steers each current into VCTRL or into VDUM, a node that a
*   unity follower holds at VCTRL. Steering keeps the large unit devices conducting with their
*   drains near VCTRL, so they neither charge-share with VCTRL nor need recharging at each pulse
*   (source switching of these units would leave several fC on their source nodes). The switch
*   topologies compared are those of DLL-based Fractional-N Frequency Synthesizers, 5.5.2
*   (drain, gate and source switching), with the errors of 5.5.1.
*   Local switch drivers: UP, UPB, DN and DNB each drive one equal inverter, so the detector
*   sees four equal loads and gives UP and DN of equal width. The main PMOS switch MSUM takes
*   inverted UP, the dummy MSUD inverted UPB; the main NMOS switch MSDM takes DN through two
*   inverters, the dummy MSDD DNB through two.
*   Replica and error amplifier (COMP = 1): a copy of the main pump, its switches always on,
*   drives VREP. The error amplifier compares VREP with VCTRL and drives the sinks' common gate
*   NB (through the COMP transmission gate), so that the replica's sink current equals its
*   source current at VREP = VCTRL; the main sink shares NB, so the main DN current equals the
*   main UP current at the present VCTRL. This is the error-amplifier correction of
*   Configurable frequency synthesizer for large scale physics experiments, 3.4.2 (equation
*   3.26 gives the phase error that the mismatch causes, figures 3.16-3.18 the calibrated pump),
*   here acting continuously on an always-on replica rather than during the intervals in which
*   UP and DN have equal levels; compare the active pump of DLL-based Fractional-N Frequency
*   Synthesizers, 5.5.2 (figure 5.5.3).
*   The amplifier (a complementary-input OTA: an lvt PMOS pair with an NMOS mirror and an lvt
*   NMOS pair with a PMOS mirror, outputs joined at X, so it works from VCTRL_LO to VCTRL_HI)
*   and the replica's sink form a two-stage loop, compensated by the Miller capacitor XCC
*   (cap_mim_m3_1) from X to VREP with the nulling resistor XRZ (res_high_po_0p35) in series.
*   VDUM follower: the same complementary OTA, with longer devices and 40 uA per half, as a unity
*   follower of VCTRL; XCD (cap_mim_m3_1) on VDUM.
*   Fallback (COMP = 0): NB is taken through a transmission gate from the NMOS diode MFN (4
*   units) that a 4-unit copy of IBCP's PMOS feeds; X is cut from NB. The replica and the
*   amplifier are parked, since with no loop around them they would integrate their own
*   mismatch (notes/loop-fallback-slow-settling.md: VREP ran to 1.65 V, X to the rail, and the
*   loop's phase error drifted and left lock): the replica's two switches (MRSU, MRSD) open on
*   COMP; the amplifier's tail gates are cut from IBAMP and NBA by transmission gates and held
*   at VDD and VSS; its mirror gates EPD and END are held at VSS and VDD, so neither output
*   device conducts; VREP is held at VDUM (the follower's copy of VCTRL) and X at NF, both
*   through transmission gates. So the compensation capacitor XCC keeps the charge it has in
*   the compensated mode (VCTRL - NB across it, within the mismatch's few mV), and a change of
*   COMP either way starts the other mode from its own operating point: no node has to slew.
*   With the tails off, the input pairs' common sources ECP and ECN float; X (= NF) lies above
*   ECN and the pairs' gates (VCTRL and VREP = VDUM) lie above ECP less a threshold, so neither
*   pair has a DC path into X: what they carry is the discharge of ECP's and ECN's own
*   capacitance, which decays (NF rose 0.17 mV from 0.2 to 1.0 us after COMP fell, about 0.15 %
*   of the sink current, in a scratch deck of the pump alone at tt, code 3, with VCTRL held at
*   0.815 V and both switches off; not run longer). The VDUM follower keeps running in both
*   modes (the main pump's steering needs it). In the compensated mode every added device is off or a closed gate switch with
*   no DC current: the operating point is the same (the same scratch deck: every node within
*   0.1 mV and the current into VCTRL within 0.1 nA after 1 us at COMP = 1).
*   Reset: VRST high turns on MRST, a PMOS from VDD to VCTRL.
*
* Pins
*   VDD    inout  supply
*   VSS    inout  ground
*   UP     in     high: source Icp into VCTRL
*   UPB    in     complement of UP
*   DN     in     high: sink Icp from VCTRL
*   DNB    in     complement of DN
*   COMP   in     1: compensated (replica and amplifier set NB); 0: fallback mirror
*   TRIM0  in     trim code bit 0 (LSB); Icp = (4 + code) / 10 * I_ref
*   TRIM1  in     trim code bit 1
*   TRIM2  in     trim code bit 2 (MSB); the code per band is in the table above
*   VRST   in     1: pull VCTRL up to VDD
*   IBCP   in     pump reference: odtap_vcdl's IREF sinks I_ref (about 11 to 214 uA over the
*                 window and three corners in the pump bench at 3320cfe, before the line's
*                 floor current) from this diode-connected PMOS
*   IBAMP  in     amplifier reference: odtap_bias sinks 10 uA from this diode-connected PMOS
*   VCTRL  inout  pump output: the loop capacitor and the line's control input
*   All controls are full-swing CMOS levels.
*
* Sizes and why
*   PMOS source unit pfet_01v8_lvt w=8 l=4 (I_ref / 10: about 1 to 21 uA over the window and
*     three corners at 3320cfe): lvt keeps IBCP's level high enough for odtap_vcdl's sinks; w/l = 2 for a low
*     saturation voltage at VCTRL_HI with VDD = 1.71 V (at the top of the window the largest
*     currents leave it short of saturation: Icp / I_ref falls by 8 % at code 4 and 12 % at code 7
*     from 0.5 to 1.2 V at tt, 17 % and 23 % at ss_hot at 3320cfe, which the compensation
*     follows); the
*     area (32 um2) sets the match between the main pump and the replica, which the
*     compensation cannot correct (4x the area of a w=4 l=2 unit took the spread of the
*     compensated mismatch from 3.3% to 1.6% sigma in a 12-sample scratch run). MPB is 10 units:
*     with the 4 fixed units Icp = 0.4 I_ref at code 0 and 1.1 I_ref at code 7, which with
*     odtap_vcdl's share of the line current sets the loop gain.
*   NMOS sink unit nfet_01v8 w=4 l=4 (I_ref / 10; at the low currents of VCTRL_LO NB stays low,
*     which keeps the amplifier's PMOS half saturated there); the area (16 um2) for the
*     main-replica match as above; the gate area (22 units on NB at code 7) is the load the
*     compensation drives.
*   Switches pfet_01v8_lvt w=8 l=0.35 (l at the device's least) and nfet_01v8_lvt w=2 l=0.15:
*     low thresholds so they conduct across the window. The steering nodes MA and MB sit at the
*     output they are steered to plus the switch's drop, so a difference between the main and
*     the dummy branch's levels is recharged from VCTRL at every edge (about 53 fF effective,
*     2.6 ps per mV at 20.5 uA in the scratch decks of notes/cp-mismatch-steering-charge.md).
*     At w=4 the PMOS switch ran in triode with a 0.12 V drop at VCTRL_LOCK (Vsg 0.83 V, |Vth|
*     0.50 V, tt), and its threshold mismatch (10.9 / sqrt(w l): 9.2 mV at w=4) moved that drop
*     between the main and the dummy switch by a few mV: 3.6 ps sigma of the pump's 6.3 in those
*     decks. w=8 halves the drop and cuts its spread to about a third; w=12 gained little more
*     (5.34 against 5.53 ps sigma with the earlier follower) and added to MA's capacitance and
*     the drivers' load. The NMOS switch drops 17 mV and hardly counts. The wider PMOS switch
*     also leaves the source units more headroom at the top of the window (iup_ref_dev_pct 9.4
*     -> 4.4 % at tt, below). The switch widths before (4 and 2) came from a scratch sweep of the
*     switching error without mismatch (notes/cp-switch-timing.md). The replica's always-on
*     switches are the same devices, so its units see the main pump's drain voltages.
*   Drivers: nfet w=0.84, pfet w=1.68, l=0.15, each the only load of its input.
*   Error amplifier: 5 uA per half (IBAMP mirrored in 2.5 uA units: MPA 4 units, each tail 2);
*     pairs lvt w=4 l=0.5, the PMOS pair's body on its common source (no body effect, for the
*     top of the window); mirrors l=1.
*   Compensation: XCC 30 x 30 um (about 1.8 pF); XRZ 0p35 x 8 um (about 8 kOhm, a little above
*     1/gm of the replica's sink: it moves the right-half-plane zero into the left half).
*   COMP gate between X and NB: nfet and pfet w=16. It sits inside the Miller stage (X drives
*     NB's gate load through it), so its resistance puts a pole in the compensation loop. At w=4
*     it was about 30 kOhm at NB near 0.88 V at ss_cold (2.5 kOhm at tt), and the loop had a
*     phase margin of -44 degrees and a gain margin of -2.4 dB at code 0, VCTRL_HI, ss_cold (make
*     pump-ac at 86ff247, docs/pump_ac.md; a kicked transient oscillated at 48.5 MHz; a scratch
*     sweep found the loop unstable from 1.15 V there, with 1.0 dB of gain margin at 1.10 V, and
*     every start from VRST passes that range with COMP = 1;
*     notes/cp-compensation-comp-gate-pole.md). w=16 gave 12.1 / 9.5 dB of gain margin at 1.10 /
*     1.20 V in a scratch copy; the margins of the present netlist are below (Compensation loop
*     and VDUM follower loop).
*   VDUM follower: its offset (VDUM - VCTRL) times the steering nodes' capacitance is a charge
*     each edge (above), so it is sized for matching and a low output resistance: tails 40 uA per
*     half (MBPT and MBNT 16 units of IBAMP's 2.5 uA), which doubles the pairs' transconductance
*     (they run near weak inversion), halves the output resistance against the main pump's own
*     Iup - Idn (which flows into VDUM while both switches are off) and lowers the loads' share
*     of the offset; loads l=4 (nfet w=2 m=4, pfet_01v8_lvt w=4 m=4: twice the area of l=2 and a
*     higher overdrive). The pairs stay lvt w=8 l=2 m=4: their gates load VCTRL, and
*     bandwidth_low leaves no room for more capacitance there; a regular-threshold NMOS pair
*     gives way to the PMOS half at the lock points and raised the offset (scratch, 20 seeds:
*     1.42 against 1.26 mV sigma). Offset over mismatch (DC, both switches off, tt, 0.71 V,
*     every device's mismatch, 20 seeds of the scratch decks): 1.53 mV sigma with 20 uA tails
*     and l=2 loads, 1.05 mV now. XCD 16 x 16 um (about 0.5 pF).
*   Trim and COMP gates, pull-ups and pull-downs: minimum size (no DC current).
*   Parking switches (MGEP*, MGEN*, MPKE, MPKF, MPKR*): minimum size (static holds, no DC
*     current); MPKX* (X to NF) w = 1, as the NF to NB gate MCF*, since it sets X's level against
*     the compensation capacitor's charge when COMP falls.
*   VRST switch: pfet_01v8 w=1 l=0.15.
*
* Input capacitance (charge drawn over a 0 -> VDD step, tt, VCTRL = 0.85 V; a scratch deck):
*   UP, UPB, DN and DNB 3.2 fF each.
*
* Loads assumed: VCTRL is held by a source with odtap_cloop on it in the benches (the loop
*   capacitor plus the line's gates, pure capacitance); UP/UPB/DN/DNB from odtap_pfd.
*   The pump itself adds about 0.10 pF to VCTRL at 1 MHz and 0.07 pF at 10 MHz (the inputs of
*   the follower and the amplifier; scratch AC run at tt, code 4, both switches off; before
*   12d74d7, not re-run: the main PMOS switch's drain on VCTRL grew from w=4 to w=8, about 1 fF
*   more, and the follower's input pairs are unchanged, at twice their current).
*
* Figures simulated
*   Runs on the present netlist (12d74d7; the text of this header changed after it, the netlist
*   did not), against the same runs on the netlist before it (a91f488). Both pump bench runs had
*   a local change to the bench (not kept) that runs a mismatch sample's PFD-driven deck for the
*   whole 20 cycles and prints its q0 and spe_*_dyn figures; the nominal run is the bench's own.
*   `MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml pump --corner tt --samples 10 -j 1`, run
*   folders /work/runs/cpmatch/before_tt (a91f488; stopped after sample 10 of 20) and
*   /work/runs/cpmatch/after_tt (12d74d7). Nominal, tt:
*                                     a91f488   12d74d7
*     iup_ua                             24.82     24.85
*     idn_ua                             24.83     24.86
*     t_rst_ps                           213.8     213.7
*     spe_comp_ps                      0.06662   0.06912
*     spe_fallback_ps                   0.6978     0.395
*     mismatch_comp_worst_pct          0.06078   0.06051
*     mismatch_comp_worst_code0_pct    0.05989   0.05994
*     mismatch_comp_worst_code7_pct    0.06098   0.06062
*     mismatch_fallback_worst_pct         9.03     3.235
*     iup_ref_dev_pct                    9.398     4.447
*     idn_ref_dev_pct                    9.417     4.482
*     icp_per_ref_code4                 0.8048    0.8059
*     icp_per_ref_code7_dev_pct          13.89     5.134
*     icp_per_line_hi                    0.371    0.3918
*     q0_comp_fc                      -0.07274   -0.1607
*     spe_comp_dyn_ps                    2.931     6.465
*     q0_fallback_fc                  -0.06174   -0.1355
*     spe_fallback_dyn_ps                2.488     5.452
*   The wider PMOS switch leaves the source units more headroom at the top of the window
*   (iup_ref_dev_pct, the code 7 droop, the fallback's worst mismatch, icp_per_line_hi); the
*   follower's smaller systematic offset no longer cancels part of the steering's own systematic
*   error, so the nominal spe_comp_dyn_ps rose by 3.5 ps (notes/cp-mismatch-steering-charge.md).
*   Mismatch samples, tt, seeds 1-10 (the same seeds in both runs), mean +- sigma (mean - 3 sigma
*   .. mean + 3 sigma):
*     spe_comp_dyn_ps      a91f488 +1.57 +- 7.25 (-20.2 .. +23.3)   12d74d7 +5.31 +- 7.29 (-16.6 .. +27.2)
*     spe_fallback_dyn_ps  a91f488 -0.44 +- 8.32 (-25.4 .. +24.5)   12d74d7 +2.97 +- 8.20 (-21.6 .. +27.6)
*     spe_comp_ps          a91f488 -0.40 +- 1.52                    12d74d7 -0.40 +- 1.51
*     tdn_ps - tup_ps      -2.2 +- 8.4 and -2.1 +- 8.4 (the detector's own)
*   Sample by sample, spe_comp_dyn_ps moved by +3.74 +- 2.61 ps: at the bench the pump's smaller
*   random share is lost in the detector's width spread, and the systematic shift remains.
*   Pump bench, nominal, ss_hot (`MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml pump --corner
*   ss_hot --samples 0`; /work/runs/cpmatch/before_ss_hot with a91f488's odtap_cp,
*   /work/runs/cpmatch/after_ss_hot at 12d74d7); mismatch samples at ss_hot not run:
*                                     a91f488   12d74d7
*     iup_ua                             22.77      22.8
*     t_rst_ps                           284.6     284.5
*     spe_comp_ps                      0.03047   0.03366
*     mismatch_comp_worst_pct          0.09654   0.02613
*     mismatch_comp_worst_code7_pct     0.1731   0.04254
*     mismatch_fallback_worst_pct        21.33     9.263
*     iup_ref_dev_pct                    18.85        10
*     icp_per_ref_code7_dev_pct          24.76      12.2
*     icp_per_line_hi                   0.3221    0.3577
*     spe_comp_dyn_ps                    4.961      7.01
*     spe_fallback_dyn_ps                -2.85    -1.823
*   At the top of the window Icp / I_line rises 11 % at ss_hot and 6 % at tt (icp_per_line_hi):
*   the loop's bandwidth there rises with it (bandwidth_high's largest, band 10 at ff_hot, is
*   the row to re-run with the model bench).
*   Loop bench (`signoff sim signoff/odtap.toml loop --corner tt`, /work/runs/cpmatch/loop_tt,
*   12d74d7): locked 1, spe_ps 0.166 (2.281 in the CI run at 851ef11), duty_pct 50.047 (50.03),
*   power_mw 4.3429 (4.277), ref_spur_dbc -51.59 (-47.32), vctrl_lock_v 0.9765. Not re-run at
*   the other corners; the model bench (bandwidth_low, bandwidth_high, model_agreement) was not
*   re-run on this netlist.
*   Scratch decks (kept outside the project; odtap_cp alone, ideal 25.48 uA into IBCP and 10 uA
*   into IBAMP, VCTRL held at 0.71 V, code 4, ideal equal UP and DN pulses, so the detector's
*   share is absent; -Q0 / 20.5 uA over cycles 2-4; ten seeds): the pump's own share at tt
*   6.30 -> 4.47 ps sigma (COMP = 1), 7.99 -> 6.22 (COMP = 0); at ss_hot (the same VCTRL and
*   reference) 6.69 -> 5.59 and 7.96 -> 6.85; its mean at tt -2.2 -> +4.0 ps, at ss_hot +3.3 ->
*   +8.8 ps. By group at 12d74d7, COMP = 1 (the others' mismatch scaled to nothing): follower
*   3.03 ps (3.53 before), steering switches 1.76 (3.60), main units 2.12 (2.41), replica 1.51
*   (1.61). Nominal (no mismatch), COMP = 1: +0.7 -> +6.3 ps at tt (0.71 V), +4.6 -> +1.9 at
*   ss_hot (0.91 V, 45 uA), -9.8 -> -2.8 at ff_cold (0.59 V, 20 uA). UP alone and DN alone at
*   tt, nominal: effective widths (charge / DC current) 210.35 and 210.93 ps before, 207.81 and
*   215.00 ps now, for 214 ps pulses: VDUM - VCTRL moves charge on MA and MB in opposite senses
*   for the two sides, and the follower's systematic +2.86 mV had balanced them.
*   VDUM follower loop gain (broken at the feedback gates, both switches off; 0.50 / 0.71 /
*   0.91 / 1.20 V, five corners): unity gain 38-89 MHz (28-72 before), phase at unity gain -85 to
*   -120 degrees (-71 to -121 before), DC loop gain 35-39 dB inside 0.50..0.91 V and 10-32 dB at
*   1.20 V (5-25 before). XRZ is unchanged: the sink units and NB's load are unchanged, and the
*   replica's PMOS switch (always on) only lowers its drop; the compensation loop's AC was not
*   re-run.
*   The figures below are older: they come before 12d74d7 and the pump bench's tables there were
*   not rerun for this header except as above.
*   The pump's netlist of those runs is that of 64fdc0a (the fallback's parking, which leaves COMP = 1's
*   operating point as it was). The runs below all come before 64fdc0a, so their COMP = 0
*   figures are of the unparked fallback, and their I_ref came from the line before its floor
*   current and larger band capacitors (e62d188, drawn at 65a83b4), with odtap_cloop at
*   2 x 20 x 20 um and a trim table before 7 3 1 0 (9e86501 changed both); the pump bench was
*   not rerun for this header.
*   Pump bench (`signoff sim signoff/odtap.toml pump --corner C --samples 0` at 3320cfe; the
*   reference from odtap_vcdl on the same VCTRL; code 4 unless named; VCTRL_LOCK = 0.71 V, band
*   01's lock point at tt; worst figures over VCTRL_LO..VCTRL_HI):
*                                   tt        ss_hot    ff_cold
*     iup_ua (COMP = 1)             20.54     20.46     23.95
*     idn_ua (COMP = 1)             20.54     20.46     23.96
*     idn_fallback_ua               20.62     20.55     24.02
*     iref_lock_ua (I_ref)          25.48     25.40     29.67
*     icp_per_ref_code4             0.8060    0.8054    0.8073
*     iline_lock_ua                 115.2     102.5     135.7
*     iref_lo_ua                    12.28     10.99     15.41
*     iref_hi_ua                    166.1     133.9     214.4
*     icp_per_line_lo               0.154     0.153     0.161
*     icp_per_line_lock             0.178     0.199     0.176
*     icp_per_line_hi               0.402     0.351     0.444
*     t_rst_ps (odtap_pfd)          213.8     284.6     165.2
*     mismatch_comp_pct             +0.036    +0.011    +0.041
*     mismatch_fallback_pct         +0.43     +0.46     +0.27
*     spe_comp_ps                   +0.08     +0.03     +0.07
*     spe_fallback_ps               +0.91     +1.31     +0.44
*     mismatch_comp_worst_pct       +0.067    +0.118    +0.061
*     mismatch_comp_worst_code0_pct +0.066    -0.044    +0.061
*     mismatch_comp_worst_code7_pct +0.067    +0.193    +0.061
*     spe_comp_worst_ps             +0.14     +0.34     +0.10
*     mismatch_fallback_worst_pct   +7.2      +18.7     +3.2
*     mismatch_fallback_worst_code7 +12.5     +28.1     +5.7
*     spe_fallback_worst_ps         +15.5     +53.2     +5.4
*     iup_ref_dev_pct               7.9       17.0      4.2
*     idn_ref_dev_pct               7.9       16.9      4.3
*     idn_fallback_ref_dev_pct      1.6       1.9       1.4
*     icp_per_ref_code0             0.4005    0.4004    0.4010
*     icp_per_ref_code0_dev_pct     3.4       8.6       1.9
*     icp_per_ref_code7             1.0987    1.0972    1.1001
*     icp_per_ref_code7_dev_pct     11.5      22.5      5.8
*     icp_code0_ua                  22.12     20.21     27.11
*     icp_code7_ua                  60.69     55.39     74.40
*     q0_comp_fc                    -0.052    -0.095    +0.007
*     spe_comp_dyn_ps               +2.51     +4.66     -0.31
*     q0_fallback_fc                -0.127    -0.073    -0.092
*     spe_fallback_dyn_ps           +6.18     +3.56     +3.84
*   The compensated pump holds its sink to its source within 0.2 % over the window, the codes and
*   the corners. At the top of the window the largest currents leave the source units short of
*   saturation, so Icp / I_ref falls (iup_ref_dev_pct, 17 % at ss_hot for code 4 at 1.2 V; 9 %
*   at 1.13 V, band 10's 175 MHz lock there); the replica follows, the fallback's plain
*   mirror does not (mismatch_fallback_worst, notes/cp-fallback-high-current.md).
*   Loop bandwidth with this reference, at 3320cfe (the schematic line before its drawing, and
*   the codes that odtap_vcdl's table of that run names): the line bench's estimate at every band's lock points gave 1.70 to 4.05 MHz with
*   the pump's nominal mirror; with the pump bench's measured code 4 currents scaled to each
*   band's code in place of the nominal mirror (a scratch combination of the two benches' tables
*   at 3320cfe), 1.55 MHz (band 10, ss_hot, 175 MHz: the droop above) to 4.09 MHz (band 10,
*   ff_cold, 200 MHz). On the present design the model bench's figures are in the trim table's
*   text above (1.55 to 4.76 MHz over the five corners at 9e86501).
*   Pump bench, tt, mismatch samples (`signoff sim signoff/odtap.toml pump --corner tt --samples
*   20 -j 2` at c006673; 19 of the 20 samples had finished when the figures were taken), mean and
*   sigma: mismatch_comp_pct +0.38 +- 1.73; spe_comp_ps +0.8 +- 3.7 (mean +- 3 sigma -10.2 ..
*   +11.9); spe_fallback_ps +1.9 +- 3.8; spe_comp_dyn_ps +4.0 +- 13.4; t_rst_ps 214.6 +- 3.1;
*   iup_ua 20.3 +- 1.41 (7.0 %), of which I_ref 25.3 uA +- 7.2 % and Icp / I_ref 0.803 +- 1.5 %:
*   the reference's small mirror devices in odtap_vcdl set the spread of the loop bandwidth
*   (notes/vcdl-reference-mismatch.md).
*   The figures below are of the earlier design, whose reference was odtap_bias's fixed 10 uA
*   (not re-run with the line's reference):
*   Pump bench, tt, 20 mismatch samples (`--samples 20`), mean and sigma:
*     mismatch_comp_pct -0.55 +- 1.79; mismatch_fallback_pct +1.36 +- 1.83;
*     spe_comp_ps -1.2 +- 3.8 (mean +- 3 sigma: -12.7 .. +10.4); spe_fallback_ps +2.9 +- 3.9;
*     spe_comp_dyn_ps -2.4 +- 12.2 (the detector's own UP - DN width spread, 10.4 ps sigma,
*     is in it); t_rst_ps 214.4 +- 3.1. The compensation removes the systematic mismatch, not
*     the random mismatch between the main pump's and the replica's units
*     (notes/cp-replica-matching.md).
*   Compensation loop and VDUM follower loop, each broken at one node (make pump-ac: `signoff sim
*   scripts/pump_ac.toml pump_ac --corner C --out /work/runs/s32/pumpac2/C` at 978f052;
*   benches/pump_ac.sp, double injection at the amplifier's VREP gates and at the follower's VDUM
*   gates; schematic, the pump's reference from its own line's bias chain, the amplifier's from
*   odtap_bias; COMP = 1, UP and DN off). Phase margin (degrees) / gain margin (dB) / unity gain
*   (MHz) at trim code k and VCTRL:
*     code, VCTRL   tt             ss_hot         ff_cold        ss_cold        ff_hot
*     compensation loop:
*     0, 0.50 V     70/14.8/4.15   62/10.7/3.37   76/19.0/5.1    76/18.2/2.43   73/16.6/4.12
*     0, 0.71 V     83/16.8/6.96   81/16.4/5.31   86/16.9/9.38   79/16.9/4.91   85/15.9/9.47
*     0, 1.20 V     107/14.9/7.41  102/16.5/4.82  112/15.0/10.9  103/8.8/3.8    102/16.2/10.1
*     7, 0.50 V     89/18.0/4.3    86/15.9/3.46   91/19.9/5.3    90/19.1/2.52   88/19.5/4.42
*     7, 0.71 V     102/13.9/8.13  101/13.3/6.34  103/14.5/10.9  95/15.0/5.83   103/13.2/11.6
*     7, 1.20 V     108/18.9/7.05  101/22.1/4.17  116/16.8/11.5  101/12.2/3.46  104/20.1/8.71
*     VDUM follower loop:
*     0, 0.50 V     71/20.3/40.4   72/20.8/34.7   70/19.6/46.1   73/21.6/29.2   75/19.0/51.4
*     0, 0.71 V     65/20.4/49.8   66/21.0/40.9   64/19.6/61.6   66/21.6/43     65/19.3/58.4
*     0, 1.20 V     68/21.5/42.7   74/22.0/33.4   66/20.5/56.5   66/24.7/31.1   69/19.6/57.6
*     7, 0.50 V     71/20.3/40.3   72/20.8/34.7   70/19.6/45.9   73/21.6/29.1   75/19.0/51.5
*     7, 0.71 V     65/20.3/50     66/21.0/41.1   64/19.6/61.7   67/21.6/43     66/19.3/58.4
*     7, 1.20 V     80/21.5/40.9   97/22.0/29.1   71/20.5/55.9   73/24.7/30.7   87/19.6/52.5
*   Compensation loop: DC gain 44.7 to 78.7 dB; least phase margin 61.8 degrees (ss_hot, code 0,
*   0.50 V), least gain margin 8.8 dB (ss_cold, code 0, 1.20 V).
*   The replica sink's gm2 times XRZ: least 0.64 (ss_hot, code 0, 0.50 V); under 1 (the zero in the
*   right half-plane) at 4 points: tt code 0 0.50 V (0.81), ss_hot code 0 0.50 V (0.64), ss_cold
*   code 0 0.50 V (0.83), ff_hot code 0 0.50 V (0.81).
*   VDUM follower: DC gain 8.7 to 39.2 dB; least phase margin 63.9 degrees (ff_cold, code 0, 0.71
*   V); least gain margin 19.0 dB (ff_hot, code 7, 0.50 V), read where its phase reaches -180
*   degrees, at 13.4 to 45.4 GHz: above 10 GHz everywhere, past the range in which the kit's
*   quasi-static models hold, so a formal figure.
*   Scratch runs (hand decks kept outside the project; ideal 10 uA references in place of
*   odtap_bias; of an earlier netlist, before the COMP gate's w=16; the
*   committed bench above supersedes their loop figures):
*     static sweeps 0.40..1.30 V (st1.py), worst |Idn - Iup| / Iup over the window, COMP = 1,
*       codes 0/4/7: tt 0.040/0.041/0.041%, ss_hot 0.086/0.109/0.123%, ff_cold 0.054/0.051/0.050%;
*     compensation loop gain (ac1.py, loop broken at the amplifier's VREP inputs), codes 0/4/7,
*       VCTRL 0.50/0.85/1.20 V, three corners: DC gain 54-76 dB, unity gain 3.4-10.7 MHz,
*       phase margin 77 degrees or more, gain margin 11.2 dB or more;
*     VDUM follower loop gain (ac3.py), VCTRL 0.50/0.85/1.20 V, three corners: phase margin
*       88 degrees or more, unity gain 36-64 MHz;
*     PFD-driven charge per cycle (dyn1.py) at tt: spe_comp_dyn +0.7 / +1.1 / +4.2 ps at
*       VCTRL = 0.50 / 0.85 / 1.20 V.
*   Not simulated: VRST's pull-up time and its leakage at ss_hot; noise; TRIM changes during
*   lock. COMP changes during lock: the loop with COMP switched from 1 to 0 and back at tt
*   (make loop-comp-switch, docs/comp_switch.md).
.subckt odtap_cp VDD VSS UP UPB DN DNB COMP TRIM0 TRIM1 TRIM2 VRST IBCP IBAMP VCTRL
* ---- control inverters
XMITRIM0P TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIM0N TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIM1P TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIM1N TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIM2P TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIM2N TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICOMPP COMPB COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICOMPN COMPB COMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVRSTP VRSTB VRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIVRSTN VRSTB VRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- pump reference: IBCP (odtap_vcdl's IREF) pulls I_ref from the diode MPB (10 units)
XMPB IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- trim gate nets: PBk = IBCP's level or VDD, NBk = NB or VSS
XMTP0N IBCP TRIM0 PB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP0P IBCP TRIM0B PB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP0U PB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0N NB TRIM0 NB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0P NB TRIM0B NB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0D NB0 TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1N IBCP TRIM1 PB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1P IBCP TRIM1B PB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1U PB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1N NB TRIM1 NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1P NB TRIM1B NB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1D NB1 TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2N IBCP TRIM2 PB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2P IBCP TRIM2B PB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2U PB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2N NB TRIM2 NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2P NB TRIM2B NB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2D NB2 TRIM2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- main pump: current sources steered to VCTRL or to VDUM
XMMUF MA IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMU0 MA PB0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMU1 MA PB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMU2 MA PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMDF MB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMD0 MB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMD1 MB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMD2 MB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local switch drivers: every input sees one equal inverter
XMDUP GUM UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDUN GUM UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDUBP GUD UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDUBN GUD UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDD1P DNI DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDD1N DNI DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDD2P GDM DNI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDD2N GDM DNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDDB1P DNBI DNB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDDB1N DNBI DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDDB2P GDD DNBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDDB2N GDD DNBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSUM VCTRL GUM MA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSUD VDUM GUD MA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSDM VCTRL GDM MB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSDD VDUM GDD MB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- replica pump: always on, output VREP
XMRUF RA IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRU0 RA PB0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRU1 RA PB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRU2 RA PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRDF RB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD0 RB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD1 RB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD2 RB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSU VREP COMPB RA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRSD VREP COMP RB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- fallback NMOS diode (COMP = 0): 4 units fed by a 4-unit copy of the IBCP diode
XMFP NF IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- NB selection: amplifier output X (COMP = 1) or fallback diode NF (COMP = 0)
XMCXN X COMP NB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCXP X COMPB NB VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCFN NF COMPB NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCFP NF COMP NB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- amplifier bias from IBAMP
XMPA IBAMP IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAN NBA IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA NBA NBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- error amplifier: complementary inputs, G1 = VREP (non-inverting), G2 = VCTRL
XMEPT ECP GEP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP1 EPD VREP ECP ECP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEP2 X VCTRL ECP ECP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEPL1 EPD EPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPL2 X EPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENT ECN GEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN1 END VREP ECN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN2 X VCTRL ECN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENL1 END END VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENL2 X END VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- parking at COMP = 0: the amplifier's tails off (their gates cut from IBAMP and NBA and held
*      at VDD and VSS), the replica's switches off (above), VREP held at VDUM (the follower's copy
*      of VCTRL), the amplifier's mirror gates EPD at VSS and END at VDD, and X held at the
*      fallback diode's level NF
XMGEPN IBAMP COMP GEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGEPP IBAMP COMPB GEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGEPU GEP COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGENN NBA COMP GEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGENP NBA COMPB GEN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGEND GEN COMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKRN VREP COMPB VDUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKRP VREP COMP VDUM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKE EPD COMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKF END COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKXN X COMPB NF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKXP X COMP NF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation X -> VREP through the nulling resistor
XRZ X RZC VSS sky130_fd_pr__res_high_po_0p35 l=8
XCC VREP RZC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---- VDUM buffer: complementary-input unity follower, G1 = VCTRL, G2 = VDUM
XMBPT BCP IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 BPD VCTRL BCP BCP sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBP2 VDUM VDUM BCP BCP sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBPL1 BPD BPD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPL2 VDUM BPD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNT BCN NBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 BND VCTRL BCN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN2 VDUM VDUM BCN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBNL1 BND BND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNL2 VDUM BND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD VDUM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- VRST: pull VCTRL to VDD
XMRST VCTRL VRSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads
CW_VCTRL VCTRL VSS 5f  ; 50 um of met2 from the steering switches to the pump's edge at 0.1 fF/um
CW_VDUM VDUM VSS 2f  ; 20 um of met1 from the buffer to the dummy switches at 0.1 fF/um
CW_VREP VREP VSS 3f  ; 30 um of met1 from the replica to the amplifier and C_C at 0.1 fF/um
CW_IBCP IBCP VSS 4f  ; 40 um of met1 along the PMOS unit rows at 0.1 fF/um
CW_NB NB VSS 4f  ; 40 um of met1 along the NMOS unit rows at 0.1 fF/um
CW_MA MA VSS 2f  ; 20 um of met1 joining the PMOS unit drains at 0.1 fF/um
CW_MB MB VSS 2f  ; 20 um of met1 joining the NMOS unit drains at 0.1 fF/um
CW_X X VSS 1f  ; 10 um of met1 from the amplifier to the COMP gate at 0.1 fF/um
.ends odtap_cp
