odtap_comb bench: eight taps spaced T/8 into the edge combiner; duty, delays, tap-duty sensitivity, power
*
* Five copies of the same test, each an odtap_comb fed by its own eight taps and loaded by the
* output buffer's first inverter (nfet w=1.0, pfet w=2.0, l=0.15) and that inverter's next stage:
*   a  200 MHz taps, 50% high, 150 ps source edges   -> duty_pct, t_set_ps, t_reset_ps, power_uw
*   b  200 MHz taps, 35% high                          -> tap_duty_sens_ps (against a), duty_35_pct
*   c  200 MHz taps, 65% high                          -> tap_duty_sens_ps (against a), duty_65_pct
*   d  150 MHz taps, 50% high                          -> duty_150_pct
*   e  200 MHz taps, 50% high, 300 ps source edges     -> duty_300ps_pct
* Each tap is a pulse source through a sky130_fd_sc_hd__buf_2 (the tap's source impedance).
* Only copy a's combiner is fed from VDDA, so power_uw is the combiner's own supply power
* (its tap-load inverters included, the tap buffers excluded).
* Figures are measured at VDD/2 over the last two reference cycles (eight output cycles).
* On copy a's last cycle the bench also prints the two paths stage by stage (set by P4: tap-load
* inverter, splitter inverter, NAND2, PMOS driver; reset by P5: tap-load inverter, pass gate, NOR2,
* NMOS driver) and OUT's 10-90% rise and fall times.
.option method=trap

.subckt comb_taps VDDS VSS P0 P1 P2 P3 P4 P5 P6 P7 params: per=5n duty=0.5 tr=150p td0=0.5n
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
.ends comb_taps

* the combiner's load: odtap_obuf's first inverter (n 1.0 / p 2.0) and, behind it, an estimated
* second stage three times larger
.subckt comb_load VDD VSS IN
XN1 o1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 o1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends comb_load

VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}

XTA vdds 0 pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 comb_taps per=5n duty=0.5 tr=150p
XCA vdda 0 pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 outa odtap_comb
XLA vdds 0 outa comb_load

XTB vdds 0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 comb_taps per=5n duty=0.35 tr=150p
XCB vdds 0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 outb odtap_comb
XLB vdds 0 outb comb_load

XTC vdds 0 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 comb_taps per=5n duty=0.65 tr=150p
XCC vdds 0 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 outc odtap_comb
XLC vdds 0 outc comb_load

XTD vdds 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 comb_taps per={1/150e6} duty=0.5 tr=150p
XCD vdds 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 outd odtap_comb
XLD vdds 0 outd comb_load

XTE vdds 0 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 comb_taps per=5n duty=0.5 tr=300p
XCE vdds 0 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 oute odtap_comb
XLE vdds 0 oute comb_load

.control
tran 5p 41.5n 0 5p
meas tran vsup avg v(vdds) from=1n to=2n
let vh = vsup/2
* reference period and first measured cycle of each copy (the last two cycles end at 40.5 ns)
let per_a = 5n
let per_b = 5n
let per_c = 5n
let per_d = 1/150e6
let per_e = 5n
let n0_a = 6
let n0_b = 6
let n0_c = 6
let n0_d = 4
let n0_e = 6
let bad = 0
foreach cp a b c d e
  let per = per_{$cp}
  let n0 = n0_{$cp}
  let ttap = vector(17)
  let tout = vector(17)
  let j = 0
  while j < 17
    let k = j - 8*floor(j/8)
    let tw = 0.5n + (n0 + floor(j/8))*per + k*per/8 - per/16
    set kk = "$&k"
    let tm = -1
    meas tran tm when v(p{$cp}{$kk})=$&vh rise=1 td=$&tw
    if tm < 0
      let bad = bad + 1
    end
    let ttap[j] = tm
    let tm = -1
    if k - 2*floor(k/2) < 0.5
      meas tran tm when v(out{$cp})=$&vh rise=1 td=$&tw
    else
      meas tran tm when v(out{$cp})=$&vh fall=1 td=$&tw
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
    let i = i + 1
  end
  let duty_{$cp} = 100*dsum/8
  let dmin_{$cp} = 100*dmin
  let dmax_{$cp} = 100*dmax
  let ssum = 0
  let rsum = 0
  let i = 0
  while i < 8
    let ssum = ssum + tout[2*i] - ttap[2*i]
    let rsum = rsum + tout[2*i+1] - ttap[2*i+1]
    let i = i + 1
  end
  let tset_{$cp} = ssum/8
  let treset_{$cp} = rsum/8
  let dl_{$cp} = tout - ttap
end
* how far the output edges move (relative to the taps' rising edges) when the taps' high time
* goes from 50% to 35% and to 65%: the largest over the 16 edges of both changes
let sens = 0
let j = 0
while j < 16
  let s1 = abs(dl_b[j] - dl_a[j])
  let s2 = abs(dl_c[j] - dl_a[j])
  if s1 > sens
    let sens = s1
  end
  if s2 > sens
    let sens = s2
  end
  let j = j + 1
end
* the balance of the two paths, stage by stage, on copy a's last cycle: set by P4, reset by P5
let vlo = 0.1*vsup
let vhi = 0.9*vsup
meas tran q_p4 when v(pa4)=$&vh rise=1 td=37.7n
meas tran q_tb4 when v(xca.tb4)=$&vh fall=1 td=37.7n
meas tran q_tt4 when v(xca.tt4)=$&vh rise=1 td=37.7n
meas tran q_s4 when v(xca.s4b)=$&vh fall=1 td=37.7n
meas tran q_o4 when v(outa)=$&vh rise=1 td=37.7n
meas tran q_o4lo when v(outa)=$&vlo rise=1 td=37.7n
meas tran q_o4hi when v(outa)=$&vhi rise=1 td=37.7n
meas tran q_p5 when v(pa5)=$&vh rise=1 td=38.3n
meas tran q_tb5 when v(xca.tb5)=$&vh fall=1 td=38.3n
meas tran q_tc5 when v(xca.tc5)=$&vh fall=1 td=38.3n
meas tran q_r5 when v(xca.r5)=$&vh rise=1 td=38.3n
meas tran q_o5 when v(outa)=$&vh fall=1 td=38.3n
meas tran q_o5hi when v(outa)=$&vhi fall=1 td=38.3n
meas tran q_o5lo when v(outa)=$&vlo fall=1 td=38.3n
let set_tli_ps = (q_tb4 - q_p4)*1e12
let set_inv_ps = (q_tt4 - q_tb4)*1e12
let set_nand_ps = (q_s4 - q_tt4)*1e12
let set_drv_ps = (q_o4 - q_s4)*1e12
let reset_tli_ps = (q_tb5 - q_p5)*1e12
let reset_pass_ps = (q_tc5 - q_tb5)*1e12
let reset_nor_ps = (q_r5 - q_tc5)*1e12
let reset_drv_ps = (q_o5 - q_r5)*1e12
let out_rise_ps = (q_o4hi - q_o4lo)*1e12
let out_fall_ps = (q_o5lo - q_o5hi)*1e12
meas tran iavg avg i(vdda) from=30.5n to=40.5n
let pw = -iavg*vsup*1e6
if bad > 0
  echo measure_failures = $&bad
end
let sens_ps = sens*1e12
let tset_ps = tset_a*1e12
let treset_ps = treset_a*1e12
echo duty_pct = $&duty_a
echo duty_min_pct = $&dmin_a
echo duty_max_pct = $&dmax_a
echo duty_150_pct = $&duty_d
echo duty_300ps_pct = $&duty_e
echo duty_35_pct = $&duty_b
echo duty_65_pct = $&duty_c
echo tap_duty_sens_ps = $&sens_ps
echo t_set_ps = $&tset_ps
echo t_reset_ps = $&treset_ps
echo power_uw = $&pw
echo set_tli_ps = $&set_tli_ps
echo set_inv_ps = $&set_inv_ps
echo set_nand_ps = $&set_nand_ps
echo set_drv_ps = $&set_drv_ps
echo reset_tli_ps = $&reset_tli_ps
echo reset_pass_ps = $&reset_pass_ps
echo reset_nor_ps = $&reset_nor_ps
echo reset_drv_ps = $&reset_drv_ps
echo out_rise_ps = $&out_rise_ps
echo out_fall_ps = $&out_fall_ps
.endc
.end
