odtap_obuf bench: 800 MHz through the output buffer into 200 fF of fabric wire and a clkbuf_16
*
* Source: an 800 MHz pulse with 100 ps edges through a sky130_fd_sc_hd__buf_2; CIN_EDGE (5 fF, a
* bench element standing for the combiner's output wire) slows the buffer's edges to about 80 ps
* at tt, inside the 60-100 ps of the combiner's output. A first, short run trims the pulse width so
* that IN itself is at 50.0% duty (the kit buffer's own rise/fall difference is taken out); the
* second run is the one measured.
* Load: 200 fF of wire (CFAB) into a sky130_fd_sc_hd__clkbuf_16, whose output carries 50 fF.
* Supplies: VDDB feeds the buffer alone (power_uw, load charging included); the kit cells have
* their own supplies.
* Figures (mean over output cycles 5..12): duty_out_pct (at OUT, input at 50.0%), duty_in_pct,
* tpd_rise_ps / tpd_fall_ps (IN edge at VDD/2 to the OUT rising / falling edge at VDD/2),
* tpd_skew_ps (rise minus fall), slew_ps (the slower of the 10-90% rise and fall at OUT, cycle 10),
* slew_rise_ps, slew_fall_ps, slew_in_ps (the slower 10-90% edge at IN), power_uw; period_ps and
* src_pw_ps (the trimmed source pulse width) show the run's set-up.
* Every measure is preset and checked: if any fails, the deck prints measure_failures and exits
* with an error, so no figure is printed from a failed measure. Limits by count: pass 1 lasts
* 6 ns (four cycles), pass 2 18 ns (14 cycles), at most 2.5 ps a step.
* The supply is {vdd}; models, .temp and the cells come from the sign-off header.
.option method=trap
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VDDL vddl 0 {vdd}
VIN src 0 pulse(0 {vdd} 0.5n 100p 100p 525p 1250p)
XDRV src 0 0 vddd vddd in sky130_fd_sc_hd__buf_2
CIN_EDGE in 0 5f
XDUT vddb 0 in out odtap_obuf
CFAB out 0 200f
XCLK out 0 0 vddl vddl clkroot sky130_fd_sc_hd__clkbuf_16
CCLK clkroot 0 50f
.control
* pass 1: trim the source's pulse width so that IN (after the kit buffer) is at 50.0% duty
tran 1p 6n 0 2.5p
let vd = v(vddb)[5]
let vh = vd/2
set vds = $&vd
set vhs = $&vh
let v10 = vd*0.1
let v90 = vd*0.9
set v10s = $&v10
set v90s = $&v90
let a = -1
let b = -1
meas tran a WHEN v(in)=$vhs RISE=3 > /dev/null
meas tran b WHEN v(in)=$vhs FALL=1 TD=$&a > /dev/null
if a < 0 | b < 0
  echo "measure_failures = 1"
  quit 1
end
let pw = 525e-12 - ((b - a) - 625e-12)
set pws = $&pw
let srcpw = 1e12*pw
set srcpws = $&srcpw
alter @VIN[pulse] = [ 0 $vds 0.5n 100p 100p $pws 1250p ]
* pass 2: the measured run
tran 1p 18n 0 2.5p
let vd = v(vddb)[5]
let nbad = 0
let hsum = 0
let hin = 0
let tpr = 0
let tpf = 0
let ncyc = 0
foreach k 5 6 7 8 9 10 11 12
  let tr = -1
  let tf = -1
  let ir = -1
  let ifl = -1
  let orr = -1
  let off = -1
  let or2 = -1
  let of2 = -1
  meas tran tr WHEN v(out)=$vhs RISE=$k > /dev/null
  meas tran tf WHEN v(out)=$vhs FALL=1 TD=$&tr > /dev/null
  meas tran ir WHEN v(in)=$vhs RISE=$k > /dev/null
  meas tran ifl WHEN v(in)=$vhs FALL=1 TD=$&ir > /dev/null
  meas tran orr WHEN v(out)=$vhs RISE=1 TD=$&ir > /dev/null
  meas tran off WHEN v(out)=$vhs FALL=1 TD=$&ir > /dev/null
  meas tran or2 WHEN v(out)=$vhs RISE=1 TD=$&ifl > /dev/null
  meas tran of2 WHEN v(out)=$vhs FALL=1 TD=$&ifl > /dev/null
  if tr < 0 | tf < 0 | ir < 0 | ifl < 0 | orr < 0 | off < 0 | or2 < 0 | of2 < 0
    let nbad = nbad + 1
  end
  let hsum = hsum + (tf - tr)
  let hin = hin + (ifl - ir)
  if off < orr
    let tpf = tpf + (off - ir)
    let tpr = tpr + (or2 - ifl)
  else
    let tpr = tpr + (orr - ir)
    let tpf = tpf + (of2 - ifl)
  end
  let ncyc = ncyc + 1
end
let t0 = -1
let t1 = -1
let ti0 = -1
let ti1 = -1
meas tran t0 WHEN v(out)=$vhs RISE=5 > /dev/null
meas tran t1 WHEN v(out)=$vhs RISE=13 > /dev/null
meas tran ti0 WHEN v(in)=$vhs RISE=5 > /dev/null
meas tran ti1 WHEN v(in)=$vhs RISE=13 > /dev/null
let sr = -1
let sf = -1
let sir = -1
let sif = -1
meas tran sr TRIG v(out) VAL=$v10s RISE=10 TARG v(out) VAL=$v90s RISE=10 > /dev/null
meas tran sf TRIG v(out) VAL=$v90s FALL=10 TARG v(out) VAL=$v10s FALL=10 > /dev/null
meas tran sir TRIG v(in) VAL=$v10s RISE=10 TARG v(in) VAL=$v90s RISE=10 > /dev/null
meas tran sif TRIG v(in) VAL=$v90s FALL=10 TARG v(in) VAL=$v10s FALL=10 > /dev/null
let iav = 0
meas tran iav AVG i(VDDB) FROM=$&t0 TO=$&t1 > /dev/null
if t0 < 0 | t1 < 0 | ti0 < 0 | ti1 < 0 | sr < 0 | sf < 0 | sir < 0 | sif < 0 | iav > -1e-9
  let nbad = nbad + 1
end
let per = (t1 - t0)/8
let perin = (ti1 - ti0)/8
let duty_out_pct = 100*hsum/ncyc/per
let duty_in_pct = 100*hin/ncyc/perin
let tpd_rise_ps = 1e12*tpr/ncyc
let tpd_fall_ps = 1e12*tpf/ncyc
let tpd_skew_ps = tpd_rise_ps - tpd_fall_ps
let slew_rise_ps = 1e12*sr
let slew_fall_ps = 1e12*sf
let slew_ps = slew_rise_ps
if slew_fall_ps > slew_ps
  let slew_ps = slew_fall_ps
end
let slew_in_ps = 1e12*sir
if 1e12*sif > slew_in_ps
  let slew_in_ps = 1e12*sif
end
let power_uw = -1e6*iav*vd
let period_ps = 1e12*per
if nbad > 0
  echo "measure_failures = $&nbad"
  quit 1
end
echo "duty_out_pct = $&duty_out_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "tpd_skew_ps = $&tpd_skew_ps"
echo "slew_ps = $&slew_ps"
echo "slew_rise_ps = $&slew_rise_ps"
echo "slew_fall_ps = $&slew_fall_ps"
echo "slew_in_ps = $&slew_in_ps"
echo "power_uw = $&power_uw"
echo "period_ps = $&period_ps"
echo "src_pw_ps = $srcpws"
quit 0
.endc
.end
