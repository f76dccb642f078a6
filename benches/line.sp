odtap_vcdl line bench: delay range of the four bands over the VCTRL window, loaded as in the loop
* The line alone, loaded as in the loop: every tap P0..P8 drives three tap-load inverters (the
* combiner's, the detector's and the tap sampler's, or the dummies that odtap_core gives a tap
* that lacks one), each loaded by the input capacitance of a like inverter (CTLI), and 4 fF of wire. REF is
* 200 MHz from a pulse with 100 ps edges through sky130_fd_sc_hd__buf_2. VCTRL is an ideal source
* (bench only). The line's supply VDDL is apart from the loads' and the buffer's (VDDX). IREF, the
* pump reference, sinks from a copy of odtap_cp's reference diode on VDDX. The harness (tap loads,
* supplies, band bits, reference, the line and IREF) is in benches/line_harness_supplies.sp and
* benches/line_harness_loads.sp, which benches/line_top.sp (the line at the window's top, the
* drawn line's configuration's bench) includes too; this deck's own part is VCTRL's ramp between them.
*
* Method: one transient per band (B1:B0 = 00, 01, 10, 11, by alterparam). The reference starts
* high, so every node's first transition is a rise (no floating band-capacitor plate is pulled
* below ground); VCTRL is held at 1.30 V for two reference edges, then ramped down at 15 mV/ns
* to below 0.5 V, so each tap is crossed by an edge every 5 ns at a VCTRL about 75 mV lower than
* the last. A DC sweep of VCTRL first records the bias nodes VBP and VBN. benches/line_post.py
* follows every reference edge after the first tap by tap, times each hop (REF->P0 is the input
* stage, P[k-1]->P[k] is cell k) against the VCTRL that the cells see at the hop's middle (VBP and
* VBN averaged over one reference period, mapped back through the DC sweep, which removes the
* bias's lag of 1.1 to 1.5 ns), interpolates each hop over VCTRL (monotone cubic) and sums the
* cells. Checked against single static transients at tt (VCTRL fixed, the third edge: band 00 at
* 0.50 and 0.85 V, band 01 at 1.20 V, band 10 at 0.85 V, band 11 at 0.50 V): within 0.2 %.
*
* Figures (post script; "the window" is VCTRL 0.50 to 1.20 V, odtap_cp's VCTRL_LO..VCTRL_HI):
*   D(V)                  line delay t(P8 rise) - t(P0 rise) of one edge, at VCTRL = V
*   f_low_mhz             4 / (longest D over all bands in the window), MHz
*   f_high_mhz            4 / (shortest D over all bands in the window), MHz
*   f_b<b>_min_mhz, f_b<b>_max_mhz   the same for band b alone (b = B1:B0 = 0..3)
*   d_b<b>_min_ns, d_b<b>_max_ns     shortest and longest D of band b in the window
*   band_overlap_pct      smallest over the three pairs of adjacent bands of
*                         (overlap of their frequency spans) / (span of the narrower band) x 100;
*                         overlap_b<b>_b<b+1>_pct gives each pair
*   b<b>_lock_in_range    1 when band b reaches 600-800 MHz (D from 5 to 6.67 ns) in the window
*   b<b>_lock_at_5ns      1 when band b reaches D = 5 ns (200 MHz reference, 800 MHz out); then
*                         b<b>_vlock_v is that VCTRL, else the band's point nearest 800 MHz inside
*                         600-800 MHz (the window's top)
*   b<b>_vlock_v          VCTRL of the band's lock point, V
*   b<b>_gain_ps_per_v    dD/dVCTRL at the lock point, ps/V (negative: raising VCTRL shortens D)
*   b<b>_bias_lag_ps      delay of VBP and VBN behind the VCTRL ramp (mean of the two), ps
*   tap_duty_min_pct, tap_duty_max_pct   high time / 5 ns of every tap P0..P8, over all bands and
*                         the window: REF's measured high time plus, tap by tap, the falling-edge
*                         hop delay minus the rising-edge one at the same VCTRL
* At the 200 MHz lock point (D = 5 ns) of the operating band, the band that the logic locks at the
* corner (line_post.py's LOCK_BAND: 01 at tt, 00 at ss_hot, 11 at ff_cold; the loop bench presets
* the same bands; elsewhere the slowest band that reaches 5 ns): lock_band gives the band,
* lock_vctrl_v its VCTRL:
*   cell_delay_ps         D / 8
*   input_stage_delay_ps  REF -> P0 (cell 0)
*   tap_spacing_dev_ps    largest |t(P[k]) - t(P[k-1]) - D/8| over k = 1..8 (no mismatch)
*   lock_duty_p0_pct, lock_duty_p8_pct   tap duty at P0 and P8
*   power_mw              VDDL's mean power over the reference period centred where the cells see
*                         the lock VCTRL (the line with its bias, without the tap loads)
*   i_bias, i_ref         (DC sweep) the line's bias supply current -i(VDDL) (MPD, MPM and the
*                         knee copy MPK) and the pump reference current that IREF sinks from a
*                         copy of odtap_cp's reference diode (MPB), metered by VIREF
*   b<b>_iline_ua, b<b>_gl_ua_per_v, b<b>_iref_ua, lock_iline_ua, lock_gl_ua_per_v,
*   lock_iref_ua, lock_iref_ratio   I_line (i_bias / (2 + 1.25/16)), dI_line/dVCTRL and I_ref at
*                         the band's lock point and at the 200 MHz lock, and I_ref / I_line there
*   b<b>_<f>_vlock_v, b<b>_<f>_gain_ns_per_v, b<b>_<f>_icp_est_ua, bw_estimate_b<b>_<f>_mhz
*                         at every lock point of a reference f = 150, 175, 200 MHz that band b
*                         reaches in the window: VCTRL, |dD/dVCTRL|, the pump current
*                         (4 + code) / 10 * I_ref with the band's trim code (odtap_cp's table) and
*                         the sampled first-order loop's bandwidth with odtap_cloop at the
*                         corner's MIM density (benches/line_post.py gives the formula). An
*                         informative estimate, not a specification row: the model gives the
*                         bandwidth rows
*   bw_estimate_points, bw_estimate_least_mhz, bw_estimate_greatest_mhz   over those points
* line_table.csv in the run folder lists D, 4/D, dD/dVCTRL, I_line, gL and I_ref for each band
* every 10 mV.
* The supply is {vdd}; models, .temp and the cells come from the sign-off header.
.option method=trap klu

.include benches/line_harness_supplies.sp
* VCTRL: held at 1.30 V for the first two reference edges (the line fills quickly at short delay),
* then ramped down at 15 mV/ns through the window (1.20 V at 14.7 ns, 0.50 V at 61.3 ns, 0.22 V at
* the end, 80 ns: 18.7 ns past the window's bottom, so that the edges launched there, band 11's
* 15 ns at ss_hot and the bias's 1.9 ns lag, still cross the whole line before the run ends)
VC vc 0 pwl(0 1.30 8n 1.30 80n 0.22)
.include benches/line_harness_loads.sp

.control
set wr_singlescale
set wr_vecnames
dc vc 0.25 1.35 0.01
let i_bias = -i(vddl)
let i_ref = i(viref)
wrdata line_dc.txt v(xdut.vbp) v(xdut.vbn) i_bias i_ref
destroy all
alterparam bit0=0
alterparam bit1=0
reset
tran 5p 80n 0 6.25p
wrdata line_b0.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
alterparam bit0=1
alterparam bit1=0
reset
tran 5p 80n 0 6.25p
wrdata line_b1.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
alterparam bit0=0
alterparam bit1=1
reset
tran 5p 80n 0 6.25p
wrdata line_b2.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
alterparam bit0=1
alterparam bit1=1
reset
tran 5p 80n 0 6.25p
wrdata line_b3.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
echo "line_runs_done = 4"
.endc
.end
