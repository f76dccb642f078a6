odtap_vcdl mismatch bench: tap spacing of the locked line, one mismatch sample a run
* ------------------------------------------------------------------------------------------
* What it measures
*   The line alone, driven and loaded as in the line bench (benches/line.sp) and so as in the
*   loop: REF is 200 MHz from a pulse with 100 ps edges through sky130_fd_sc_hd__buf_2; every tap
*   P0..P8 drives three tap-load inverters (each loaded by what a like inverter's input presents,
*   CTLI below) and 4 fF of wire; IREF sinks from a copy of odtap_cp's reference diode; the
*   line's supply VDDL is apart from that of the loads and the buffer (VDDX); VCTRL is an ideal
*   source (bench only). The band is chosen in the run at the corner (Method, Band), untrimmed:
*   the cells have no trim of their own. A run is one sample of the
*   kit's mismatch models (signoff sets the switch and the seed); the nominal run (no mismatch)
*   prints the same figures.
*   Each sample finds its own lock point, the VCTRL at which one edge crosses the line in exactly
*   one reference period (D = t(P8 rise) - t(P0 rise) = 5 ns), since the loop would lock it there;
*   the taps are then timed on that edge. Only odtap_vcdl's ports (P0..P8, VCTRL) are probed, so
*   the bench reads an extracted line the same way.
*
* Method
*   Transients with VCTRL held constant by a DC source, set between runs by alter (the run keeps its
*   mismatch). In each, the reference starts high (as in the line bench, so no floating
*   band-capacitor plate is pulled below ground), first rises at 3.0 ns, and the edge launched by
*   its fourth rise (18 ns) is timed: P0's first rise after 18 ns, then each P[k]'s first rise after
*   P[k-1]'s (an edge followed tap by tap, not counted: at lock P8's previous edge comes with P0's,
*   the note "Mismatch bench: at lock, P8's previous edge comes with P0's"). Three reference cycles
*   settle the bias (VBN's decoupling puts its pole near 30-50 MHz): in scratch ngspice runs of this
*   set-up at a6bf636 (45 ns, VCTRL held at the line bench's lock VCTRL below), D of the edges
*   launched at 13, 18 and 23 ns differed by under 0.3 ps at tt and at ss_hot (on the drawn line,
*   sample 1 at tt held at its lock VCTRL, a scratch run at 5b977d0: the edges launched at 8 and
*   13 ns gave D 3.72 and 0.58 ps short of the 18 ns edge's, so the 18 ns edge stays). The
*   spacing error settles with D: scratch runs of the run.sp that signoff wrote at ae4106d (its
*   control section replaced; one 44 ns transient at the sample's lock VCTRL, every edge from
*   3 ns on timed), the drawn line:
*     launched at (ns)              3       8       13      18      23      28      33      38
*     tt seed 11, 0.823592 V
*       D - 5 ns (ps)           -20.79   -3.61   -0.56    0.02    0.08    0.03   -0.03   -0.09
*       spacing error (ps)      13.581  14.638  14.760  14.778  14.780  14.776  14.784  14.781
*     ss_hot seed 2, 0.794366 V
*       D - 5 ns (ps)           -19.54   -3.81   -0.79   -0.02    0.09    0.01   -0.14   -0.28
*       spacing error (ps)      13.323  12.571  12.739  12.793  12.819  12.819  12.818  12.815
*   so the bias is still moving under the 13 ns edge (the figure 0.02 / 0.08 ps low), and a run
*   cannot end sooner by timing it; the 18 ns edge is the first whose D is within 0.1 ps of the
*   later ones', its figure within their spread (+-0.004 ps) at tt and 0.025 ps under them at
*   ss_hot. A run ends at 24.5 ns, 0.75 ns past P8's rise at lock (23.75 ns at tt, 23.79 ns at
*   ss_hot, the scratch runs at a6bf636), so for any D up to about 5.7 ns (25 ns before: the
*   time points up to 24.5 ns, and so the edges, are the same). trap, 5 ps print step, at most
*   6.25 ps a step (800 a reference cycle), KLU, as the line bench.
*   Band: the band whose 200 MHz lock lies nearest the middle of VCTRL's window (0.85 V, the
*   middle of odtap_cp's 0.50..1.20 V), the line bench's rule for its operating band (the lock
*   farthest from the held window's nearer end; the held window's middle lies within 5 mV of
*   0.85 V at tt, ss_hot and ff_cold). On the line with its floor current (e62d188 on) this is
*   not the band that the logic's search takes at 200 MHz at tt (01 here, 10 there) and ss_hot
*   (00 here, 01 there): the line bench's header, and signoff/pending. The band is
*   taken on the sample's own line with no table of corners
*   or supplies: coarse probes, transients of 18.5 ns at a 25 ps maximum step (the line's D
*   within about 0.5 % of the 6.25 ps one; the tables in notes/ci-run-time.md), time the edge
*   of REF's second rise (8 ns) at VCTRL = 0.85 V, band by band from 01 towards the period (up
*   while D falls short of it, down while D reaches it) until D crosses the period or the bands
*   end; of the two bands about the crossing, the one whose D lies nearer the period on a log
*   scale (|ln(D / T)|: D falls about exponentially with VCTRL near the
*   lock, so that band's lock lies nearer 0.85 V). A second probe in that band, where a
*   log-slope of -1.2 /V would put its lock (20 to 150 mV from 0.85 V; the probes of seed 1 at
*   tt gave -1.25 /V for band 01 and -1.47 /V for band 11 over 0.75..0.85 V), gives D's
*   log-slope between the two.
*   Search: the first transient is at the VCTRL where that log-linear D meets the period; the
*   next is a Newton step with that line's slope, then secant steps on the last two transients,
*   each step at most 0.1 V and VCTRL kept within 0.35..1.45 V. At most NIT = 6 transients (a
*   count); the search stops early once |D - 5 ns| < 1 ps (TOL). The figures come from the
*   transient nearest 5 ns. (Before, the band, the first VCTRL and the first slope came from
*   brace expressions on the supply, B1:B0 = 01 / 00 and 0.8196 / 0.7830 V at 1.80 / 1.71 V:
*   a table of two corners, which took ff at 125 C for tt, and ss at -40 C for ss at 125 C.)
*   At 150 MHz the same, cheaper, for the reader: the band by the probes' D against 6.67 ns (the
*   probes run at 200 MHz, from the 200 MHz band: D at a given VCTRL moves by about 0.5 % with
*   the reference's period, which the band's choice does not feel), its second probe and first
*   VCTRL aimed at the period over the ratio of the 200 MHz search's first transient's D to the
*   coarse line's there; transients of two settling cycles (the edge of REF's third rise, 17.17
*   ns, 13.3 ns after the first: at 200 MHz the 13 ns edge read the figure 0.02 / 0.08 ps low at
*   tt / ss_hot, above), 25.3 ns long; at most 4, stopping once |D - 6.67 ns| < 3 ps (TOL150,
*   which moves the figure by 0.05 ps at most).
*   TOL: the figure is not D's scaling alone (which would move it by r/D of itself, 0.003 ps for
*   a 1 ps residual r): each cell's delay gain differs by mismatch, so the pattern itself moves
*   with VCTRL. Measured, the drawn line: tt seed 11 (the largest figure of the 20), transients at
*   residuals -7.85, -3.93, -2.00, -0.98, 0.02, 0.99, 1.97, 3.92, 7.89 ps gave 14.7912, 14.7912,
*   14.7900, 14.7825, 14.7775, 14.7662, 14.7638, 14.7600, 14.7938 ps (scratch run of the run.sp
*   that signoff wrote at ae4106d, its control section replaced); each transient's own figure in
*   the logs of `signoff sim signoff/odtap.toml mismatch --corner C --samples 4 -j 2` at ae4106d
*   (build/run-before-tt4, build/run-before-ss4), second transient against third:
*     corner seed   residual (ps)    figure (ps)          moved
*     tt     1      -2.92 / -0.14    4.8950 / 4.8575      +0.0375 (first against second)
*     tt     2       0.87 /  0.04    7.2312 / 7.2450      -0.0138
*     tt     3       0.48 /  0.01    8.7800 / 8.7788      +0.0012
*     tt     4       0.63 /  0.01    7.1712 / 7.1687      +0.0025
*     ss_hot 2      -0.79 / -0.02   12.7987 / 12.7925     +0.0062
*     ss_hot 3      -0.42 / -0.01    7.4925 / 7.4912      +0.0013
*     ss_hot 4      -0.44 / -0.01    6.5350 / 6.5312      +0.0038
*   So the figure moves by up to 0.017 ps per ps of residual near lock (tt seed 2; 0.012 for seed
*   11 between 0.02 and 0.99 ps): a 1 ps TOL keeps each of these samples' figures within 0.02 ps
*   of its value at D = 5 ns, 2 ps would not (tt seed 1: 0.0375 ps at 2.78 ps). Under that lies
*   a floor that no TOL removes: two transients a few tenths of a millivolt apart place the
*   crossings differently on the 6.25 ps steps, so their figures differ by up to about 0.02 ps
*   even when both residuals are under 0.25 ps (tt seed 19: 4.6100 ps at -0.16 ps, 4.5888 ps at
*   +0.23 ps, the record runs below), while one run's settled edges agree within 0.004 ps. The
*   loop itself holds the line 3.9 / 5.6 ps off 5 ns (its static phase error, tt / ss_hot, the
*   loop bench), so 1 ps is well inside what the locked line sees.
*
* Figures (the transient nearest D = T, T = 5 ns; hop k = t(P[k]) - t(P[k-1]) of the one edge):
*   tap_spacing_err_ps   max over k = 1..8 of |hop k - D/8|, D = t(P8) - t(P0) of that edge:
*                        the largest adjacent-tap spacing error, untrimmed (the row tap_spacing
*                        takes mean + 3 sigma over the samples)
*   hop1_ps .. hop8_ps   each hop, ps
*   lock_vctrl_v         VCTRL of that transient, V
*   lock_delay_ns        D, ns
*   lock_residual_ps     D - 5 ns, ps (the search's residual)
*   lock_converged       1 when |D - 5 ns| < TOL (1 ps) was reached
*   search_transients    transients run
*   lock_band            the band (B1:B0 as a number, 0..3) chosen for 200 MHz
*   tap_spacing_err_150_ps, hop1_150_ps .. hop8_150_ps, lock_band_150, lock_vctrl_150_v,
*   lock_delay_150_ns, lock_residual_150_ps, lock_converged_150, search_transients_150
*                        the same with a 150 MHz reference (period 6.67 ns, D against it; for the
*                        reader: no row reads them)
*   probe_transients     the coarse band probes run (both references)
* Figures of record, the drawn line (signoff/odtap.toml simulates odtap_vcdl's extracted netlist):
* the CI run at b0669aa (`.ci/run` on a clean clone; `signoff run signoff/odtap.toml`, seeds
* 1..20; no nominal run in that record):
*                                        tt (band 01)        ss_hot (band 00)
*   tap_spacing_err_ps, mean             8.53                8.86
*   tap_spacing_err_ps, sigma            2.64                2.98
*   mean + 3 sigma (the row, max 25)     16.45               17.80
*   tap_spacing_err_ps, the 20 samples   4.65 .. 14.74       4.57 .. 14.93
*   sigma of each hop (hop1..hop8)       3.8 .. 5.7 ps       4.1 .. 5.8 ps
*   lock_vctrl_v, the 20 samples         0.8085 .. 0.8307    0.7716 .. 0.7944
*   |lock_residual_ps|, largest          0.14                0.19
*   search_transients, samples           2 .. 3              1 .. 3
* This deck at cc03f79 (`signoff sim signoff/odtap.toml mismatch --corner C --samples 20 -j 1`,
* build/run-mm-tt and build/run-mm-ss_hot; seeds 1..20, the drawn line):
*                                        tt (band 01)        ss_hot (band 00)
*   tap_spacing_err_ps, mean             8.55                8.89
*   tap_spacing_err_ps, sigma            2.63                2.98
*   mean + 3 sigma (the row, max 25)     16.43               17.84
*   tap_spacing_err_ps, the 20 samples   4.61 .. 14.78       4.54 .. 14.96
*   sigma of each hop (hop1..hop8)       3.8 .. 5.7 ps       4.1 .. 5.8 ps
*   lock_vctrl_v, the 20 samples         0.8084 .. 0.8306    0.7714 .. 0.7944
*   |lock_residual_ps|, largest          0.17                0.18
*   search_transients, samples (sum)     2 .. 3 (55)         1 .. 3 (51)
* This deck (TOL 1 ps, tt's fitted first slope) at 53e451c, `signoff sim signoff/odtap.toml
* mismatch --corner tt --samples 20 -j 2 --out build/run-after-tt20` (seeds 1..20, the drawn
* line), against the CI run at cedcbec (the deck before, TOL 0.2 ps):
*                                        tt, this deck       tt, at cedcbec
*   tap_spacing_err_ps, mean             8.553               8.553
*   tap_spacing_err_ps, sigma            2.629               2.626
*   mean + 3 sigma (the row, max 25)     16.440              16.431
*   tap_spacing_err_ps, the 20 samples   4.589 .. 14.776     4.610 .. 14.778
*   each sample against cedcbec's        -0.021 .. +0.016 ps (18 of 20 within 0.0125; seed 9
*                                        +0.016 at a 0.75 ps residual, seed 19 -0.021)
*   |lock_residual_ps|, largest          0.99                0.17
*   search_transients, samples (sum)     2 (40)              2 .. 3 (55)
*   CPU of the whole command             1741 s (43.5 s a transient, a load of about 6 on 8 cores)
* At ss_hot the search is the same up to its stop (gcurv 0 there), so each sample takes the
* transients of the CI run at cedcbec up to the first under 1 ps: 39 in all (51 there), sample 20
* one, the rest two; its 20 samples were not rerun (seeds 1-4 in build/run-after-ss4: 6.4475,
* 12.7987, 7.4925, 6.5350 ps against 6.4475, 12.7925, 7.4912, 6.5312 ps).
* Each sample moves by up to about 0.2 ps from the record's (seeds 1-3 at tt: 5.04, 7.05, 8.85
* before, 4.86, 7.25, 8.78 ps here): the tap-load inverters left draw other mismatch numbers
* since the second inverters' draws are gone.
* Cost: a sample took 119.6 s of CPU on average at tt (43.5 s a transient) and 101.6 s at
* ss_hot in those runs, on this machine beside other runs (a load of 8 to 10 on 8 cores); seed 1
* at tt took 167.5 s before (three transients of the deck at 5b977d0, 25 ns each, the loads'
* second inverters of transistors) and 132.9 s with these loads alone (scratch runs of the
* run.sp that signoff wrote). The note "CI: make check takes 49 minutes (64 before), over its
* 30", section "The pump and mismatch benches' cost", has the runs.
* Nominal runs (no mismatch) at 18ed273, when tt's band was 10: tap_spacing_err_ps 1.10 (tt) and
* 1.02 ps (ss_hot, 0.7814 V). The schematic line (8ea0ef8, band 01, before the drawing) gave
* 20.40 / 20.89 ps (mean 9.64 / 10.69, sigma 3.59 / 3.40); the drawn cell's I1 at l = 0.15 keeps
* I1's gate area, so the spread is of the same size.
* This deck at 4ee9cd1 against main's at ffb9e12 (`signoff sim signoff/odtap.toml mismatch
* --corner tt --samples 2 -j 1`, seeds 1 and 2, the drawn line; signoff takes no --samples 1;
* run folders /work/runs/linebench/fin-mm-tt2 and base-mm-tt2):
*                                        this deck              main's deck
*   band (lock_band)                     01, 01                 01, 01 (preset by the supply)
*   tap_spacing_err_ps                   4.8563, 7.2462         4.8525, 7.2388
*   lock_vctrl_v                         0.819056, 0.829735     0.819104, 0.829752
*   lock_residual_ps                     0.27, 0.35             -0.02, 0.25
*   probes + search transients           3 + 2, 3 + 2           0 + 2, 0 + 2
*   tap_spacing_err_150_ps (band 11)     7.73, 7.87             -
*   150 MHz probes + transients          2 + 2, 2 + 2           -
*   CPU of the whole command             463 s                  213 s
* So each sample's 200 MHz figure moves by 0.004 and 0.007 ps (two searches stopping at other
* VCTRLs under 1 ps: the floor that the TOL paragraph gives). The 125 s more a sample split by
* the transients' lengths and steps: the three 200 MHz probes (18.5 ns at 25 ps) about 15 s, the
* 150 MHz figure about 110 s (two probes and two transients of 25.3 ns): 117 % more CPU in all,
* about 14 % without the 150 MHz figure. Its first transient already
* lay within 21 and 17 ps of 6.67 ns, and its figure within 0.015 and 0.056 ps of the second's: a
* TOL150 of 25 ps would save one transient a sample (about 45 s) for a figure within about 0.4 ps
* (0.017 ps per ps of residual).
* Every measure is preset to -1 and checked, and each hop must be positive and under half a
* period (a longer one means an edge was lost): otherwise the deck prints measure_failures and
* exits with an error, so no figure is printed from a failed measure.
* The supply is {vdd}; models, .temp, the seed and the cells come from the sign-off header.
* ------------------------------------------------------------------------------------------
.option method=trap klu

* tap-load inverter (the combiner's and the detector's input), its output driving a similar
* inverter as in the line bench; here that second inverter is the capacitance its input presents,
* CTLI: the charge a full swing draws into a tap-load inverter's input over VDD, 2.48 fF at tt and
* 2.49 fF at ss_hot (the same with its output open or driving a like inverter; scratch transients
* of the kit's models, 100 ps input ramps, at 5b977d0). The tap itself still drives three tap-load
* inverters of transistors (their gates and Miller capacitance), as in the loop.
.param ctli = 2.48f
.subckt tli VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tli
.subckt tapload VDD VSS A
X1 VDD VSS A Y tli
CY Y VSS {ctli}
.ends tapload

.param tref = 5n
* the band and the first VCTRL are chosen in the run (the control section; the header's Method):
* these are only the values before the first transient
.param bit0 = 0
.param bit1 = 0
.csparam tref = {tref}
.csparam vddc = {vdd}

* the line's own supply and the loads' supply
VDDL vddl 0 {vdd}
VDDX vddx 0 {vdd}
VB0 b0 0 {bit0*vdd}
VB1 b1 0 {bit1*vdd}
* VCTRL: held constant in each transient, set by alter between them
VC vc 0 dc 0.85
* reference: 200 MHz, 100 ps edges, through a kit buffer; it starts high, falls at 0.5 ns and
* first rises at 3.0 ns
VR rin 0 pulse({vdd} 0 0.5n 100p 100p 2.4n {tref})
XBUF rin 0 0 vddx vddx ref sky130_fd_sc_hd__buf_2
XDUT vddl 0 vc b0 b1 ref p0 p1 p2 p3 p4 p5 p6 p7 p8 iref odtap_vcdl
* IREF: the pump's reference diode (odtap_cp's MPB) on the loads' supply, with odtap_core's wire
VIREF irefm iref 0
XLR irefm irefm vddx vddx sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
CLR iref 0 2f
* every tap P0..P8 as in odtap_core: three tap-load inverters and 4 fF of wire (odtap_core's
* CW_P*, 40 um); P8 also drives the dummy cell inside odtap_vcdl
XLC0 vddx 0 p0 tapload
XLD0 vddx 0 p0 tapload
XLS0 vddx 0 p0 tapload
CW0 p0 0 4f
XLC1 vddx 0 p1 tapload
XLD1 vddx 0 p1 tapload
XLS1 vddx 0 p1 tapload
CW1 p1 0 4f
XLC2 vddx 0 p2 tapload
XLD2 vddx 0 p2 tapload
XLS2 vddx 0 p2 tapload
CW2 p2 0 4f
XLC3 vddx 0 p3 tapload
XLD3 vddx 0 p3 tapload
XLS3 vddx 0 p3 tapload
CW3 p3 0 4f
XLC4 vddx 0 p4 tapload
XLD4 vddx 0 p4 tapload
XLS4 vddx 0 p4 tapload
CW4 p4 0 4f
XLC5 vddx 0 p5 tapload
XLD5 vddx 0 p5 tapload
XLS5 vddx 0 p5 tapload
CW5 p5 0 4f
XLC6 vddx 0 p6 tapload
XLD6 vddx 0 p6 tapload
XLS6 vddx 0 p6 tapload
CW6 p6 0 4f
XLC7 vddx 0 p7 tapload
XLD7 vddx 0 p7 tapload
XLS7 vddx 0 p7 tapload
CW7 p7 0 4f
XLC8 vddx 0 p8 tapload
XLD8 vddx 0 p8 tapload
XLS8 vddx 0 p8 tapload
CW8 p8 0 4f

.control
* vectors made before the first analysis live in the constants plot and keep their values
* across the transients; measures are made in each transient's own plot. The header's Method
* gives the steps: band probes (coarse), the search (fine), at 200 MHz and then at 150 MHz.
let vmid = 0.85
let lzero = -1.2
let vh = vddc/2
let vmin = 0.35
let vmax = 1.45
let dvmax = 0.1
* TOL: the header's Method says why 1 ps
let tol = 1e-12
* the 150 MHz figure's stop (no row reads it): 3 ps, which moves it by 0.05 ps at most
let tol150 = 3e-12
let tolr = 1e-12
let nset = 3
let wdir = 0
let dprobe = vector(4)*0
let nprobe = 0
let kcf = 1
let band200 = 0
let bad = 0
let r = 0
let per = 5n
let pw = 2.4n
let tfirst = 3n
let tstop = 0
let tl = 0
let tq = -1
let tt = vector(9)
let tbest = vector(9)
let kk = 0
let tprev = 0
let hop = 0
let dcur = 0
let resid = 0
let dres = 0
let err = 0
let eh = 0
let derr = 0
let hps = 0
let b = 0
let bc = 0
let stage = 0
let pb = 0
let pv = 0
let d1 = 0
let d2 = 0
let v2 = 0
let lslope = 0
let tgt = 0
let vcur = 0
let vprev = 0
let dprev = 0
let slope = 0
let dv = 0
let best = 1
let ibest = -1
let vbest = 0
let dbest = 0
let done = 0
let nrun = 0
let nit = 6
let lv = 0
let ea = 0
let eb = 0
let tref_r = 5n
let known = 0
let ddn = 0
let tse = 0
let lock_delay_ns = 0
let lock_residual_ps = 0
save p0 p1 p2 p3 p4 p5 p6 p7 p8
while r < 2
  if r eq 0
    let tref_r = 5n
    let nit = 6
    let tolr = tol
    let nset = 3
    let b = 1
    set sfx = ""
  else
    let tref_r = 20n/3
    let nit = 4
    let tolr = tol150
    let nset = 2
    let b = band200
    set sfx = "_150"
  end
  * ---- band probes: coarse transients (25 ps maximum step, 200 MHz) at VCTRL = vmid, from band
  * b (01 at 200 MHz, the 200 MHz band at 150 MHz) towards the period, up while D falls short
  * of it and down while D reaches it, until D crosses the period or the last band (stage 0);
  * of the two bands about the crossing, the one whose D lies nearer the period on a log
  * scale; then a second point in that band near its lock (stage 2)
  let stage = 0
  let wdir = 0
  while stage < 3
    if stage eq 0
      let pb = b
      let pv = vmid
    end
    if stage eq 2
      * the second point where a log-slope of lzero would put the lock, 20 to 150 mV from vmid
      let pb = bc
      let dv = ln(tref_r/(kcf*dprobe[bc]))/lzero
      if abs(dv) < 0.02
        let dv = 0.02
        if dprobe[bc] < tref_r/kcf
          let dv = -0.02
        end
      end
      if dv > 0.15
        let dv = 0.15
      end
      if dv < -0.15
        let dv = -0.15
      end
      let pv = vmid + dv
    end
    let known = 0
    if stage < 2
      if dprobe[pb] > 0
        let known = 1
        let dcur = dprobe[pb]
      end
    end
    if known eq 0
      let per = 5n
      let pw = per/2 - 0.1n
      let tfirst = 0.6n + pw
      alter @vr[pulse] = [ $&vddc 0 5e-10 1e-10 1e-10 $&pw $&per ]
      let lv = (pb - 2*floor(pb/2))*vddc
      alter vb0 dc = $&lv
      let lv = floor(pb/2)*vddc
      alter vb1 dc = $&lv
      alter vc dc = $&pv
      let tstop = tfirst + 0.5n + 3*per
      tran 5p $&tstop 0 25p
      let nprobe = nprobe + 1
      let tl = tfirst + per - 0.2n
      let tq = -1
      meas tran tq when v(p0)=$&vh rise=1 td=$&tl > /dev/null
      if tq < 0
        let bad = bad + 1
        break
      end
      let tt[0] = tq
      let kk = 1
      while kk < 9
        set kn = "$&kk"
        let tprev = tt[kk-1]
        let tq = -1
        meas tran tq when v(p{$kn})=$&vh rise=1 td=$&tprev > /dev/null
        if tq < 0
          let bad = bad + 1
          break
        end
        let hop = tq - tt[kk-1]
        if hop <= 0 | hop >= per/2
          let bad = bad + 1
          break
        end
        let tt[kk] = tq
        let kk = kk + 1
      end
      if bad > 0
        break
      end
      let dcur = tt[8] - tt[0]
      let ddn = floor(1e15*dcur + 0.5)/1000
      echo "probe $&nprobe: band $&pb, VCTRL $&pv V, D $&ddn ps (coarse)"
      if stage < 2
        let dprobe[pb] = dcur
      end
    end
    if stage eq 0
      if wdir eq 0
        let wdir = 1
        if dprobe[b] >= tref_r
          let wdir = -1
        end
      end
      let stage = 2
      let bc = b
      if wdir > 0
        if dprobe[b] >= tref_r
          * b reaches the period at vmid, b - 1 does not: the nearer on a log scale
          let ea = abs(ln(dprobe[b]/tref_r))
          let eb = abs(ln(dprobe[b-1]/tref_r))
          if eb < ea
            let bc = b - 1
          end
        else
          if b < 3
            let stage = 0
            let b = b + 1
          end
        end
      else
        if dprobe[b] < tref_r
          * b falls short of the period at vmid, b + 1 reaches it
          let ea = abs(ln(dprobe[b]/tref_r))
          let eb = abs(ln(dprobe[b+1]/tref_r))
          if eb < ea
            let bc = b + 1
          end
        else
          if b > 0
            let stage = 0
            let b = b - 1
          end
        end
      end
    else
      let v2 = pv
      let d2 = dcur
      let stage = 3
    end
  end
  if bad > 0
    break
  end
  if r eq 0
    let band200 = bc
  end
  * ---- the search in band bc at the reference's own period: the first VCTRL from the two
  * coarse points (D log-linear in VCTRL, aimed at the period over kcf, the 200 MHz search's
  * fine/coarse ratio), Newton with that line's slope, then secant steps; at most nit
  * transients, stop once |D - T| < tol
  let d1 = dprobe[bc]
  let lslope = ln(d2/d1)/(v2 - vmid)
  let tgt = tref_r/kcf
  let vcur = vmid + ln(tgt/d1)/lslope
  if vcur > vmax
    let vcur = vmax
  end
  if vcur < vmin
    let vcur = vmin
  end
  let per = tref_r
  let pw = per/2 - 0.1n
  let tfirst = 0.6n + pw
  alter @vr[pulse] = [ $&vddc 0 5e-10 1e-10 1e-10 $&pw $&per ]
  let lv = (bc - 2*floor(bc/2))*vddc
  alter vb0 dc = $&lv
  let lv = floor(bc/2)*vddc
  alter vb1 dc = $&lv
  let tl = tfirst + nset*per
  let tstop = tl + per + 1.5n
  let nrun = 0
  let best = 1
  let ibest = -1
  let done = 0
  let vprev = 0
  let dprev = 0
  let slope = tref_r*lslope
  while nrun < nit
    alter vc dc = $&vcur
    tran 5p $&tstop 0 6.25p
    let nrun = nrun + 1
    let tq = -1
    meas tran tq when v(p0)=$&vh rise=1 td=$&tl > /dev/null
    if tq < 0
      let bad = bad + 1
      break
    end
    let tt[0] = tq
    let kk = 1
    while kk < 9
      set kn = "$&kk"
      let tprev = tt[kk-1]
      let tq = -1
      meas tran tq when v(p{$kn})=$&vh rise=1 td=$&tprev > /dev/null
      if tq < 0
        let bad = bad + 1
        break
      end
      let hop = tq - tt[kk-1]
      if hop <= 0 | hop >= per/2
        let bad = bad + 1
        break
      end
      let tt[kk] = tq
      let kk = kk + 1
    end
    if bad > 0
      break
    end
    let dcur = tt[8] - tt[0]
    let resid = dcur - tref_r
    let dres = floor(1e15*resid + 0.5)/1000
    * this transient's own spacing error (the figure's definition on its edge), for the log
    let err = 0
    let kk = 1
    while kk < 9
      let eh = abs(tt[kk] - tt[kk-1] - dcur/8)
      if eh > err
        let err = eh
      end
      let kk = kk + 1
    end
    let derr = floor(1e16*err + 0.5)/10000
    echo "transient $&nrun (period $&per s, band $&bc): VCTRL $&vcur V, residual $&dres ps, spacing error $&derr ps"
    if nrun eq 1
      if r eq 0
        let kcf = dcur/(d1*exp(lslope*(vcur - vmid)))
      end
    end
    if abs(resid) < best
      let best = abs(resid)
      let ibest = nrun
      let vbest = vcur
      let dbest = dcur
      let tbest = tt
    end
    if abs(resid) < tolr
      let done = 1
      break
    end
    * secant slope from the last two transients once there are two; the coarse line's before,
    * and that should the secant not come out negative (D falls as VCTRL rises)
    if nrun > 1
      if abs(vcur - vprev) > 1e-7
        let slope = (dcur - dprev)/(vcur - vprev)
      end
    end
    if slope >= 0
      let slope = tref_r*lslope
    end
    let dv = -resid/slope
    if dv > dvmax
      let dv = dvmax
    end
    if dv < -dvmax
      let dv = -dvmax
    end
    let vprev = vcur
    let dprev = dcur
    let vcur = vcur + dv
    if vcur > vmax
      let vcur = vmax
    end
    if vcur < vmin
      let vcur = vmin
    end
  end
  if bad > 0
    break
  end
  let err = 0
  let kk = 1
  while kk < 9
    let hop = tbest[kk] - tbest[kk-1]
    let eh = abs(hop - dbest/8)
    if eh > err
      let err = eh
    end
    let hps = 1e12*hop
    set kn = "$&kk"
    echo "hop{$kn}{$sfx}_ps = $&hps"
    let kk = kk + 1
  end
  let tse = 1e12*err
  let lock_delay_ns = 1e9*dbest
  * rounded to 1 fs: the measured times carry round-off far below that
  let lock_residual_ps = floor(1e15*(dbest - tref_r) + 0.5)/1000
  echo "tap_spacing_err{$sfx}_ps = $&tse"
  echo "lock_band{$sfx} = $&bc"
  echo "lock_vctrl{$sfx}_v = $&vbest"
  echo "lock_delay{$sfx}_ns = $&lock_delay_ns"
  echo "lock_residual{$sfx}_ps = $&lock_residual_ps"
  echo "lock_converged{$sfx} = $&done"
  echo "search_transients{$sfx} = $&nrun"
  let r = r + 1
end
if bad > 0
  echo "measure_failures = $&bad"
  quit 1
end
echo "probe_transients = $&nprobe"
.endc
.end
