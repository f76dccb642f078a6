odtap_comb bench: eight taps spaced T/8 into the edge combiner; duty, delays, tap-duty sensitivity, power
*
* One odtap_comb fed by eight taps and loaded by its next stage: 30 um of wire (3 fF) into an
* odtap_obuf, which drives 200 fF of fabric wire into a sky130_fd_sc_hd__clkbuf_16 with 50 fF on
* its output (as the obuf bench loads it). Five transients, one after the other (alterparam and
* reset between them):
*   run 0  200 MHz taps, 50% high                   -> duty_pct, duty_min_pct, duty_max_pct,
*                                                      t_set_ps, t_reset_ps, power_uw, the stages
*   run 1  200 MHz taps, 35% high                   -> duty_35_pct, tap_duty_sens_ps (against run 0)
*   run 2  200 MHz taps, 65% high                   -> duty_65_pct, tap_duty_sens_ps (against run 0)
*   run 3  150 MHz taps, 50% high                   -> duty_150_pct
*   run 4  200 MHz taps, 50% high, 40 fF more on each tap (slow tap edges) -> duty_slow_taps_pct
* Each tap is a pulse source with 100 ps edges through a sky130_fd_sc_hd__buf_2 (the tap's source
* impedance) and 40 um of wire (4 fF) to the combiner.
* Only the combiner is fed from VDDA, so power_uw is the combiner's own supply power (its tap-load
* inverters included, the tap buffers and the output buffer excluded), over the measured cycles.
* Figures are measured at VDD/2 over the second and third reference cycles (eight output cycles);
* the first, from the taps' first edges at 0.5 ns, settles the combiner and its load (it holds no
* state beyond OUT and its keeper). duty_pct is the mean of the eight output cycles' duties,
* duty_min_pct and duty_max_pct their extremes; t_set_ps (t_reset_ps) is the mean delay from an
* even (odd) tap's rising edge to OUT's rising (falling) edge; tap_duty_sens_ps is the largest move
* of any of the 16 output edges, against its tap's rising edge, when the taps' high time goes from
* 50% to 35% or 65%.
* On run 0's last measured cycle the bench also prints the two paths stage by stage (set by P4:
* tap-load inverter, splitter inverter, NAND2, PMOS driver; reset by P5: tap-load inverter, pass
* gate, NOR2, NMOS driver) and OUT's 10-90% rise and fall times (out_rise_ps, out_fall_ps).
* Limits by count: each run lasts three reference periods and one quarter after the first edge (the
* last measured edge, with slow taps at ss_hot, comes 0.6 ns after its tap's nominal time), at most
* 5 ps a step. Every measure is preset to -1 and checked: if any fails the deck prints
* measure_failures and exits with an error, so no figure is printed from a failed measure.
* The supply is {vdd}; models, .temp and the cells come from the sign-off header.
.option method=trap
.param per=5n duty=0.5 cwt=4f

.subckt comb_taps VDDS VSS P0 P1 P2 P3 P4 P5 P6 P7 params: per=5n duty=0.5 tr=100p td0=0.5n cw=4f
VS0 s0 VSS PULSE(0 {vdd} {td0+0*per/8} {tr} {tr} {duty*per-tr} {per})
VS1 s1 VSS PULSE(0 {vdd} {td0+1*per/8} {tr} {tr} {duty*per-tr} {per})
VS2 s2 VSS PULSE(0 {vdd} {td0+2*per/8} {tr} {tr} {duty*per-tr} {per})
VS3 s3 VSS PULSE(0 {vdd} {td0+3*per/8} {tr} {tr} {duty*per-tr} {per})
VS4 s4 VSS PULSE(0 {vdd} {td0+4*per/8} {tr} {tr} {duty*per-tr} {per})
VS5 s5 VSS PULSE(0 {vdd} {td0+5*per/8} {tr} {tr} {duty*per-tr} {per})
VS6 s6 VSS PULSE(0 {vdd} {td0+6*per/8} {tr} {tr} {duty*per-tr} {per})
VS7 s7 VSS PULSE(0 {vdd} {td0+7*per/8} {tr} {tr} {duty*per-tr} {per})
XB0 s0 VSS VSS VDDS VDDS P0 sky130_fd_sc_hd__buf_2
XB1 s1 VSS VSS VDDS VDDS P1 sky130_fd_sc_hd__buf_2
XB2 s2 VSS VSS VDDS VDDS P2 sky130_fd_sc_hd__buf_2
XB3 s3 VSS VSS VDDS VDDS P3 sky130_fd_sc_hd__buf_2
XB4 s4 VSS VSS VDDS VDDS P4 sky130_fd_sc_hd__buf_2
XB5 s5 VSS VSS VDDS VDDS P5 sky130_fd_sc_hd__buf_2
XB6 s6 VSS VSS VDDS VDDS P6 sky130_fd_sc_hd__buf_2
XB7 s7 VSS VSS VDDS VDDS P7 sky130_fd_sc_hd__buf_2
CW_P0 P0 VSS {cw}
CW_P1 P1 VSS {cw}
CW_P2 P2 VSS {cw}
CW_P3 P3 VSS {cw}
CW_P4 P4 VSS {cw}
CW_P5 P5 VSS {cw}
CW_P6 P6 VSS {cw}
CW_P7 P7 VSS {cw}
.ends comb_taps

* the combiner's load: its next stage, 30 um of wire into odtap_obuf, and the buffer's own load
.subckt comb_load VDD VSS IN
CW_OUTC IN VSS 3f
XOB VDD VSS IN CK odtap_obuf
CFAB CK VSS 200f
XCLK CK VSS VSS VDD VDD CKR sky130_fd_sc_hd__clkbuf_16
CCLK CKR VSS 50f
.ends comb_load

VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
XT vdds 0 p0 p1 p2 p3 p4 p5 p6 p7 comb_taps per={per} duty={duty} cw={cwt}
XC vdda 0 p0 p1 p2 p3 p4 p5 p6 p7 out odtap_comb
XL vdds 0 out comb_load

.control
* vectors made before the first analysis live in the constants plot and keep their values
* across runs; everything made after a run belongs to that run's plot
let bad = 0
let td0 = 0.5n
let n0 = 1
let dl0 = vector(16)
let dl1 = vector(16)
let dl2 = vector(16)
* per run: mean duty, min, max, t_set, t_reset
let rduty = vector(5)
let rdmin = vector(5)
let rdmax = vector(5)
let rtset = vector(5)
let rtres = vector(5)
* run 0's stages: set tli inv nand drv, reset tli pass nor drv, out rise, out fall, power
let st = vector(11)
let r = 0
foreach run 0 1 2 3 4
  let per = 5n
  let duty = 0.5
  let cwt = 4f
  if r = 1
    let duty = 0.35
  end
  if r = 2
    let duty = 0.65
  end
  if r = 3
    let per = 1/150e6
  end
  if r = 4
    let cwt = 44f
  end
  alterparam per = $&per
  alterparam duty = $&duty
  alterparam cwt = $&cwt
  reset
  let tstop = td0 + (n0 + 2)*per + per/4
  tran 5p $&tstop 0 5p
  let vsup = v(vdds)[0]
  let vh = vsup/2
  let ttap = vector(17)
  let tout = vector(17)
  let j = 0
  while j < 17
    let k = j - 8*floor(j/8)
    let tw = td0 + (n0 + floor(j/8))*per + k*per/8 - per/16
    set kk = "$&k"
    let tm = -1
    meas tran tm when v(p{$kk})=$&vh rise=1 td=$&tw > /dev/null
    if tm < 0
      let bad = bad + 1
    end
    let ttap[j] = tm
    let tm = -1
    if k - 2*floor(k/2) < 0.5
      meas tran tm when v(out)=$&vh rise=1 td=$&tw > /dev/null
    else
      meas tran tm when v(out)=$&vh fall=1 td=$&tw > /dev/null
    end
    if tm < 0
      let bad = bad + 1
    end
    let tout[j] = tm
    let j = j + 1
  end
  let dsum = 0
  let dmin = 1
  let dmax = 0
  let ssum = 0
  let rsum = 0
  let i = 0
  while i < 8
    let dc = (tout[2*i+1] - tout[2*i])/(tout[2*i+2] - tout[2*i])
    let dsum = dsum + dc
    if dc < dmin
      let dmin = dc
    end
    if dc > dmax
      let dmax = dc
    end
    let ssum = ssum + tout[2*i] - ttap[2*i]
    let rsum = rsum + tout[2*i+1] - ttap[2*i+1]
    let i = i + 1
  end
  let rduty[r] = 100*dsum/8
  let rdmin[r] = 100*dmin
  let rdmax[r] = 100*dmax
  let rtset[r] = 1e12*ssum/8
  let rtres[r] = 1e12*rsum/8
  let dk = rduty[r]
  let pk = 1e12*(ttap[8] - ttap[0])
  echo "run $&r: taps high $&duty of $&per s, tap wire $&cwt F; measured period $&pk ps, duty $&dk %"
  let j = 0
  while j < 16
    let dd = tout[j] - ttap[j]
    if r = 0
      let dl0[j] = dd
    end
    if r = 1
      let dl1[j] = dd
    end
    if r = 2
      let dl2[j] = dd
    end
    let j = j + 1
  end
  if r = 0
    * the two paths stage by stage on the last measured cycle: set by P4, reset by P5
    let vlo = 0.1*vsup
    let vhi = 0.9*vsup
    let t4 = td0 + (n0 + 1)*per + 4*per/8 - per/16
    let t5 = td0 + (n0 + 1)*per + 5*per/8 - per/16
    let q_p4 = -1
    let q_tb4 = -1
    let q_tt4 = -1
    let q_s4 = -1
    let q_o4 = -1
    let q_o4lo = -1
    let q_o4hi = -1
    let q_p5 = -1
    let q_tb5 = -1
    let q_tc5 = -1
    let q_r5 = -1
    let q_o5 = -1
    let q_o5hi = -1
    let q_o5lo = -1
    meas tran q_p4 when v(p4)=$&vh rise=1 td=$&t4 > /dev/null
    meas tran q_tb4 when v(xc.tb4)=$&vh fall=1 td=$&t4 > /dev/null
    meas tran q_tt4 when v(xc.tt4)=$&vh rise=1 td=$&t4 > /dev/null
    meas tran q_s4 when v(xc.s4b)=$&vh fall=1 td=$&t4 > /dev/null
    meas tran q_o4 when v(out)=$&vh rise=1 td=$&t4 > /dev/null
    meas tran q_o4lo when v(out)=$&vlo rise=1 td=$&t4 > /dev/null
    meas tran q_o4hi when v(out)=$&vhi rise=1 td=$&t4 > /dev/null
    meas tran q_p5 when v(p5)=$&vh rise=1 td=$&t5 > /dev/null
    meas tran q_tb5 when v(xc.tb5)=$&vh fall=1 td=$&t5 > /dev/null
    meas tran q_tc5 when v(xc.tc5)=$&vh fall=1 td=$&t5 > /dev/null
    meas tran q_r5 when v(xc.r5)=$&vh rise=1 td=$&t5 > /dev/null
    meas tran q_o5 when v(out)=$&vh fall=1 td=$&t5 > /dev/null
    meas tran q_o5hi when v(out)=$&vhi fall=1 td=$&t5 > /dev/null
    meas tran q_o5lo when v(out)=$&vlo fall=1 td=$&t5 > /dev/null
    if q_p4 < 0 | q_tb4 < 0 | q_tt4 < 0 | q_s4 < 0 | q_o4 < 0 | q_o4lo < 0 | q_o4hi < 0
      let bad = bad + 1
    end
    if q_p5 < 0 | q_tb5 < 0 | q_tc5 < 0 | q_r5 < 0 | q_o5 < 0 | q_o5hi < 0 | q_o5lo < 0
      let bad = bad + 1
    end
    let st[0] = (q_tb4 - q_p4)*1e12
    let st[1] = (q_tt4 - q_tb4)*1e12
    let st[2] = (q_s4 - q_tt4)*1e12
    let st[3] = (q_o4 - q_s4)*1e12
    let st[4] = (q_tb5 - q_p5)*1e12
    let st[5] = (q_tc5 - q_tb5)*1e12
    let st[6] = (q_r5 - q_tc5)*1e12
    let st[7] = (q_o5 - q_r5)*1e12
    let st[8] = (q_o4hi - q_o4lo)*1e12
    let st[9] = (q_o5lo - q_o5hi)*1e12
    let tp0 = td0 + n0*per
    let tp1 = td0 + (n0 + 2)*per
    let iavg = 1
    meas tran iavg avg i(vdda) from=$&tp0 to=$&tp1 > /dev/null
    if iavg > 0
      let bad = bad + 1
    end
    let st[10] = -iavg*vsup*1e6
  end
  let r = r + 1
end
if bad > 0
  echo "measure_failures = $&bad"
  quit 1
end
* how far the output edges move (against the taps' rising edges) when the taps' high time goes
* from 50% to 35% and to 65%: the largest over the 16 edges of both changes
let sens = vecmax(abs(dl1 - dl0))
let sens2 = vecmax(abs(dl2 - dl0))
if sens2 > sens
  let sens = sens2
end
let sens_ps = 1e12*sens
let duty_pct = rduty[0]
let duty_min_pct = rdmin[0]
let duty_max_pct = rdmax[0]
let duty_35_pct = rduty[1]
let duty_65_pct = rduty[2]
let duty_150_pct = rduty[3]
let duty_slow_taps_pct = rduty[4]
let t_set_ps = rtset[0]
let t_reset_ps = rtres[0]
let set_tli_ps = st[0]
let set_inv_ps = st[1]
let set_nand_ps = st[2]
let set_drv_ps = st[3]
let reset_tli_ps = st[4]
let reset_pass_ps = st[5]
let reset_nor_ps = st[6]
let reset_drv_ps = st[7]
let out_rise_ps = st[8]
let out_fall_ps = st[9]
let power_uw = st[10]
echo "duty_pct = $&duty_pct"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "duty_150_pct = $&duty_150_pct"
echo "duty_slow_taps_pct = $&duty_slow_taps_pct"
echo "duty_35_pct = $&duty_35_pct"
echo "duty_65_pct = $&duty_65_pct"
echo "tap_duty_sens_ps = $&sens_ps"
echo "t_set_ps = $&t_set_ps"
echo "t_reset_ps = $&t_reset_ps"
echo "power_uw = $&power_uw"
echo "set_tli_ps = $&set_tli_ps"
echo "set_inv_ps = $&set_inv_ps"
echo "set_nand_ps = $&set_nand_ps"
echo "set_drv_ps = $&set_drv_ps"
echo "reset_tli_ps = $&reset_tli_ps"
echo "reset_pass_ps = $&reset_pass_ps"
echo "reset_nor_ps = $&reset_nor_ps"
echo "reset_drv_ps = $&reset_drv_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
.endc
.end
