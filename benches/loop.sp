odtap loop bench: odtap_core closed, preset codes and VCTRL, a phase error at the start
* ------------------------------------------------------------------------------------------
* What it does
*   odtap_core (every analog block in transistors) runs closed at the corner that signoff sets.
*   benches/loop_bench.py (signoff's bench "loop", a command bench) runs this deck: it sets the
*   preset .param lines (band, trimcode, vinit, ncyc) from odtap/presets.py by the corner's
*   conditions (SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD) and any --at setting on its .param
*   line, includes the sign-off header and netlist, and runs benches/loop_post.py. REF is a 200
*   MHz pulse with 100 ps edges through a sky130_fd_sc_hd__buf_2. The run starts from a preset
*   band (B1:B0 = BAND), trim (TRIM2:0 = TRIMCODE), COMP = 1, VRST = 0, and VCTRL set by .ic to
*   VINIT, 0.03 to 0.07 V below the lock point, which starts the second P8 edge 166 to 222 ps
*   late (init_error_ps, 3.3 to 4.4 % of the period; the bench keeps at least 3 %, a large error
*   that the loop must settle; the first edge crosses a line that starts at rest and is slower
*   than the rest). The preset band and trim are the logic's at the corner (below). PFDEN is
*   released half a period after the first REF edge; the detector retimes it on the second P0
*   edge and blanks P8's first edge, which comes just after it, so its first comparison is the
*   third P0 edge against the P8 edge just after it (UP first; see PFDEN below).
*   The run lasts NCYC reference cycles, a count a corner (odtap/presets.py): tracked edges k =
*   0 .. NCYC-2, the last 20 judged (from k = NCYC-21), and NCYC-21 is the edge from which the
*   phase error has settled at that corner from that start, plus 4 as margin. Settling (the
*   phase error within 0.2 ps of the mean of the last 20 from edge k on) measured on this deck
*   run longer from the preset's start (`signoff sim signoff/odtap.toml loop --corner C --at
*   band=B --at trimcode=K --at vinit=V --at ncyc=N`, N = 100 to 150, at 9e86501, ss_hot's at
*   3e78275 with the same circuits; schematic blocks, the line extracted from its layout): from
*   edge 61 at tt, 70 at ss_hot, 38 at ff_cold, 83 at ss_cold, 42 at ff_hot; so NCYC = 86 / 95 /
*   63 / 108 / 67 (odtap/presets.py names each run). On the line before its floor current
*   (e62d188) and the larger loop capacitor (9e86501), the same rule gave 79 / 105 / 66 at tt /
*   ss_hot / ff_cold.
*   Cost: CPU time of the whole `signoff sim signoff/odtap.toml loop --corner C` at 9ad2933 (tt),
*   6a2e33a (ss_hot), 0a4e5fc (ff_cold; each the count of this deck), beside 9 to 12 other
*   simulations on 8 cores: 27.6 / 35.3 / 25.2 minutes. Side by side on 16-cycle runs at tt this
*   deck's cycle costs 15 % less than the deck before it (5b977d0, 120 cycles at every corner),
*   so a corner costs 0.56 / 0.74 / 0.47 of what it did. On the present design a 24-cycle run at
*   tt (--at ncyc=24, at 55ec3b7 with these presets) took 417 s of CPU beside 6 to 9 other
*   simulations, about 0.29 CPU-minutes a cycle, so the five presets' 419 cycles cost about 2
*   CPU-hours a CI run.
*   The static controls (B1:B0, TRIM2:0, COMP, VRST) are DC levels, each through a resistor of a
*   sky130_fd_sc_hd__buf_1's output resistance (a real source impedance that costs nothing while
*   it stays still); PFDEN, which switches, comes through a buf_1. Each tap sample Q0..Q3 drives
*   what a kit flip-flop's D pin presents (the two gates of its input inverter) and 5 fF of wire,
*   and so do the window detector's WLO and WHI (the logic's vwin[0] and vwin[1]); the post script
*   prints how many judged cycles each reads high (wlo_high_cycles, whi_high_cycles).
*   Why: the core sees a driver's impedance and a consumer's input, not the rest of those cells;
*   seven idle buffers and four whole flip-flops were 140 of the harness's 194 transistors (8
*   come back as the D pins' gates); the change costs 12 % less CPU (16-cycle runs at tt side by
*   side) and moves the edges by less than the solver's own tolerance does (note "CI: make check
*   takes 49 minutes", section "The loop bench's cost").
*   CLKOUT drives 200 fF of wire into a sky130_fd_sc_hd__clkbuf_16 loaded by 50 fF.
*   The core has its own supply source (Vcore): power is the core's alone, output wire included;
*   the bench's buffers and the fabric buffer run from Vbench.
*   Reference phase step (benches/loop_bench.py sets step_ps = 300 and step_cycle = the preset's
*   cycle count, so the step comes after the 20 judged cycles, and runs the preset's post cycles
*   more; the model's agreement is judged on its response, odtap/agreement.py; the deck's own
*   defaults, step_ps = 0, leave it out): from REF's rising edge of reference cycle step_cycle on
*   (cycle k's rising edge is at 1 ns + k * tref), every REF edge comes step_ps later. Two pulse sources in series
*   with Vref (Vstr at the rising edges, Vstf at the falling ones) add the difference between the
*   delayed and the undelayed pulse train, which is piecewise linear and exact for any step. At
*   step_ps = 0 both are 0 V throughout and start after the run (step_cycle = 1000), so the bench
*   is unchanged.
* Figures (benches/loop_post.py, from the waveforms this deck writes; its docstring defines
* them): locked (steady phase error and VCTRL over the last 20 reference cycles, and every line
* delay, the k-th P8 edge against the k-th P0 edge, within T/16 of one period), line_delay_periods,
* spe_ps, period_dev_ps, duty_pct, power_mw, ref_spur_dbc, and reader figures.
* This deck prints tap_code: the tap samplers' Q3..Q0 at the run's end (12 = 1100, one period).
* Method: trap, maximum step 6.25 ps (edges are timed), the KLU solver (13% faster here, with
* the same edge times to 0.01 ps on a 16-cycle run at tt). A 12.5 ps maximum step took 37 % less
* CPU on the same 24-cycle run at tt (264 against 417 s), but moved init_error_ps by 4.1 ps
* (169.7 against 165.6), spe_ps by 1.4 ps and det_in_skew_ps by 0.13 ps, so the step stays. Only the vectors that are read are
* saved (.save): every edge time the same to the last digit on a 16-cycle run at tt.
* ------------------------------------------------------------------------------------------
.include circuits/odtap_core.spice

.param tref = 5n
.param ncyc = 86
.param tstop = {ncyc*tref}
* Preset: the band and trim that the logic's search locks for a 200 MHz reference at the corner,
* the VCTRL start (vinit) and the cycle count, set by benches/loop_bench.py from odtap/presets.py
* by the corner's conditions (the runs that chose each preset are named there: band 10 (trim 1)
* at tt, 01 (3) at ss_hot, 11 (0) at ff_cold and ff_hot, 00 (7) at ss_cold; a VCTRL start 0.036,
* 0.065, 0.032, 0.037 and 0.032 V below this bench's lock points, vctrl_lock_v 0.9760, 1.0550,
* 0.8673, 0.8973 and 0.8473 V in the settling runs named above, whose init_error_ps read 165.6,
* 192.4, 222.4, 197.6 and 176.9 ps there). ngspice's .param sees neither the temperature nor the
* process, so the deck holds no table of corners: the defaults below are the typical corner's
* preset, for a run of this deck by hand.
.param band = 2
.param trimcode = 1
.param vinit = 0.94
* COMP: 1 (the default) runs the mismatch-compensated pump, 0 the fallback plain pump with
* mirrored sources (`signoff sim signoff/odtap.toml loop --corner C --at comp=0`, make
* loop-fallback-C); nothing else in the deck changes with it. A 0 is held through the buffer's nfet.
* COMP changed while locked (make loop-comp-switch): COMP goes to 1 - comp a quarter period after
* REF's rising edge of reference cycle compsw1 and comes back to comp a quarter period after that of
* cycle compsw2, each with a 100 ps edge (the logic's register bit changes on its clock, REF / 2).
* Both default to cycle 1000, after any run, where the source is the DC level comp throughout and
* adds no breakpoint inside the run. Its source resistance stays that of the level comp (a
* buf_1's 5.4 kOhm holding a 1, 1.9 kOhm holding a 0) after a change: a real source impedance
* either way, and COMP drives gates only.
.param comp = 1
.param compsw1 = 1000
.param compsw2 = 1000
.param tcsw1 = {1n+compsw1*tref+tref/4}
.param tcsw2 = {1n+compsw2*tref+tref/4}
.param step_ps = 0
.param step_cycle = 1000
.param sstep = {step_ps*1p}
.param sedge = {max(min(sstep, 100p), 1f)}
.param samp = {min(sstep, 100p)/100p}
.param spw = {max(abs(sstep - 100p), 1f)}
.csparam tref = {tref}
.csparam ncyc = {ncyc}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.csparam step_cycle = {step_cycle}
.csparam step_ps = {step_ps}

Vcore vdd 0 {vdd}
Vbench vddb 0 {vdd}

* reference: 100 ps edges, through a kit buffer
Vref refsrc rs1 pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
* the phase step's two correction sources (0 V at step_ps = 0)
Vstr rs1 rs2 pulse(0 {-vdd*samp} {1n+step_cycle*tref} {sedge} {sedge} {spw} {tref})
Vstf rs2 0 pulse(0 {vdd*samp} {1n+tref/2+step_cycle*tref} {sedge} {sedge} {spw} {tref})
Xrefbuf refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2

* preset codes: static levels, each through a resistor of a sky130_fd_sc_hd__buf_1's output
* resistance. The driver's source impedance sets how far the core's gate kickback moves a level
* (a few mV on B0 and B1 each time the line's cells switch); a buffer that never switches still
* costs 4 transistors at every time step, a resistor one linear element. The kit's buf_1 at tt
* (its schematic, an operating point with the output held 10 mV off its level, and .ac at 0.1 to
* 1 GHz): 5.34 kOhm holding a 1 (its pfet), 1.87 kOhm holding a 0 (its nfet), flat with frequency;
* its 0.5 fF of output capacitance is left out.
.param rhi = 5.4k
.param rlo = 1.9k
.param bb0 = {band-2*floor(band/2)}
.param bb1 = {floor(band/2)}
.param bt0 = {trimcode-2*floor(trimcode/2)}
.param bt1 = {floor(trimcode/2)-2*floor(trimcode/4)}
.param bt2 = {floor(trimcode/4)}
Vb0 b0s 0 {vdd*bb0}
Vb1 b1s 0 {vdd*bb1}
Vt0 t0s 0 {vdd*bt0}
Vt1 t1s 0 {vdd*bt1}
Vt2 t2s 0 {vdd*bt2}
Vcomp comps 0 pwl(0 {vdd*comp} {tcsw1} {vdd*comp} {tcsw1+100p} {vdd*(1-comp)} {tcsw2} {vdd*(1-comp)} {tcsw2+100p} {vdd*comp})
Vvrst vrsts 0 0
Rb0 b0s b0 {bb0 > 0.5 ? rhi : rlo}
Rb1 b1s b1 {bb1 > 0.5 ? rhi : rlo}
Rt0 t0s trim0 {bt0 > 0.5 ? rhi : rlo}
Rt1 t1s trim1 {bt1 > 0.5 ? rhi : rlo}
Rt2 t2s trim2 {bt2 > 0.5 ? rhi : rlo}
Rcomp comps comp {comp > 0.5 ? rhi : rlo}
Rvrst vrsts vrst {rlo}
* PFDEN switches once: through a kit buffer, at pfden_t (3.5 ns: half a period after the first REF
* edge at the default tref; a plain number, which --at can set: the PFDEN-release case, make
* loop-pfden, sets it and vinit, the corner's supply, with --at). The detector retimes
* it on P0's next rising edge and blanks P8's edges for its blanking time after that edge
* (odtap_pfd's header, Enable): here the second P0 edge takes it, P8's first edge (a line a
* little over one period, through a line at rest) comes inside the blank, and the first
* comparison is the third P0 edge against the P8 edge just after it (UP first).
.param pfden_t = 3.5n
Ven ens 0 pwl(0 0 {pfden_t} 0 {pfden_t+100p} {vdd})
Xben ens 0 0 vddb vddb pfden sky130_fd_sc_hd__buf_1

Xcore vdd 0 ref b0 b1 trim0 trim1 trim2 comp vrst pfden clkout vctrl p0 p8 q0 q1 q2 q3 wlo whi odtap_core

* the tap samples: each Q into what the D pin of a kit flip-flop (sky130_fd_sc_hd__dfrtp_1, the
* logic's first synchroniser stage) presents, and 5 fF of wire. D's net in the kit's netlist touches
* two gates only, its input inverter (X3 nfet_01v8 0.42/0.15, X23 pfet_01v8_hvt 0.42/0.15, drain
* and source as drawn there, into the latch node a_448_47#); the other 26 devices hang behind it
* and are left out, as the tap-load inverter stands for a consumer on a tap.
Xd0n 0 q0 d0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd0p vddb q0 d0 vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xd1n 0 q1 d1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd1p vddb q1 d1 vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xd2n 0 q2 d2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd2p vddb q2 d2 vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xd3n 0 q3 d3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd3p vddb q3 d3 vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
* the window detector's outputs WLO and WHI, the logic's vwin[0] and vwin[1]: each into a kit
* flip-flop's D-pin devices (the logic's synchroniser, as the tap samples above) and 5 fF of wire
Xdln 0 wlo dl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdlp vddb wlo dl vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xdhn 0 whi dh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdhp vddb whi dh vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cwlo wlo 0 5f
Cwhi whi 0 5f

* the fabric: 200 fF of wire into a clkbuf_16
Cwire clkout 0 200f
Xfab clkout 0 0 vddb vddb fabclk sky130_fd_sc_hd__clkbuf_16
Cfab fabclk 0 50f

* only what the control blocks below and benches/loop_post.py read (every vector is kept otherwise)
.save v(p0) v(p8) v(vctrl) v(clkout) i(vcore) v(vdd) v(q0) v(q1) v(q2) v(q3) v(ref) v(wlo) v(whi)
.save v(xcore.xpfd.ck_u) v(xcore.xpfd.ck_d) v(xcore.up) v(xcore.dn) v(xcore.outc) v(xcore.xpfd.enb)
.save v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
.ic v(vctrl) = {vinit}
.option method=trap klu

.control
tran 6.25p $&tstop 0 6.25p
let i_core = -i(vcore)
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(p0) v(p8) v(vctrl) v(clkout) i_core v(wlo) v(whi)
echo "tref = $&tref" > loop.param
echo "cycles = $&ncyc" >> loop.param
echo "vdd = $&vsupply" >> loop.param
echo "step_cycle = $&step_cycle" >> loop.param
echo "step_ps = $&step_ps" >> loop.param
* the samplers' code at the run's end, Q3 the most significant bit (12 = 1100, a one-period line)
let nq = length(v(q0))
let vhalf = v(vdd)[nq-1]/2
let tapcode = (v(q0)[nq-1] gt vhalf) + 2*(v(q1)[nq-1] gt vhalf) + 4*(v(q2)[nq-1] gt vhalf) + 8*(v(q3)[nq-1] gt vhalf)
echo "tap_code = $&tapcode"
.endc
* ---- waveforms for the reader figures of benches/loop_post.py (the detector's input paths, the
* pump's switch pulses, the taps, the combiner's output, and the detector's enable enb, which
* benches/pfden_release.py reads): loopdiag.txt
.control
set wr_singlescale
set wr_vecnames
wrdata loopdiag.txt v(xcore.xpfd.ck_u) v(xcore.xpfd.ck_d) v(xcore.up) v(xcore.dn) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.outc) v(ref) v(xcore.xpfd.enb)
.endc
.end
