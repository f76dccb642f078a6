odtap_vcdl line bench: delay range of the four bands over the VCTRL window that the logic holds
* The line alone, loaded as in the loop: every tap P0..P8 drives three tap-load inverters (the
* combiner's, the detector's and the tap sampler's, or the dummies that odtap_core gives a tap
* that lacks one), each loaded by the input capacitance of a like inverter (CTLI), and 4 fF of wire. REF is
* 200 MHz from a pulse with 100 ps edges through sky130_fd_sc_hd__buf_2. VCTRL is an ideal source
* (bench only). The line's supply VDDL is apart from the loads' and the buffer's (VDDX). IREF, the
* pump reference, sinks from a copy of odtap_cp's reference diode on VDDX. The harness (tap loads,
* supplies, band bits, reference, the line and IREF) is in benches/line_harness_supplies.sp and
* benches/line_harness_loads.sp, which benches/line_top.sp (the line at the window's top, the
* drawn line's configuration's bench) includes too; this deck's own part is VCTRL's ramp between
* them. Apart from the line, the circuit also holds the window detector's bench circuit
* (benches/vwin_harness.sp, which benches/vwin.sp includes too: odtap_vwin with odtap_bias's IBCP
* as its bias, its VCTRL node vcw, LO and HI into kit flip-flops) and a capacitor probe
* (odtap_cloop on the source VCM), so that the bench measures the window that the logic holds and
* the loop capacitor at its corner, in its last analysis. They share no node with the line but
* ground. signoff's line bench (benches/line_bench.py, odtap/line.py) runs the deck's two parts
* as two decks: the line's runs without the detector and the probe, and the detector's run
* without the line (the lines between "* -- one deck only" and "* -- end" serve the deck run
* whole). Run whole, by hand, with benches/line_post.py as its post script, the deck gives the
* same figures, the detector's thresholds within their time grid's spread (Runs, below). Carried
* in the line's analyses, the detector and the probe sit still (the detector's VCTRL at 0.30 V,
* the probe at 0.50 V) and move none of the line's figures (scratch transients at tt with and
* without them gave the same edges to the femtosecond, and the two decks give the deck's line
* figures to every digit printed), but they cost: the DC sweep about 2.3 times as long, a
* transient about a quarter more (Cost, below). (An .if on a parameter, to keep them out of the
* line's analyses in one deck, does not parse with the kit's models here: every .if, even on a
* constant, left the kit's parameters undefined.) odtap/blocks.py reads this deck's netlist up to
* the window detector's banner for the model bench's line decks, which need neither, and the
* line bench's first deck takes the same lines.
*
* Method: one transient per band (B1:B0 = 00, 01, 10, 11, by alterparam). The reference starts
* high, so every node's first transition is a rise (no floating band-capacitor plate is pulled
* below ground); VCTRL is held at 1.30 V for two reference edges, then ramped down at 15 mV/ns
* to 0.22 V at 80 ns and held there to the run's end at 85 ns, so each tap is crossed by an edge
* every 5 ns at a VCTRL about 75 mV lower than the last. A DC sweep of VCTRL first records the
* bias nodes VBP and VBN. benches/line_post.py follows every reference edge after the first tap by
* tap, times each hop (REF->P0 is the input stage, P[k-1]->P[k] is cell k) against the VCTRL that
* the cells see at the hop's middle (VBP and VBN averaged over one reference period, mapped back
* through the DC sweep, which removes the bias's lag), interpolates each hop over VCTRL (monotone
* cubic) and sums the cells. Checked against single static transients at tt (VCTRL fixed, the
* third edge: band 00 at 0.50 and 0.85 V, band 01 at 1.20 V, band 10 at 0.85 V, band 11 at 0.50 V):
* within 0.2 %.
*   Why the run goes on for 5 ns after the ramp: the bias follows VCTRL ever more slowly as the
* line's current falls, so the cells see the window's bottom long after the source passes it. In
* this deck's runs of main's line at ffb9e12 (the 80 ns run before the hold), the cells' VCTRL
* reached 0.50 V at 69.7 to 69.9 ns at ss_cold (bands 00 and 10) and only 0.462 to 0.469 V at
* 80 ns: one or two samples of each hop lay under 0.50 V (three or four in a 90 ns scratch run of
* this deck). The hold keeps VCTRL's source still and gives every hop about one more sample
* under the window's bottom while the bias comes down;
* the samples up to 80 ns, and the bias lag's fit (14 to 78 ns, on the steady ramp), are those of
* the run without it.
*   A lost pulse: a cell whose delay reaches about half the reference period swallows the pulse,
* and the next tap then sees no edge, or only the next one, a period later. The post script
* names every such loss with the VCTRL that the cells saw at it; one at VCTRL_LO (0.50 V) or above
* is a fault of the line and fails the bench, naming the band, that VCTRL and the reference period,
* and no figure is printed from that run. Losses below the window (the ramp goes on to 0.22 V,
* where the cells are nearly off) only end their edges' paths, unless a cell passed its last
* pulse above the window's bottom (its hop is then not read down to 0.50 V): that too is the
* line's fault, named with the band, that VCTRL and the period.
*   The ramp hides losses: under a falling VCTRL each edge is slower than the one before, which
* widens every pulse on its way down the line. Main's line at ffb9e12 at ss_cold, band 11: on the
* ramp it lost pulses only at 0.504 to 0.506 V (cell 5); held static at 0.55 V (the cells' VCTRL
* 0.554 V) it passed no pulse through cell 3, and at 0.60 V it lost the edge launched at 8 ns in
* cell 8 (scratch transients of this deck's netlist, 45 ns, run without the project's start-up
* file, whose compatibility mode gave the same edges to the femtosecond in a check at tt). So a
* static run checks the window's bottom: band 11 (both band loads in: the slowest band at every
* VCTRL, so the first to swallow a pulse; the post script checks that its D at 0.50 V is the
* longest of the four) with VCTRL held
* at VCTRL_LO = 0.50 V from the DC operating point for 50 ns, REF running; every edge launched
* after the first must cross the line or still be on its way at the run's end, and the last edge
* that crosses it must give the ramp's D at the VCTRL that the cells saw, within 3 % (the ramp's
* tagging checked where the bias lags most). It runs at a 25 ps maximum step (the ramp runs take
* 6.25 ps: at 25 ps D reads 0.28 % long on average, 0.50 % at most, notes/ci-run-time.md's table;
* a pulse that a cell swallows is lost at any step).
*   The window detector's run (last): REF held low (its pulse source altered to a single fall),
* then the vwin bench's run 1 as benches/vwin.sp has it (VCTRL through 1 MOhm from 0.30 V up to
* 1.50 V and back, slow over each threshold, 1 us maximum step), written to vwin_ramp.txt with
* the probe: VCM holds odtap_cloop at 0.50 V for 10 us, ramps it to 1.20 V by 1210 us and holds it
* there; the charge into it over the run (its current summed on the simulator's own points) over
* the 0.70 V it moved is its capacitance at the corner.
*
* Runs of record: `signoff sim signoff/odtap.toml line --corner C --out <run folder>` on the drawn
* line (main's at ffb9e12, extracted), this deck and benches/line_post.py as at 9475c1c (the same
* netlist and analyses as the commit that brings this text, which moved two option lines below the
* window detector's banner, named a line that stops passing pulses just under the window, and
* changed comments), run folders /work/runs/linebench/fin-line-<corner>:
*                          tt         ss_hot     ff_cold    ff_hot     ss_cold
*   held_lo_v, held_hi_v   0.5616     0.5635     0.5635     0.5931     -
*                          1.1403     1.1445     1.1440     1.2000
*   f_low_mhz              359.16     302.88     463.85     621.46     -
*   f_high_mhz             1179.61    925.73     1495.48    1422.05    -
*   band_overlap_pct       61.9       48.8       70.4       51.8       -
*   f_low_pump_mhz         327.65     275.46     426.86     539.86     -
*   f_high_pump_mhz        1194.88    934.27     1516.31    1422.05    -
*   band_overlap_pump_pct  67.6       57.1       74.6       62.5       -
*   static_b3_dev_pct      0.689      0.301      0.750      0.273      -
*   c_cloop_pf             1.6241     1.8280     1.4319     1.4319     -
*   lock_band              1 (01)     0 (00)     3 (11)     3 (11)     -
*   CPU of the command, s  901        929        967        869        955
* At ss_cold the post script fails and prints no figure: "band 3 (B1:B0 = 11) lost a pulse at
* VCTRL 0.506 V with a 5.00 ns reference period (200 MHz): the edge launched at 55.72 ns did not
* pass cell 5 (P4 -> P5); 2 pulse(s) lost at VCTRL 0.506 to 0.504 V ...". At ff_hot range_low is
* missed over the held window (the note "range_low at ff_hot over the held window"). The figures
* over the pump's window are those that main's deck prints (at tt: main's deck at ffb9e12 and
* main's post script, /work/runs/linebench/base-line-tt: 327.65 / 1194.88 / 67.6; the CI run at
* 926e059: 327.6 / 1195 / 67.6 at tt, 275.5 / 934.2 / 57.1 at ss_hot, 426.9 / 1516 / 74.6 at
* ff_cold); the detector's thresholds lie within 0.3 mV of the vwin bench's at tt (0.56155 /
* 0.57179 / 1.1404 / 1.1507 V there). lock_band is the band that the logic's search takes at
* tt, ss_hot and ff_cold (the header's rule above). b<b>_bias_lag_ps read 30 ps more than
* main's deck at tt (2280 against 2250 ps in band 00): the fit's window (to 78 ns) now holds
* samples up to its end, which the 80 ns run's smoothing cut at 77.5 ns.
* Cost (CPU of the whole command, user seconds by /usr/bin/time, on this machine with 8 to 14
* ngspice processes on its 8 cores): main's deck at ffb9e12 629 s at tt and 604 s at ss_cold
* (/work/runs/linebench/base-line-<corner>), this deck 901 and 955 s: 43 and 58 % more. Of that,
* the detector's circuit in every analysis takes the most (the DC sweep about 2.3 times as long,
* each band's transient about a quarter longer: 35.7 s against 28.6 s without it in a 12 ns scratch
* transient that includes the operating point; an .if cannot keep it out, as the top says,
* and option bypass, which took most of it back, moved b<b>_bias_lag_ps by 3 % and power_mw by
* 1 %), then the static run (about 40 s), the 5 ns hold (about 6 % of each transient) and the
* detector's run (about 25 s).
*
* Windows: "the pump's window" is VCTRL 0.50 to 1.20 V, odtap_cp's VCTRL_LO..VCTRL_HI, inside
* which the pump holds its currents; "the held window" is the part of it that the logic holds,
* [max(VCTRL_LO, lo_fall), min(VCTRL_HI, hi_fall)] with lo_fall and hi_fall the detector's LO and HI
* falling thresholds as this run measures them (VCTRL comes down from VRST's level, so HI clears
* at hi_fall and LO sets at lo_fall: odtap/model.py's Blocks.held_window), by benches/vwin_post.py's
* definitions.
* Figures (post script):
*   D(V)                  line delay t(P8 rise) - t(P0 rise) of one edge, at VCTRL = V
*   vwin_vlo_fall_v, vwin_vlo_rise_v, vwin_vhi_fall_v, vwin_vhi_rise_v   the detector's thresholds
*                         (the vwin bench's vlo_fall_v ... in this run)
*   held_lo_v, held_hi_v  the held window's ends, V
*   static_b3_d_ns, static_b3_vctrl_v, static_b3_dev_pct, static_b3_edges   the static run at
*                         the window's bottom: D of its last edge across the line, the VCTRL that
*                         the cells saw then, D against the ramp's D there (%), the edges across
*   The held window:
*   f_low_mhz             4 / (longest D over all bands in the held window), MHz (row range_low)
*   f_high_mhz            4 / (shortest D over all bands in the held window), MHz (row range_high)
*   f_b<b>_min_mhz, f_b<b>_max_mhz   the same for band b alone (b = B1:B0 = 0..3)
*   d_b<b>_min_ns, d_b<b>_max_ns     shortest and longest D of band b in the held window
*   band_overlap_pct      smallest over the three pairs of adjacent bands of
*                         (overlap of their frequency spans) / (span of the narrower band) x 100,
*                         the spans in the held window (row band_overlap);
*                         overlap_b<b>_b<b+1>_pct gives each pair
*   b<b>_lock_in_range    1 when band b reaches 600-800 MHz (D from 5 to 6.67 ns) in the held window
*   b<b>_lock_at_5ns      1 when band b reaches D = 5 ns (200 MHz reference, 800 MHz out) there;
*                         then b<b>_vlock_v is that VCTRL, else the band's point nearest 800 MHz
*                         inside 600-800 MHz (the held window's top)
*   b<b>_vlock_v          VCTRL of the band's lock point, V
*   b<b>_gain_ps_per_v    dD/dVCTRL at the lock point, ps/V (negative: raising VCTRL shortens D)
*   The pump's window (for the reader; the figures that the rows read before the held window):
*   f_low_pump_mhz, f_high_pump_mhz, band_overlap_pump_pct   f_low_mhz, f_high_mhz and
*                         band_overlap_pct over 0.50..1.20 V
*   tap_duty_min_pct, tap_duty_max_pct   high time / 5 ns of every tap P0..P8, over all bands and
*                         the pump's window: REF's measured high time plus, tap by tap, the
*                         falling-edge hop delay minus the rising-edge one at the same VCTRL
*   b<b>_bias_lag_ps      delay of VBP and VBN behind the VCTRL ramp (mean of the two), ps, fitted
*                         over 14 to 78 ns (VCTRL 1.21 to 0.25 V on the ramp)
* At the 200 MHz lock point (D = 5 ns) of the operating band: of the bands that reach D = 5 ns
* inside the held window, the one whose lock VCTRL lies farthest from the held window's nearer end
* (nearest its middle; of two equally far, the slower band). The rule reads this run's own tables,
* no table of corners. It is not the logic's search (rtl/odtap_ctrl.sv: bands in an order set by
* their parked tap codes at VRST's level, which this bench does not reach). On the line before
* the floor current (e62d188) it gave the bands that the search takes at 200 MHz on the model
* bench's measured tables (01 at tt, 00 at ss_hot, 11 at ff_cold). On the present line it does
* not at two corners: this bench gives 01 at tt (lock 0.818 V), 00 at ss_hot (0.779 V), 00 at
* ss_cold, 11 at ff_hot (the runs under Runs), where the search takes 10 at tt and 01 at ss_hot
* (scripts/search_order.py on the model bench's cases of 3e78275; the loop bench presets the
* search's band, odtap/presets.py). Here the slowest band whose 200 MHz lock lies inside the held
* window is the search's band at all five corners. The mismatch bench takes this rule too, and
* signoff/pending lists the difference. lock_band gives the band, lock_vctrl_v its VCTRL:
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
*   c_cloop_pf, mim_ff_per_um2   odtap_cloop's capacitance from the probe, and that over its
*                         two 20.15 x 20.15 um plates
*   b<b>_<f>_vlock_v, b<b>_<f>_gain_ns_per_v, b<b>_<f>_icp_est_ua, bw_estimate_b<b>_<f>_mhz
*                         at every lock point of a reference f = 150, 175, 200 MHz that band b
*                         reaches in the held window: VCTRL, |dD/dVCTRL|, the pump current
*                         (4 + code) / 10 * I_ref with the band's trim code (odtap_cp's table) and
*                         the sampled first-order loop's bandwidth with c_cloop_pf plus the
*                         pump's 0.1 pF (benches/line_post.py gives the formula). An informative
*                         estimate, not a specification row: the model gives the bandwidth rows
*   bw_estimate_points, bw_estimate_least_mhz, bw_estimate_greatest_mhz   over those points
* line_table.csv in the run folder lists D, 4/D, dD/dVCTRL, I_line, gL and I_ref for each band
* every 10 mV over the pump's window.
* The supply is {vdd}; models, .temp and the cells come from the sign-off header.
.option method=trap klu

.include benches/line_harness_supplies.sp
* VCTRL: held at 1.30 V for the first two reference edges (the line fills quickly at short delay),
* then ramped down at 15 mV/ns through the window (1.20 V at 14.7 ns, 0.50 V at 61.3 ns, 0.22 V at
* 80 ns), then held at 0.22 V to the run's end at 85 ns (the header's Method says why)
VC vc 0 pwl(0 1.30 8n 1.30 80n 0.22 85n 0.22)
.include benches/line_harness_loads.sp

* ---- window detector and capacitor probe (apart from the line; odtap/blocks.py stops here)
* (the two lines below are the deck's own and hold for the whole circuit, as the .option line at
* the top does; they stand here so that the model bench's decks, which take the line's netlist
* above, do not take them; both decks of the line bench take them and that .option line) every
* DC point of the line needs gmin stepping, and noopiter goes to it at once (the model bench's
* line decks take it too; a scratch DC sweep of this deck at tt gave the same VBP and VBN to the
* digit in 0.75 of the time); vddc is VDD for the control section
.option noopiter
.csparam vddc = {vdd}
* ---- the detector's circuit and the probe (the line bench's second deck, odtap/line.py)
.include benches/vwin_harness.sp
* the capacitor probe: odtap_cloop on VCM, ramped by 0.70 V in the window detector's run
VCM cmt 0 pwl(0 0.50 10u 0.50 1210u 1.20 1435u 1.20)
XCM cmt 0 odtap_cloop

.control
set wr_singlescale
set wr_vecnames
* ---- the line's runs (the line bench's first deck, odtap/line.py)
dc vc 0.25 1.35 0.01
let i_bias = -i(vddl)
let i_ref = i(viref)
wrdata line_dc.txt v(xdut.vbp) v(xdut.vbn) i_bias i_ref
destroy all
alterparam bit0=0
alterparam bit1=0
reset
tran 5p 85n 0 6.25p
wrdata line_b0.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
alterparam bit0=1
alterparam bit1=0
reset
tran 5p 85n 0 6.25p
wrdata line_b1.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
alterparam bit0=0
alterparam bit1=1
reset
tran 5p 85n 0 6.25p
wrdata line_b2.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
alterparam bit0=1
alterparam bit1=1
reset
tran 5p 85n 0 6.25p
wrdata line_b3.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
echo "line_runs_done = 4"
* the static run at the window's bottom: band 11 (still set), VCTRL held at 0.50 V from the DC
* operating point, 50 ns at a 25 ps maximum step
alter @vc[pwl] = [ 0 0.50 1e-6 0.50 ]
tran 5p 50n 0 25p
wrdata line_static.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn) i(vddl)
destroy all
* ---- the window detector's run (the line bench's second deck, odtap/line.py)
* the window detector's run 1 (benches/vwin.sp's), with the capacitor probe
* -- one deck only: REF held low after its first fall; the line sits at VCTRL 0.50 V (the static
* run's)
alter @vr[pulse] = [ $&vddc 0 0.5e-9 1e-10 1e-10 2e-3 4e-3 ]
* -- end
tran 1u 1435u 0 1u
wrdata vwin_ramp.txt v(vcw) v(lo) v(hi) v(cmt) i(vcm)
.endc
.end
