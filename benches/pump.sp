odtap pump bench: odtap_cp with odtap_bias into odtap_cloop, compensated against fallback
* ------------------------------------------------------------------------------------------
* What it does
*   Static part: one odtap_cp (instance XS), its amplifier reference from its own odtap_bias and
*   its pump reference (IBCP) from its own odtap_vcdl (XLS, REF held low, band 00) whose VCTRL is
*   the pump's, as in odtap_core, through the meter VIRS (bench only); VCTRL is held by the
*   source VCS (bench only) in parallel with odtap_cloop. UP, UPB, DN and DNB come from four
*   sky130_fd_sc_hd__inv_1 driven by DC levels; COMP and TRIM2:0 are DC levels. For each
*   setting VCTRL is swept over the window VCTRL_LO = 0.50 V .. VCTRL_HI = 1.20 V twice: with
*   UP on and DN off (the source current, Iup = i(VCS)) and with DN on and UP off (the sink
*   current, Idn = -i(VCS)). Trim code 4 is swept in 70 mV steps (11 points, VCTRL_LOCK =
*   0.71 V among them) with COMP = 1 and COMP = 0; codes 0 and 7 at VCTRL_LO, VCTRL_MID = 0.85 V
*   and VCTRL_HI only. VCTRL_LOCK is the locked VCTRL: band 01's 200 MHz lock point at tt in the
*   loop bench (0.708 V; the line bench gives 0.694 V); the loop locks at 0.91 V at ss_hot and
*   0.59 V at ff_cold, which the worst-over-the-window figures cover. The twelve sweeps run in one
*   control-language loop; each is written to st_c<COMP>_k<code>_<up|dn>.txt (ip, ibias, iref).
*   Dynamic part: one odtap_pfd (XPFD1) with REF and FB from their own sky130_fd_sc_hd__buf_2,
*   both buffers driven by one 200 MHz pulse with 100 ps edges (coincident REF and FB edges).
*   It drives a second odtap_cp (XD1, code 4, its own odtap_bias and odtap_vcdl) whose VCTRL is held at
*   VCTRL_LOCK by the source VCD1 in parallel with odtap_cloop. The copy runs twice, each run
*   from its own mode's operating point: COMP = 1 from t = 0 for NCYC1 = 5 cycles (i(VCD1), UP,
*   DN, the four switches' gates XD1.GUM, GUD, GDM, GDD and XD1.VDUM to dyn1.txt), then COMP = 0
*   from t = 0 for NCYC0 = 5 cycles (i(VCD1), UP, DN, VDUM to dyn0.txt); the kit's
*   MC_MM_SWITCH goes to dyn_mode.txt. COMP is a DC level: VCOMPD's PWL (a switch at TSW, kept
*   for the model bench's decks, which replace that line) is altered to a constant before each
*   run. The PFD-driven copy runs from its own supply VSUPD, held at 0 V during the static
*   sweeps; the static instance is present and idle during the transients.
* Steady cycles: each run's Q0 and figures come from its cycles 3-4 (STEADY1, STEADY0 in
*   benches/pump_post.py), and the run is steady when its last two cycles' charges differ by at
*   most 0.1 ps of Iup plus 1 % of the run's own |Q0| (STEADY_TOL_PS, STEADY_TOL_REL;
*   |Q(4) - Q(3)| <= 0.1 ps x Iup + 0.01 |Q0|); otherwise the post script fails
*   (odtap.pump.steady_charge). The relative part: the slow part of the settling scales with the
*   sample's error; at ss_hot sample 12 (seed 12, -Q0 / Iup = +30.4 ps; the code of 9b91357 with
*   0.1 ps alone) the COMP = 1 run's charges a cycle were -26.06 -29.56 -30.49 -30.45 -30.34 ps of
*   Iup, a last step of 0.119 ps, which failed that run. Found by runs of 12 cycles at tt (scratch copies of the
*   two dynamic decks with NCYC1 = NCYC0 = 12, the circuits of a91f488, nominal and seed 3),
*   the charge a cycle in ps of 20 uA (cycle 0, 1, 2, ... 11):
*     COMP = 1 nominal  -2.128 -3.400 -3.656 -3.640 -3.616 -3.610 -3.610 ... -3.611
*     COMP = 1 seed 3   13.224 13.802 13.783 13.698 13.672 13.672 13.675 ... 13.676
*     COMP = 0 nominal  -3.430 -4.855 -5.082 -5.043 -5.019 -5.014 -5.013 ... -5.001
*     COMP = 0 seed 3   13.970 14.438 14.322 14.235 14.217 14.212 14.205 ... 14.165
*   so cycles 3-4 lie within 0.02 ps (COMP = 1) and 0.06 ps (COMP = 0, whose charge still drifts
*   by about 0.01 ps a cycle) of cycle 11's charge (in ps of 20 uA), and their step is 0.02 ps
*   of Iup; a run's bias from its unsettled tail is a few times its last step at most.
*   The COMP = 0 run needs its own operating point: the deck's earlier single run (COMP = 1 for 5
*   cycles, then COMP = 0 for 15, Q0 from cycles 17-19) gave -2.85 -3.12 -3.30 at cycles 17-19,
*   still drifting towards -5.0 (spe_fallback_dyn_ps 2.49 ps there against 4.05 ps settled; the
*   note "Pump bench: the fallback's dynamic charge was not settled after the switch").
* Three decks: the sign-off bench pump (benches/pump_bench.py, a command bench) runs this deck
*   in three parts, each in its own folder, at most two ngspice processes at once
*   (odtap/pump.py): the static instance alone with the .control section's static sweeps, its
*   line XLS cut to the line's bias chain (odtap.blocks.vcdl_dc_cut: exact in DC with REF low,
*   since the idle cells carry no DC current; the cells' leakage, which VSUPL no longer
*   supplies, is left out of ibias), and the PFD-driven copy alone (its whole extracted line
*   XLD) twice, with the COMP = 1 run and with the COMP = 0 run. The .control section is cut at
*   its "* ---- static sweeps", "* ---- dynamic run, COMP = 1" and "* ---- dynamic run, COMP = 0"
*   lines; what lies between "* -- one deck only" and "* -- end" switches between the two
*   copies (and clears the first run's vectors) and serves this deck alone. Each part writes
*   the same tables as this deck, and benches/pump_post.py's figures() reads them from the
*   three folders. In a nominal run two one-point decks check the cut against the whole line
*   (i(VCS) within 1e-6). Run by hand, `ngspice -b` on this deck with the header and the cells,
*   then benches/pump_post.py in its folder, gives the same figures from one deck (not run
*   whole at this commit; its alter of VCOMPD's PWL was run in a small deck). A mismatch
*   sample's static deck draws from the header's seed and its two dynamic decks from their own
*   (odtap/pump.py says why), both the same draws, so a seed draws other values than the one
*   deck drew for it.
* A mismatch sample (MC_MM_SWITCH = 1) runs only what the rows pump_spe_compensated_mc,
*   pump_spe_fallback_mc, static_phase_error_mismatch(_stretch, _fallback) read: the four code 4
*   points at VCTRL_LOCK (COMP = 1 and 0, up and dn; one-point sweeps) and the two PFD-driven
*   runs, the same as a nominal run's. The netlist is the same in both modes, so each device
*   draws the same mismatch for a seed, and each point and run is the one the full deck
*   computes. It prints iup_ua, idn_ua, idn_fallback_ua, mismatch_comp_pct,
*   mismatch_fallback_pct, spe_comp_ps, spe_fallback_ps and every figure of the PFD-driven runs
*   (below: t_rst_ps to vdum_offset_fallback_mv).
* Cost: see "Cost" below.
* Figures (benches/pump_post.py, from the tables this deck writes; code 4 unless named):
*   iup_ua, idn_ua         source and sink current at VCTRL_LOCK = 0.71 V, COMP = 1
*   idn_fallback_ua        sink current at VCTRL_LOCK, COMP = 0
*   t_rst_ps               mean width (at VDD/2) of odtap_pfd's UP and DN pulses for coincident
*                          REF and FB edges, cycles 2-4 of the COMP = 1 run; tup_ps and tdn_ps are
*                          the two
*   mismatch_comp_pct      100 * (Idn - Iup) / Iup at VCTRL_LOCK, COMP = 1
*   mismatch_fallback_pct  the same, COMP = 0
*   spe_comp_ps            t_rst * (Idn - Iup) / Iup at VCTRL_LOCK, COMP = 1: the static phase
*                          error that the current mismatch gives (positive when FB lags)
*   spe_fallback_ps        the same, COMP = 0
*   mismatch_comp_worst_pct, mismatch_fallback_worst_pct, spe_comp_worst_ps,
*   spe_fallback_worst_ps  the value of largest magnitude (sign kept) over the window
*   mismatch_comp_worst_code0_pct, mismatch_comp_worst_code7_pct, and the fallback's: the
*                          same at trim codes 0 and 7, over VCTRL_LO, VCTRL_MID, VCTRL_HI
*   icp_code0_ua, icp_code7_ua  source current at VCTRL_MID at codes 0 and 7 (COMP = 1)
*   icp_per_ref_code0, icp_per_ref_code7  Iup / I_ref at VCTRL_MID, codes 0 and 7 (COMP = 1);
*                          icp_per_ref_code<k>_dev_pct its largest relative change over the
*                          three points, in %
*   iline_lock_ua, iref_lock_ua   the line's bias current (-i(VSUPL) / (2 + 1.25/16)) and the
*                          pump reference I_ref = i(VIRS) at VCTRL_LOCK; iref_lo_ua, iref_hi_ua
*                          I_ref at VCTRL_LO and VCTRL_HI
*   icp_per_line_lo, icp_per_line_lock, icp_per_line_hi   Iup / I_line at code 4 (COMP = 1)
*   icp_per_ref_code4      Iup / I_ref at VCTRL_LOCK, code 4 (COMP = 1)
*   iup_ref_dev_pct, idn_ref_dev_pct, idn_fallback_ref_dev_pct   largest
*                          |(I / I_ref)(V) / (I / I_ref)(VCTRL_LOCK) - 1| over the window, in %:
*                          how well the pump holds its currents to its reference
*   q0_comp_fc             net charge into VCTRL per reference cycle in steady state (mean of
*                          the COMP = 1 run's cycles 3-4), PFD-driven, VCTRL held at VCTRL_LOCK
*   spe_comp_dyn_ps        input_skew_ps - Q0 / Iup: the phase error at the detector's inputs
*                          at which the detector driving the pump delivers no net charge, with
*                          the switching (charge injection, charge sharing, UP/DN timing)
*                          included. The net charge follows the inputs' skew e as
*                          Q = Iup (e - spe), so spe = e - Q0 / Iup at the skew e the run applied
*                          (first order in e, which is 0 at the nominal devices and a few ps in
*                          a mismatch sample)
*   input_skew_ps          t(FB) - t(REF) at the detector's pins (rising, VDD/2), mean of the
*                          COMP = 1 run's cycles 3-4: the skew that the stimulus's two kit buffers
*                          apply (0 at the nominal devices, their mismatch in a sample). The
*                          buffers stand for the taps P0 and P8 and are not part of the design;
*                          their skew is a phase error the bench applies, not one the detector
*                          and pump make, so it is measured and taken out rather than counted;
*                          input_skew_fallback_ps the COMP = 0 run's (the same devices)
*   q0_fallback_fc, spe_fallback_dyn_ps  the same from the COMP = 0 run's cycles 3-4, over the
*                          COMP = 0 Iup at VCTRL_LOCK, with that run's input_skew_fallback_ps
*   steady_step_comp_ps, steady_step_fallback_ps  (Q(4) - Q(3)) / Iup of each run: the steady
*                          check's figure (at most 0.1 ps + 1 % of the run's |Q0| / Iup, or the
*                          bench fails)
*   The split of spe_comp_dyn_ps (COMP = 1 run, cycles 3-4; each term in ps, positive when it
*   makes FB lag as spe_comp_dyn_ps does):
*   spe_term_det_ps        the detector's widths: tdn - tup at UP and DN (the pump's inputs, at
*                          VDD/2) plus input_skew_ps (the widths at coincident inputs, to first
*                          order: a skew e at the inputs shortens DN against UP by e)
*   spe_term_steer_ps      the steering drivers' timing: the time the sink current spends in the
*                          main NMOS switch (GDM over GDD: the crossings of GDM - GDD at 0 V, the
*                          instants the pair's current changes branch) less the time the source
*                          current spends in the main PMOS switch (GUM under GUD: GUD - GUM over
*                          0 V), less tdn - tup
*   spe_term_cur_ps        the currents: spe_comp_ps, t_rst x (Idn - Iup) / Iup
*   spe_term_rest_ps       spe_comp_dyn_ps less the three: the switches' own charge (injection,
*                          feed-through), the charge that the follower's offset shares through MA
*                          and MB at each edge, and the shape of the current's edges. The
*                          follower's share is not a term of its own: vdum_offset_mv gives the
*                          offset, and its sensitivity is measured by a planted offset ("Planted
*                          checks" below), not assumed
*   vdum_offset_mv         mean over the COMP = 1 run's cycles 3-4 of VDUM - VCTRL (VCTRL held at
*                          VCTRL_LOCK by VCD1), in mV; vdum_offset_fallback_mv the COMP = 0 run's
* Planted checks (scratch decks at tt, nominal devices: this deck's COMP = 1 run, the code of
*   7d1f605, with a copy of the cells in which odtap_cp is changed on purpose; deliberate test
*   bugs in scratch copies, never committed), against the nominal run of the same code:
*   - the follower's input 10 mV over VCTRL (a source in series with the gates of XMBP1 and
*     XMBN1): vdum_offset_mv 2.90 -> 12.40 (+9.49 mV); spe_comp_dyn_ps +2.92 -> -17.62
*     (-20.54 ps) and spe_term_rest_ps +3.22 -> -17.42 (-20.64 ps); steer moved +0.10 ps, det
*     and cur not at all. The follower's share lands in the rest, at -2.16 ps a mV of offset
*     (0.51 fC for 9.49 mV: 54 fF of steering-node charge sensitivity at Iup = 24.8 uA), so
*     the nominal 2.90 mV is worth about -6.3 ps of the nominal rest (+3.22 ps)
*   - the GDM driver's pull-up halved (XMDD2P w = 0.84: a late GDM rise, a shorter DN pulse
*     at the NMOS switch): spe_comp_dyn_ps +2.92 -> -3.07 (-5.99 ps), spe_term_steer_ps
*     -0.36 -> -6.72 (-6.36 ps), rest +3.22 -> +3.56, det +0.004 -> +0.019. With the crossings
*     of GDM alone at VDD/2 (the first form of this term) steer moved by -13.1 ps for the same
*     -6.0 ps: the current changes branch where the pair's gates cross, which this form reads
* pump_table.csv in the run folder lists Iup, Idn, the fallback's Idn, I_line and I_ref over the
* code 4 sweep. Supply {vdd}; models, .temp and the cells (odtap_cp, odtap_bias, odtap_cloop,
* odtap_pfd, odtap_vcdl) come from the sign-off header. Method: trap, maximum step 6.25 ps (edges
* are timed), the KLU solver; the static sweeps with noopiter (below), and the transient keeps
* only the vectors it writes.
* Cost (schematic blocks, the drawn line; this machine beside other runs, 8 cores shared; CPU of
*   each ngspice process, from pump_bench.json): as three decks (the code of 7d1f605, main's
*   circuits at a91f488), `signoff sim signoff/odtap.toml pump --corner tt --samples 0`: the
*   nominal run 108 s of CPU (the COMP = 1 and COMP = 0 runs 47 s each, the twelve static sweeps
*   11 s, the cut's two check decks 3 s), 51 s of wall time; `--corner tt --samples 20 -j 1`: a
*   mismatch sample 84 to 104 s of CPU, 94 s on average (its two 25 ns runs 42 to 50 s each, side
*   by side, its four static points 2 s), about 55 s of wall time. Before, as two decks: the
*   nominal run at tt 224 s at a91f488 (its 100 ns transient 200 s, the static sweeps 19 s) and
*   289 s at a730267; a sample 58 s at a730267 (its 22 ns transient, which gave no dynamic
*   figure); a sample of the old deck's whole 20 cycles would cost about 240 s. This deck run as one (31df709): the nominal run at tt
*   612 s of ngspice CPU, a sample 127 s. The note "CI: the cost of make check against its
*   budget of 30 minutes and 200 core-minutes", section "The pump bench as two decks (a command
*   bench)", has the earlier runs; its section "The pump and mismatch benches' cost" has the
*   earlier levers.
* Results on the present design (odtap_pfd sized for matching, odtap_cp's switches and follower
*   of 12d74d7 and its COMP gate of 978f052, the input skew taken out: the code of 70a6b99),
*   `signoff sim signoff/odtap.toml pump --corner C --samples 20 -j 4 --out
*   /work/runs/s32/pumpsk_C`, seeds 1-20, mean / sigma / mean - 3 sigma .. mean + 3 sigma, ps:
*                          tt                                ss_hot
*     spe_comp_dyn_ps      +3.01 / 5.50 / -13.49 .. +19.51   +5.79 / 7.14 / -15.63 .. +27.20
*     spe_fallback_dyn_ps  +3.24 / 6.27 / -15.58 .. +22.06   +5.96 / 7.73 / -17.21 .. +29.14
*     spe_term_det_ps      +0.65 / 3.21                      +0.99 / 4.75
*     spe_term_steer_ps    -0.23 / 1.76                      -0.60 / 2.50
*     spe_term_cur_ps      -0.01 / 1.41                      -0.07 / 1.65
*     spe_term_rest_ps     +2.60 / 4.93                      +5.46 / 5.95
*     vdum_offset_mv       +1.54 / 1.09                      +1.38 / 1.11
*     input_skew_ps        +0.31 / 4.99                      +0.42 / 7.49 (the buffers' own)
*   nominal: spe_comp_dyn_ps 3.473 / 5.659, spe_fallback_dyn_ps 3.963 / 6.150, t_rst_ps 214.69 /
*   279.03, spe_term_rest_ps 3.188 / 5.659, vdum_offset_mv 1.598 / 1.441, input_skew_ps 0 / 0.
*   CPU: a sample 97 to 124 s (112 on average) at tt, 99 to 117 s at ss_hot; the nominal run
*   127 / 122 s (three decks and the cut's check decks), 8 cores shared with one other run.
*   The runs below are of main's circuits before the resizing (a91f488), the input skew not yet
*   taken out, so the stimulus buffers' skew is in their spe_comp_dyn_ps and det.
* Results (the same runs at tt, as printed):
*   nominal: spe_comp_dyn_ps 2.923 (q0_comp_fc -0.0726), spe_fallback_dyn_ps 4.054 (q0_fallback_fc
*   -0.1006), t_rst_ps 213.79, tup_ps 213.79, tdn_ps 213.79, spe_term_det_ps 0.004,
*   spe_term_steer_ps -0.362, spe_term_cur_ps 0.067, spe_term_rest_ps 3.215, vdum_offset_mv
*   2.902, steady_step_comp_ps 0.019, steady_step_fallback_ps 0.020
*   20 samples (seeds 1-20), mean / sigma / mean - 3 sigma .. mean + 3 sigma, in ps:
*     spe_comp_dyn_ps      2.28 /  9.22 / -25.39 .. +29.95 (the row's +-30: met)
*     spe_fallback_dyn_ps  3.11 / 10.16 / -27.38 .. +33.60
*     spe_term_det_ps      0.40 /  8.35 / -24.64 .. +25.44
*     spe_term_steer_ps   -0.50 /  3.51 / -11.02 .. +10.02
*     spe_term_cur_ps     -0.02 /  1.41 /  -4.23 ..  +4.20
*     spe_term_rest_ps     2.39 /  6.47 / -17.02 .. +21.81
*     vdum_offset_mv       2.93 /  1.46 (mV)
*   Each term's covariance with spe_comp_dyn_ps as a share of its variance (85.0 ps^2): det 61 %,
*   steer 8 %, cur -1 %, rest 32 %. The rest against vdum_offset_mv over the samples: slope
*   -2.98 ps a mV (r = -0.67; the planted offset gave -2.16), so the follower's offset carries
*   about 3.2 ps sigma of the rest (at -2.16 ps a mV) and the rest less it about 4.9 ps.
* Results at ss_hot (the code of f930e89, `signoff sim signoff/odtap.toml pump --corner ss_hot
*   --samples 20 -j 1`; the nominal run 118 s of CPU, a sample 85 to 116 s, 95 s on average):
*   nominal: spe_comp_dyn_ps 4.968 (q0_comp_fc -0.1131), spe_fallback_dyn_ps 6.348, t_rst_ps
*   284.57, spe_term_det_ps 0.011, steer -0.332, cur 0.030, rest 5.258, vdum_offset_mv 2.573,
*   steady steps 0.027 and 0.029 ps
*   20 samples, mean / sigma / mean - 3 sigma .. mean + 3 sigma, in ps:
*     spe_comp_dyn_ps      4.41 / 12.85 / -34.15 .. +42.96 (the row's +-30: missed; sample 12
*                          alone gives +32.16)
*     spe_fallback_dyn_ps  5.43 / 13.73 / -35.76 .. +46.61
*     spe_term_det_ps      0.75 / 12.45 / -36.59 .. +38.08
*     spe_term_steer_ps   -0.33 /  5.29 / -16.19 .. +15.53
*     spe_term_cur_ps     -0.08 /  1.68 /  -5.13 ..  +4.97
*     spe_term_rest_ps     4.07 /  7.51 / -18.45 .. +26.59
*     vdum_offset_mv       2.60 /  1.50 (mV)
*   Shares of the variance (165.2 ps^2) by covariance: det 70 %, steer 13 %, cur -2 %, rest 19 %;
*   the rest against vdum_offset_mv: slope -3.22 ps a mV (r = -0.64).
* ------------------------------------------------------------------------------------------
.option method=trap klu
.param tref = 5n
* The PFD-driven copy runs twice, each run from its own mode's operating point: COMP = 1 from the
* start for NCYC1 cycles, then COMP = 0 from the start for NCYC0 cycles (VCOMPD's PWL is altered
* to a constant level before each run; its switch at TSW is kept for the model bench's decks, which
* replace that line). Each run's per-cycle charge must be steady over its last cycles
* (benches/pump_post.py's steady check, the header's "Steady cycles"); a mismatch sample runs the
* same two runs (its static part: the four code 4 points at VCTRL_LOCK)
.param ncyc1 = 5
.param ncyc0 = 5
.csparam mcsample = {MC_MM_SWITCH}
.param tsw = {5*tref + 3n}
.param vctrl_lock = 0.71
.csparam vddc = {vdd}
.csparam vlock = {vctrl_lock}
.csparam tstop1 = {ncyc1*tref}
.csparam tstop0 = {ncyc0*tref}

VSUP vdd 0 {vdd}
VSUPD vddd 0 {vdd}

* ---- static instance
* odtap_bias gives the amplifier's reference; its IBCP output is tied to VSS (in odtap_core it biases
* the window detector, which the pump does not see)
XBS vdd 0 0 0 ibamps odtap_bias
* the pump's reference from the line's bias, as in the loop: odtap_vcdl on the held VCTRL, its
* own supply VSUPL (-i(VSUPL) is the line's bias supply current: MPD, MPM and the knee copy MPK),
* REF held low through a kit buffer, band 00; IREF into the pump with the wire of odtap_core (2 fF)
VSUPL vddls 0 {vdd}
VRFS rfs 0 0
XBRS rfs 0 0 vdd vdd refs sky130_fd_sc_hd__buf_2
XLS vddls 0 vcs 0 0 refs ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 irefs odtap_vcdl
* the meter VIRS (bench only): the reference current from the pump's diode into the line
VIRS ibcps irefs 0
CWS ibcps 0 2f
VAUP aup 0 {vdd}
VAUPB aupb 0 0
VADN adn 0 0
VADNB adnb 0 {vdd}
XIUP aup 0 0 vdd vdd ups sky130_fd_sc_hd__inv_1
XIUPB aupb 0 0 vdd vdd upbs sky130_fd_sc_hd__inv_1
XIDN adn 0 0 vdd vdd dns sky130_fd_sc_hd__inv_1
XIDNB adnb 0 0 vdd vdd dnbs sky130_fd_sc_hd__inv_1
VCOMPS comps 0 {vdd}
VT0S t0s 0 0
VT1S t1s 0 0
VT2S t2s 0 {vdd}
VRSTS rsts 0 0
XS vdd 0 ups upbs dns dnbs comps t0s t1s t2s rsts ibcps ibamps vcs odtap_cp
XCLS vcs 0 odtap_cloop
VCS vcs 0 {vctrl_lock}

* ---- dynamic copy: one clock, two kit buffers, one detector, one pump (code 4)
VCK ck 0 pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
VEN en 0 {vdd}
VT0D t0d 0 0
VT1D t1d 0 0
VT2D t2d 0 {vdd}
VRSTD rstd 0 0
VCOMPD compd 0 pwl(0 {vdd} {tsw} {vdd} {tsw+0.1n} 0)
XBR1 ck 0 0 vddd vddd ref1 sky130_fd_sc_hd__buf_2
XBF1 ck 0 0 vddd vddd fb1 sky130_fd_sc_hd__buf_2
XPFD1 vddd 0 en ref1 fb1 up1 upb1 dn1 dnb1 odtap_pfd
XB1 vddd 0 0 0 ibamp1 odtap_bias
VRFD rfd 0 0
XBRD rfd 0 0 vddd vddd refd sky130_fd_sc_hd__buf_2
XLD vddd 0 vcd1 0 0 refd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 ibcp1 odtap_vcdl
CWD ibcp1 0 2f
XD1 vddd 0 up1 upb1 dn1 dnb1 compd t0d t1d t2d rstd ibcp1 ibamp1 vcd1 odtap_cp
XCL1 vcd1 0 odtap_cloop
VCD1 vcd1 0 {vctrl_lock}

.control
set wr_singlescale
set wr_vecnames
* ---- static sweeps
* -- one deck only: the PFD-driven copy is unpowered during the static sweeps (its supply VSUPD is 0)
alter VSUPD dc = 0
alter VCD1 dc = 0
* -- end
* a nominal run: twelve static sweeps, COMP = 1 and 0, trim codes 0, 4 and 7, the source (up) and
* the sink (dn); code 4 in 70 mV steps, codes 0 and 7 at VCTRL_LO, VCTRL_MID and VCTRL_HI only.
* A mismatch sample: code 4 at VCTRL_LOCK alone (one point a sweep; each point of these sweeps
* is solved from scratch by gmin stepping, so it equals the full sweep's point at VCTRL_LOCK).
* noopiter: every point of these sweeps fails the plain iteration and goes to gmin stepping,
* which starts afresh; skipping the failed iteration gives the same tables, bit for bit
* (the note "odtap_cp: DC sweeps need gmin stepping at every point"), in about 65 % of the time
option noopiter
set codes = ( 0 4 7 )
let v0 = 0.5
let v1 = 1.2
if mcsample > 0.5
  set codes = ( 4 )
  let v0 = vlock
  let v1 = vlock
end
foreach comp 1 0
  let vcomp = $comp*vddc
  alter VCOMPS dc = $&vcomp
  foreach k $codes
    let vt0 = ($k - 2*floor($k/2))*vddc
    let vt1 = (floor($k/2) - 2*floor($k/4))*vddc
    let vt2 = floor($k/4)*vddc
    alter VT0S dc = $&vt0
    alter VT1S dc = $&vt1
    alter VT2S dc = $&vt2
    let vstep = 0.35
    if $k = 4
      let vstep = 0.07
    end
    foreach isup 1 0
* each inverter's input is the complement of its output: up = UP on, DN off; dn = DN on, UP off
      if $isup = 1
        set side = up
        alter VAUP dc = 0
        alter VAUPB dc = $&vddc
        alter VADN dc = $&vddc
        alter VADNB dc = 0
      else
        set side = dn
        alter VAUP dc = $&vddc
        alter VAUPB dc = 0
        alter VADN dc = 0
        alter VADNB dc = $&vddc
      end
      dc VCS $&v0 $&v1 $&vstep
      let ip = i(VCS)
      let ibias = -i(VSUPL)
      let iref = i(VIRS)
      set stfile = st_c{$comp}_k{$k}_{$side}.txt
      wrdata $stfile ip ibias iref
      destroy all
    end
  end
end
* ---- dynamic run, COMP = 1
* -- one deck only: the static instance idle (both switches off), the PFD-driven copy powered, and
* the transient's operating point by plain iteration first (the static sweeps set noopiter)
alter VAUP dc = $&vddc
alter VAUPB dc = 0
alter VADN dc = $&vddc
alter VADNB dc = 0
alter VSUPD dc = $&vddc
alter VCD1 dc = $&vlock
option noopiter=0
* -- end
* COMP = 1 from t = 0 (the operating point is the compensated pump's); only what is written is
* kept: the held VCTRL's current, REF and FB at the detector's inputs, UP and DN at the pump's
* inputs, the four switches' gates
* (GUM, GUD: the main and dummy PMOS's, GUM low while UP is on; GDM, GDD: the main and dummy
* NMOS's, GDM high while DN is on) and VDUM
alter @VCOMPD[pwl] = [ 0 $&vddc 1 $&vddc ]
save vcd1#branch ref1 fb1 up1 dn1 xd1.gum xd1.gud xd1.gdm xd1.gdd xd1.vdum
tran 2p $&tstop1 0 6.25p
let q1 = i(VCD1)
wrdata dyn1.txt q1 v(ref1) v(fb1) v(up1) v(dn1) v(xd1.gum) v(xd1.gud) v(xd1.gdm) v(xd1.gdd) v(xd1.vdum)
echo $&mcsample > dyn_mode.txt
* ---- dynamic run, COMP = 0
* -- one deck only: the COMP = 1 run's vectors go
destroy all
* -- end
* COMP = 0 from t = 0 (the fallback's operating point: NB mirrored, the replica parked)
alter @VCOMPD[pwl] = [ 0 0 1 0 ]
save vcd1#branch ref1 fb1 up1 dn1 xd1.vdum
tran 2p $&tstop0 0 6.25p
let q1 = i(VCD1)
wrdata dyn0.txt q1 v(ref1) v(fb1) v(up1) v(dn1) v(xd1.vdum)
echo $&mcsample > dyn_mode.txt
.endc
.end
