odtap_tapsamp bench: lock codes on the real line, setup and hold, settling near the flip point
* ------------------------------------------------------------------------------------------
* Models, .temp, {vdd} and the kit's cells come from the sign-off header (one corner a run).
*
* Circuit
*   XDUT, odtap_vcdl, with REF a pulse (100 ps edges) through sky130_fd_sc_hd__buf_2 and VCTRL,
*   B0 and B1 from ideal bench sources (bench only); IREF into a copy of the pump's reference
*   diode. Its taps are loaded as in odtap_core (every tap a tap load for the combiner or its
*   dummy, one for the detector or its dummy, 4 fF of wire) and as the samplers need: XS, the block under test, on P0 (CK) and P1 P3 P5 P7 (D0..D3), and one dummy
*   (sdummy, a copy of a sampler input's first stages) each on P2 P4 P6 P8, which gives every
*   tap P1..P8 the same load. A tap load is the tap-load inverter (nfet 0.65 / pfet 1.3,
*   l = 0.15) driving a second one. Each Q drives the D pin of a sky130_fd_sc_hd__dfrtp_1 (the
*   logic's first synchroniser flip-flop) and 5 fF of wire.
*   XT, a second odtap_tapsamp with the same loads, has its own CK and D0..D3, each from a pulse
*   (100 ps edges) through its own sky130_fd_sc_hd__buf_2. .ic sets XT's output latches to the
*   old values (Q0, Q1 low; Q2, Q3 high) at each run's operating point, taken with CK low.
*
* Part 1, setup and hold (REF held high: the line at rest). Each run has one CK edge of XT,
*   0.5 ns into the run at the source, followed by the high phase of a 200 MHz clock; the
*   outputs are read at the run's end, 3.0 ns (2.4 ns after CK's edge at the pin). D0 and D1
*   rise (old 0, new 1) and D2 and D3 fall (old 1, new 0) at source offsets s from CK's source
*   edge. The first run puts D0 and D2 at
*   s = -300 ps and D1 and D3 at +500 ps, which must give the new and the old value. Each later
*   run puts the two inputs of a polarity at the thirds of that polarity's interval, so each run
*   cuts it to a third (nine runs: 800 ps / 3^9 = 41 fs). The skew of a test is measured at the
*   sampler's pins, t(D) - t(CK) at VDD/2; the flip point of a polarity is the mean of the
*   measured skews at the two ends of its last interval.
*   Settling: in every run, the time from CK's edge (VDD/2 at the pin) to the last instant at
*   which a Q lies more than 10 % of VDD from its level at the run's end. Its largest value
*   comes from the runs nearest the flip point, where the latch starts nearly balanced.
*
* Part 2, the codes on the line. One transient a setting, from the operating point with REF
*   high; REF falls at 0.5 ns, and its period is T. D is t(P8 rise 2) - t(P0 rise 2) (the first
*   edge runs about 30 ps apart from the steady ones). Q3:0 is read 200 ps before P0's rises
*   n0+1 and n0+2, that is the samples taken at rises n0 and n0+1, when every sampled tap
*   carries the running reference (n0 >= ceil(7 D / 8 T) + 1, checked after each run).
*     min delay    band 01 (the loop's preset band), VCTRL = VDD (where the pump's VRST puts
*                  it at start-up), T = 5 ns, n0 = 2
*     max delay    band 11, VCTRL = 0 V (the line stuck at its maximum: VCTRL pulled to VSS),
*                  T = 5 ns, n0 = 4
*     two periods  band 11, VCTRL = 0 V, n0 = 3, T = half the max-delay run's D; when that run
*                  gives |D/T - 2| >= 0.01 (D moves a little with T at this setting), once more
*                  with T = half its D. At ff_cold no setting reaches 2T at 200 MHz, and the
*                  code depends on D / T alone, so the reference period is set to the line
*     one period   band 01, T = 5 ns, n0 = 2: VCTRL from 0.70 V, then one step with an
*                  assumed slope of 1/D (1.2/T a volt), then the secant method on 1/D - 1/T
*                  through the last two runs, kept in the window 0.50..1.20 V, until
*                  |D - T| < 25 ps (at most six runs; the run nearest T is the one printed). A
*                  search run whose D is too long for n0 = 2 gives code -2 and steers the
*                  search only
*
* Figures ("name = number", one a line)
*   code_one_period, code_two_period, code_min_delay, code_max_delay
*                 Q3:0 as an integer (Q3 the most significant bit); -1 when the two reads of
*                 the setting differ, -2 when the run was too short to read it
*   dt_one_period, dt_two_period, dt_min_delay, dt_max_delay   D / T of those runs
*   d_one_period_ns, d_max_delay_ns, d_min_delay_ns, d_two_period_ns   D of those runs, ns
*   vctrl_one_period_v   VCTRL of the one-period run
*   ref_two_period_mhz   1 / T of the two-period run
*   model_<case>  the model's code for that run's D / T: Q_i = 1 when (k_i D / 8) mod T lies in
*                 (T/2, T], k_i = 1, 3, 5, 7 (50 % duty, sampling at CK's edge)
*   edge_ps_<case>  distance from CK's edge to the nearest edge of a sampled tap in that model,
*                 ps (a code may differ from the model's only where this is inside the aperture)
*   codes_model_mismatch   number of cases whose code differs from the model's, among those
*                 with edge_ps over 50 ps; 0 is right
*   codes_distinct  1 when the one-period code differs from the two-period and the max-delay
*                 codes (the harmonic cases that the false-lock guard must tell from lock; the
*                 min-delay case may read 1100 where the line's minimum is over 0.8 T)
*   q_full        1 when every Q at every read lies within 10 % of VDD of a rail
*   power_uw      XS's mean supply power over one period of the one-period run (between reads)
*   flip_rise_ps, flip_fall_ps   skew t(D) - t(CK) at the flip point, rising and falling data
*   setup_ps      largest of -flip_rise_ps and -flip_fall_ps: how long before CK's edge data must
*                 arrive to be taken (negative: it may arrive that long after the edge)
*   hold_ps       largest of flip_rise_ps and flip_fall_ps: how long after CK's edge data must
*                 stay for the old value to be kept
*   aperture_ps   setup_ps + hold_ps, the width of skews that may give either value
*   setup_margin_ps, hold_margin_ps   T/8 - setup_ps and T/8 - hold_ps at T = 5 ns: at lock the
*                 nearest sampled edges lie T/8 before CK (P7 rising, P3 falling) and T/8 after
*                 it (P1 rising, P5 falling)
*   flip_width_fs  width of the widest last interval of the two polarities
*   clk_to_q_ps   CK (VDD/2) to Q (VDD/2), data 300 ps before CK, the larger of rise and fall
*   settle_ps     largest settling time of part 1 (every run, every Q)
*   settle_unresolved   1 when some Q of part 1 ended more than 10 % of VDD from both rails
* The deck quits with an error (no figures) when a measurement window fails: the endpoints of
* part 1 not giving the new and the old value, or a part 2 run with too few cycles for its D.
* Method: trap with the KLU solver, maximum step 20 ps. The line's D read 0.3 % long at 20 ps
* against a 6.25 ps step (hand runs of one setting on an earlier draft of this deck: 200 MHz,
* band 01, 0.70 V, tt); the codes need D / T to a few % only.
* ------------------------------------------------------------------------------------------
.option method=trap klu

* tap-load inverter (the combiner's and the samplers' input), and a tap load: one driving another
.subckt tli VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tli
.subckt tapload VDD VSS A
X1 VDD VSS A Y tli
X2 VDD VSS Y Z tli
.ends tapload
* the dummy that a tap no sampler reads takes (P2 P4 P6 P8): a copy of the first three inverters
* of one sampler input (the tap-load inverter and the two delay inverters of l = 0.3)
.subckt sdummy VDD VSS A
XTP DI A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XTN DI A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XEP DA DI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN DA DI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP DB DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN DB DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sdummy

.param tref = 5n
.csparam tref = {tref}
.csparam vdd0 = {vdd}

* supplies: the line's, each sampler's own, and the loads' and buffers'
VDDL vddl 0 {vdd}
VDDS vdds 0 {vdd}
VDDT vddt 0 {vdd}
VDDX vddx 0 {vdd}
VB0 b0 0 0
VB1 b1 0 0
VC vc 0 0.7
* reference: held high for part 1, then a pulse of period T that falls at 0.5 ns
VR rin 0 pulse({vdd} {vdd} 0.5n 100p 100p 2.4n 5n)
XBUF rin 0 0 vddx vddx ref sky130_fd_sc_hd__buf_2
XDUT vddl 0 vc b0 b1 ref p0 p1 p2 p3 p4 p5 p6 p7 p8 iref odtap_vcdl
* IREF, the pump's reference: odtap_cp's reference diode (MPB, 10 units of pfet_01v8_lvt 8/4) and
* odtap_core's CW_IREF (2 fF)
XLR iref iref vddx vddx sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
CLR iref 0 2f
* tap loads of the loop (odtap_core): every tap carries the combiner's input (or its dummy on P8),
* the detector's (P0, P8, or its dummy on P1..P7), the sampler's (below) and 4 fF of wire
XLD1 vddx 0 p1 tapload
XLD2 vddx 0 p2 tapload
XLD3 vddx 0 p3 tapload
XLD4 vddx 0 p4 tapload
XLD5 vddx 0 p5 tapload
XLD6 vddx 0 p6 tapload
XLD7 vddx 0 p7 tapload
XLC8 vddx 0 p8 tapload
CW0 p0 0 4f
CW1 p1 0 4f
CW2 p2 0 4f
CW3 p3 0 4f
CW4 p4 0 4f
CW5 p5 0 4f
CW6 p6 0 4f
CW7 p7 0 4f
CW8 p8 0 4f
XL0 vddx 0 p0 tapload
XL1 vddx 0 p1 tapload
XL2 vddx 0 p2 tapload
XL3 vddx 0 p3 tapload
XL4 vddx 0 p4 tapload
XL5 vddx 0 p5 tapload
XL6 vddx 0 p6 tapload
XL7 vddx 0 p7 tapload
XLP0 vddx 0 p0 tapload
XLP8 vddx 0 p8 tapload
* the samplers' dummy input loads on the taps that they do not read
XLS2 vddx 0 p2 sdummy
XLS4 vddx 0 p4 sdummy
XLS6 vddx 0 p6 sdummy
XLS8 vddx 0 p8 sdummy
* the samplers on the line, and their loads: the synchroniser's D pin and 50 um of wire (0.1 fF/um)
XS vdds 0 p0 p1 p3 p5 p7 q0 q1 q2 q3 odtap_tapsamp
XF0 0 q0 vddx 0 0 vddx vddx f0 sky130_fd_sc_hd__dfrtp_1
XF1 0 q1 vddx 0 0 vddx vddx f1 sky130_fd_sc_hd__dfrtp_1
XF2 0 q2 vddx 0 0 vddx vddx f2 sky130_fd_sc_hd__dfrtp_1
XF3 0 q3 vddx 0 0 vddx vddx f3 sky130_fd_sc_hd__dfrtp_1
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f

* the second sampler, for setup, hold and settling; its sources are held still in part 2
VCKT ckts 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
VD0 ds0 0 pulse(0 {vdd} 0.2n 100p 100p 10n 20n)
VD1 ds1 0 pulse(0 {vdd} 1.0n 100p 100p 10n 20n)
VD2 ds2 0 pulse({vdd} 0 0.2n 100p 100p 10n 20n)
VD3 ds3 0 pulse({vdd} 0 1.0n 100p 100p 10n 20n)
XBCT ckts 0 0 vddx vddx ckt sky130_fd_sc_hd__buf_2
XBD0 ds0 0 0 vddx vddx dt0 sky130_fd_sc_hd__buf_2
XBD1 ds1 0 0 vddx vddx dt1 sky130_fd_sc_hd__buf_2
XBD2 ds2 0 0 vddx vddx dt2 sky130_fd_sc_hd__buf_2
XBD3 ds3 0 0 vddx vddx dt3 sky130_fd_sc_hd__buf_2
XT vddt 0 ckt dt0 dt1 dt2 dt3 qt0 qt1 qt2 qt3 odtap_tapsamp
XG0 0 qt0 vddx 0 0 vddx vddx g0 sky130_fd_sc_hd__dfrtp_1
XG1 0 qt1 vddx 0 0 vddx vddx g1 sky130_fd_sc_hd__dfrtp_1
XG2 0 qt2 vddx 0 0 vddx vddx g2 sky130_fd_sc_hd__dfrtp_1
XG3 0 qt3 vddx 0 0 vddx vddx g3 sky130_fd_sc_hd__dfrtp_1
CT0 qt0 0 5f
CT1 qt1 0 5f
CT2 qt2 0 5f
CT3 qt3 0 5f
* XT's old outputs at each operating point (QR is the latch node that Q inverts)
.ic v(xt.x0.qr)=1.7 v(xt.x0.qs)=0 v(xt.x1.qr)=1.7 v(xt.x1.qs)=0
.ic v(xt.x2.qr)=0 v(xt.x2.qs)=1.7 v(xt.x3.qr)=0 v(xt.x3.qs)=1.7

.control
* vectors made before the first analysis live in the constants plot and keep their values
let vh = vdd0/2
let vlo = 0.1*vdd0
let vhi = 0.9*vdd0
let tr = tref
* part 1 state: the intervals of source offsets (lo gives the new value, hi the old) and the
* measured skews at their ends, for rising (r) and falling (f) data
let it = 0
let lor = -300e-12
let hir = 500e-12
let lof = -300e-12
let hif = 500e-12
let klor = 0
let khir = 0
let klof = 0
let khif = 0
let sa = 0
let sb = 0
let sc = 0
let sd = 0
let settle = 0
let unres = 0
let nonmono = 0
let ckq_r = 0
let ckq_f = 0
let flip_r = 0
let flip_f = 0
let setup = 0
let hold = 0
let width = 0
let ckq = 0
* part 2 state
let ph = 0
let k = 0
let band = 0
let vset = 0
let tr1 = 0
let n0 = 0
let dg = 0
let va = 0
let fa = 0
let vb = 0
let fb = 0
let best = 1
let allfull = 1
let c_min = -1
let d_min = 0
let c_max = -1
let d_max = 0
let c_two = -1
let d_two = 0
let t_two = 0
let k2 = 0
let c_one = -1
let d_one = 0
let v_one = 0
let p_one = 0
let m_one = 0
let m_two = 0
let m_min = 0
let m_max = 0
let e_one = 0
let e_two = 0
let e_min = 0
let e_max = 0

* ---------------- part 1: setup, hold and settling on XT (REF held high)
while it lt 10
  if it eq 0
    let sa = lor
    let sb = hir
    let sc = lof
    let sd = hif
  else
    let sa = lor + (hir - lor)/3
    let sb = lor + 2*(hir - lor)/3
    let sc = lof + (hif - lof)/3
    let sd = lof + 2*(hif - lof)/3
  end
  let ta = 0.5e-9 + sa
  let tb = 0.5e-9 + sb
  let tc = 0.5e-9 + sc
  let td = 0.5e-9 + sd
  alter @vd0[pulse] = [ 0 $&vdd0 $&ta 100p 100p 10n 20n ]
  alter @vd1[pulse] = [ 0 $&vdd0 $&tb 100p 100p 10n 20n ]
  alter @vd2[pulse] = [ $&vdd0 0 $&tc 100p 100p 10n 20n ]
  alter @vd3[pulse] = [ $&vdd0 0 $&td 100p 100p 10n 20n ]
  tran 2p 3n 0 20p
  meas tran tck when v(ckt)=$&vh rise=1
  meas tran t0 when v(dt0)=$&vh cross=1
  meas tran t1 when v(dt1)=$&vh cross=1
  meas tran t2 when v(dt2)=$&vh cross=1
  meas tran t3 when v(dt3)=$&vh cross=1
  let n = length(time)
  let q0 = v(qt0)
  let q1 = v(qt1)
  let q2 = v(qt2)
  let q3 = v(qt3)
  let e0 = q0[n-1]
  let e1 = q1[n-1]
  let e2 = q2[n-1]
  let e3 = q3[n-1]
  * new value taken: Q0, Q1 high (rising data), Q2, Q3 low (falling data)
  let na = e0 gt vh
  let nb = e1 gt vh
  let nc = e2 lt vh
  let nd = e3 lt vh
  * settling: last time each Q lies over 10 % of VDD from its final level, after CK's edge
  let band10 = 0.1*vdd0
  let w0 = vecmax(time*(abs(q0 - e0) gt band10)) - tck
  let w1 = vecmax(time*(abs(q1 - e1) gt band10)) - tck
  let w2 = vecmax(time*(abs(q2 - e2) gt band10)) - tck
  let w3 = vecmax(time*(abs(q3 - e3) gt band10)) - tck
  if w0 gt settle
    let settle = w0
  end
  if w1 gt settle
    let settle = w1
  end
  if w2 gt settle
    let settle = w2
  end
  if w3 gt settle
    let settle = w3
  end
  let mid = ((e0 gt vlo) and (e0 lt vhi)) or ((e1 gt vlo) and (e1 lt vhi))
  let mid = mid or ((e2 gt vlo) and (e2 lt vhi)) or ((e3 gt vlo) and (e3 lt vhi))
  if mid
    let unres = 1
  end
  if it eq 0
    if (na eq 0) or (nc eq 0)
      echo "tapsamp: data 300 ps before CK did not give the new value"
      quit 1
    end
    if (nb eq 1) or (nd eq 1)
      echo "tapsamp: data 500 ps after CK did not keep the old value"
      quit 1
    end
    meas tran tq0 when v(qt0)=$&vh cross=1
    meas tran tq2 when v(qt2)=$&vh cross=1
    let ckq_r = tq0 - tck
    let ckq_f = tq2 - tck
    let klor = t0 - tck
    let khir = t1 - tck
    let klof = t2 - tck
    let khif = t3 - tck
  else
    * rising data: new at sa and old at sb would be monotone; new at sb after old at sa is not
    if (na eq 0) and (nb eq 1)
      let nonmono = 1
    end
    if na eq 0
      let hir = sa
      let khir = t0 - tck
    else
      if nb eq 0
        let lor = sa
        let klor = t0 - tck
        let hir = sb
        let khir = t1 - tck
      else
        let lor = sb
        let klor = t1 - tck
      end
    end
    if (nc eq 0) and (nd eq 1)
      let nonmono = 1
    end
    if nc eq 0
      let hif = sc
      let khif = t2 - tck
    else
      if nd eq 0
        let lof = sc
        let klof = t2 - tck
        let hif = sd
        let khif = t3 - tck
      else
        let lof = sd
        let klof = t3 - tck
      end
    end
  end
  let it = it + 1
end
let flip_r = (klor + khir)/2
let flip_f = (klof + khif)/2
let setup = -flip_r
if -flip_f gt setup
  let setup = -flip_f
end
let hold = flip_r
if flip_f gt hold
  let hold = flip_f
end
let width = hir - lor
if hif - lof gt width
  let width = hif - lof
end
let ckq = ckq_r
if ckq_f gt ckq
  let ckq = ckq_f
end

* ---------------- part 2: the codes on the line
alter @vckt[pulse] = [ 0 0 0.5n 100p 100p 2.4n 5n ]
alter @vd0[pulse] = [ 0 0 0.2n 100p 100p 10n 20n ]
alter @vd1[pulse] = [ 0 0 0.2n 100p 100p 10n 20n ]
alter @vd2[pulse] = [ $&vdd0 $&vdd0 0.2n 100p 100p 10n 20n ]
alter @vd3[pulse] = [ $&vdd0 $&vdd0 0.2n 100p 100p 10n 20n ]
* ph 0 min delay, 1 max delay, 2 two periods, 3 one period (k counts its runs)
let ph = 0
let k = 0
while ph lt 4
  if ph eq 0
    let band = 1
    let vset = vdd0
    let tr1 = tr
    let n0 = 2
    let dg = tr
  end
  if ph eq 1
    let band = 3
    let vset = 0
    let tr1 = tr
    let n0 = 4
    let dg = 3.2*tr
  end
  if ph eq 2
    let band = 3
    let vset = 0
    if k2 eq 0
      let tr1 = d_max/2
    else
      let tr1 = d_two/2
    end
    let n0 = 3
    let dg = 1.1*d_max
  end
  if ph eq 3
    let band = 1
    let tr1 = tr
    let n0 = 2
    let dg = 1.6*tr
    if k eq 0
      let vset = 0.7
    end
    if k eq 1
      * a first step with an assumed slope of 1/D, 1.2/T a volt (the corners give 0.9 to 1.7)
      let vset = vb + (1/tr - fb)*tr/1.2
    end
    if k gt 1
      * secant on f = 1/D through the last two runs
      let vset = vb + (1/tr - fb)*(vb - va)/(fb - fa)
    end
    if k gt 0
      if vset lt 0.5
        let vset = 0.5
      end
      if vset gt 1.2
        let vset = 1.2
      end
    end
  end
  let b0v = vdd0*(band - 2*floor(band/2))
  let b1v = vdd0*floor(band/2)
  alter vb0 = $&b0v
  alter vb1 = $&b1v
  alter vc = $&vset
  let tpw = tr1/2 - 100e-12
  alter @vr[pulse] = [ $&vdd0 0 0.5n 100p 100p $&tpw $&tr1 ]
  let tstop = 0.5e-9 + tr1/2 + (n0 + 1)*tr1 + 0.15*dg + 0.3e-9
  tran 5p $&tstop 0 20p
  meas tran tp2 when v(p0)=$&vh rise=2
  meas tran tq2 when v(p8)=$&vh rise=2
  let d = tq2 - tp2
  let need = ceil(7*d/(8*tr1)) + 1
  * a search run far from T may be too short for its codes (its D still steers the search)
  let short = need gt n0
  if short and (ph ne 3)
    echo "tapsamp: the run is too short for its line delay"
    quit 1
  end
  let na = n0 + 1
  let nb = n0 + 2
  meas tran tra when v(p0)=$&vh rise=$&na
  meas tran trb when v(p0)=$&vh rise=$&nb
  let tra = tra - 200e-12
  let trb = trb - 200e-12
  meas tran a0 find v(q0) at=$&tra
  meas tran a1 find v(q1) at=$&tra
  meas tran a2 find v(q2) at=$&tra
  meas tran a3 find v(q3) at=$&tra
  meas tran b0 find v(q0) at=$&trb
  meas tran b1 find v(q1) at=$&trb
  meas tran b2 find v(q2) at=$&trb
  meas tran b3 find v(q3) at=$&trb
  let ca = 8*(a3 gt vh) + 4*(a2 gt vh) + 2*(a1 gt vh) + (a0 gt vh)
  let cb = 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
  let code = ca
  if cb ne ca
    let code = -1
  end
  if short
    let code = -2
  end
  let fl = ((a0 lt vlo) or (a0 gt vhi)) and ((a1 lt vlo) or (a1 gt vhi))
  let fl = fl and ((a2 lt vlo) or (a2 gt vhi)) and ((a3 lt vlo) or (a3 gt vhi))
  let fl = fl and ((b0 lt vlo) or (b0 gt vhi)) and ((b1 lt vlo) or (b1 gt vhi))
  let fl = fl and ((b2 lt vlo) or (b2 gt vhi)) and ((b3 lt vlo) or (b3 gt vhi))
  if fl eq 0
    let allfull = 0
  end
  let x = d/tr1
  echo "tapsamp: case $&ph run $&k band $&band vctrl $&vset T $&tr1 D/T $&x code $&code"
  if ph eq 0
    let c_min = code
    let d_min = d
    let ph = 1
  else
    if ph eq 1
      let c_max = code
      let d_max = d
      let ph = 2
    else
      if ph eq 2
        let c_two = code
        let d_two = d
        let t_two = tr1
        let k2 = k2 + 1
        if (abs(d/tr1 - 2) lt 0.01) or (k2 eq 2)
          let ph = 3
        end
      else
        let err = abs(d - tr)
        if (k eq 0) or (err lt best)
          let best = err
          let c_one = code
          let d_one = d
          let v_one = vset
          meas tran pw avg i(vdds) from=$&tra to=$&trb
          let p_one = -pw*vdd0
        end
        let va = vb
        let fa = fb
        let vb = vset
        let fb = 1/d
        let k = k + 1
        if (err lt 25e-12) or (k eq 6) or ((k gt 1) and (abs(fb - fa) lt 1e3))
          let ph = 4
        end
      end
    end
  end
end

* ---------------- the model's codes and the nearest sampled edge, for each case
* j 0 one period, 1 two periods, 2 min delay, 3 max delay
let j = 0
while j lt 4
  if j eq 0
    let x = d_one/tr
  end
  if j eq 1
    let x = d_two/t_two
  end
  if j eq 2
    let x = d_min/tr
  end
  if j eq 3
    let x = d_max/tr
  end
  let mc = 0
  let ed = 1
  let kk = 1
  let wt = 1
  while kk lt 8
    * tap kk at CK's edge is REF delayed by kk*D/8: high when that phase mod T lies in (T/2, T]
    let f = kk*x/8 - floor(kk*x/8)
    if f gt 0.5
      let mc = mc + wt
    end
    let ea = abs(f - 0.5)
    let eb = f
    if 1 - f lt eb
      let eb = 1 - f
    end
    if ea lt ed
      let ed = ea
    end
    if eb lt ed
      let ed = eb
    end
    let kk = kk + 2
    let wt = 2*wt
  end
  if j eq 0
    let m_one = mc
    let e_one = 1e12*ed*tr
  end
  if j eq 1
    let m_two = mc
    let e_two = 1e12*ed*t_two
  end
  if j eq 2
    let m_min = mc
    let e_min = 1e12*ed*tr
  end
  if j eq 3
    let m_max = mc
    let e_max = 1e12*ed*tr
  end
  let j = j + 1
end
let bad = ((c_one ne m_one) and (e_one gt 50)) + ((c_two ne m_two) and (e_two gt 50))
let bad = bad + ((c_min ne m_min) and (e_min gt 50)) + ((c_max ne m_max) and (e_max gt 50))
let distinct = (c_one ne c_two) and (c_one ne c_max)

echo "code_one_period = $&c_one"
echo "code_two_period = $&c_two"
echo "code_min_delay = $&c_min"
echo "code_max_delay = $&c_max"
let x = d_one/tr
echo "dt_one_period = $&x"
let x = d_two/t_two
echo "dt_two_period = $&x"
let x = d_min/tr
echo "dt_min_delay = $&x"
let x = d_max/tr
echo "dt_max_delay = $&x"
let x = 1e9*d_one
echo "d_one_period_ns = $&x"
let x = 1e9*d_two
echo "d_two_period_ns = $&x"
let x = 1e9*d_min
echo "d_min_delay_ns = $&x"
let x = 1e9*d_max
echo "d_max_delay_ns = $&x"
echo "vctrl_one_period_v = $&v_one"
let x = 1e-6/t_two
echo "ref_two_period_mhz = $&x"
echo "model_one_period = $&m_one"
echo "model_two_period = $&m_two"
echo "model_min_delay = $&m_min"
echo "model_max_delay = $&m_max"
echo "edge_ps_one_period = $&e_one"
echo "edge_ps_two_period = $&e_two"
echo "edge_ps_min_delay = $&e_min"
echo "edge_ps_max_delay = $&e_max"
echo "codes_model_mismatch = $&bad"
echo "codes_distinct = $&distinct"
echo "q_full = $&allfull"
let x = 1e6*p_one
echo "power_uw = $&x"
let x = 1e12*flip_r
echo "flip_rise_ps = $&x"
let x = 1e12*flip_f
echo "flip_fall_ps = $&x"
let x = 1e12*setup
echo "setup_ps = $&x"
let x = 1e12*hold
echo "hold_ps = $&x"
let x = 1e12*(setup + hold)
echo "aperture_ps = $&x"
let x = 1e12*(tr/8 - setup)
echo "setup_margin_ps = $&x"
let x = 1e12*(tr/8 - hold)
echo "hold_margin_ps = $&x"
let x = 1e15*width
echo "flip_width_fs = $&x"
echo "flip_nonmonotonic = $&nonmono"
let x = 1e12*ckq
echo "clk_to_q_ps = $&x"
let x = 1e12*settle
echo "settle_ps = $&x"
echo "settle_unresolved = $&unres"
.endc
.end
