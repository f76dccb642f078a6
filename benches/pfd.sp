odtap_pfd bench: reset time, UP/DN skew, gain linearity, complement skew, enable, range, power
*
* Designer's deck for circuits/odtap_pfd.spice. Models, .temp, {vdd} and the cells come from the
* sign-off header (signoff sim ... pfd --corner C), so this deck includes no model file.
*
* Drive: REF and FB come from two pulse sources (100 ps edges) through sky130_fd_sc_hd__buf_2
* (the buffers have their own supply, so the PFD's supply current is its own). FB's source is
* delayed by dfb from REF's: dfb > 0 means FB is late (UP should win). Load: 5 fF on each of
* UP, UPB, DN, DNB (the pump's switch gates).
*
* Runs (each a fresh transient; method=trap; all edges are timed at VDD/2):
*  1. phase sweep at 200 MHz: dfb = 0, +-2, +-5, +-20, +-100 ps (linearity, 1 ps steps) and
*     +-0.25, +-0.5, +-0.75, +-0.9 T (range, 2 ps steps). The UP-DN width difference dw is taken
*     from the averages of UP and DN over two whole periods after three settling periods:
*     dw = T*(<UP> - <DN>)/VDD.
*  2. frequency detection: REF 200 MHz with FB 150 MHz, then the reverse (2 ps steps).
*  3. enable: EN low for three periods with FB 1.5 ns late, then EN rises (a) while REF is high
*     and before FB's edge (DN must act first), (b) while both are low (UP must act first)
*     (2 ps steps).
*  4. range at 150 MHz: dfb = +-0.9 T (2 ps steps), dw as in run 1.
* Figures:
*  t_rst_ps        mean width of UP and DN at dfb = 0 (VDD/2 to VDD/2), 200 MHz
*  updn_skew_ps    t(UP rise) - t(DN rise) at dfb = 0
*  gain_lin_pct    worst |(dw(d) - dw(0))/d - 1| over d = +-2, +-5, +-20, +-100 ps, in %
*  updn_offset_ps  dw(0): the UP-DN width difference at zero phase error
*  range_err_pct   worst |dw(d)/d - 1| over the range points of runs 1 and 4, in %
*  range_ok        1 when range_err_pct < 5 (the detector holds its state out to +-0.9 T)
*  upb_skew_ps     t(UPB crossing) - t(UP crossing), the larger in size of the two edges, dfb = 0
*  dnb_skew_ps     the same for DNB against DN
*  fdet_ok         1 when <UP> - <DN> > 0.2 VDD with REF faster, and < -0.2 VDD with FB faster
*  en_hold_ok      1 when, with EN low, UP and DN stay below 0.1 VDD and UPB, DNB above 0.9 VDD
*  en_first_ok     1 when after EN rises the first output to rise is the one whose input edge
*                  comes first (both cases), with the width that edge calls for (within 10%)
*  power_uw        mean power from the PFD's VDD at 200 MHz, dfb = 0
*  checks_ok       1 when every measurement of this deck succeeded (a failed one prints 0 here)
.param TR=5n TF=5n t0=5n dfb=0 ten=0.2n
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
VR rs 0 PULSE(0 {vdd} {t0} 100p 100p {TR/2-100p} {TR})
VF fs 0 PULSE(0 {vdd} {t0+dfb} 100p 100p {TF/2-100p} {TF})
XBR rs 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
XBF fs 0 0 vddb vddb fb sky130_fd_sc_hd__buf_2
XP vdd 0 en ref fb up upb dn dnb odtap_pfd
CUP up 0 5f
CUPB upb 0 5f
CDN dn 0 5f
CDNB dnb 0 5f
.option method=trap
.control
set wr_singlescale
set wr_vecnames
* vectors made before the first analysis live in the constants plot and keep their values
* across runs; everything made after a run belongs to that run's plot
let fails = 0
let gerr = 0
let rerr = 0
let dw0 = 0
let i = 0
let g = 0
let fdet_ok = 0
let enh = 1
let enf = 1
let wfirst = 0
let dwk = 0
let fd = vector(2)
let dpts = vector(17)
let dws = vector(17)
* figs: t_rst_ps updn_skew_ps upb_skew_ps dnb_skew_ps power_uw
let figs = vector(5)
* ---------------------------------------------------------------- 1. phase sweep
let k = 0
foreach d 0 2e-12 -2e-12 5e-12 -5e-12 20e-12 -20e-12 100e-12 -100e-12 1.25e-9 -1.25e-9 2.5e-9 -2.5e-9 3.75e-9 -3.75e-9 4.5e-9 -4.5e-9
  alterparam dfb = $d
  alterparam TR = 5n
  alterparam TF = 5n
  alterparam ten = 0.2n
  reset
  if k < 9
    tran 1p 28n 0 1p
  else
    tran 2p 28n 0 2p
  end
  let vh = v(vdd)[0]/2
  let vv = v(vdd)[0]
  let aup = -1
  let adn = -1
  meas tran aup AVG v(up) FROM=17.5n TO=27.5n
  meas tran adn AVG v(dn) FROM=17.5n TO=27.5n
  if aup < 0
    let fails = fails + 1
  end
  if adn < 0
    let fails = fails + 1
  end
  let dpts[k] = $d
  let dws[k] = 5n*(aup - adn)/vv
  let dwk = dws[k]
  echo "point: dfb $d s, dw $&dwk s"
  if k = 0
    let tur = -1
    let tuf = -1
    let tdr = -1
    let tdf = -1
    let tubf = -1
    let tubr = -1
    let tdbf = -1
    let tdbr = -1
    let iav = 1
    meas tran tur WHEN v(up)=$&vh RISE=3
    meas tran tuf WHEN v(up)=$&vh FALL=3
    meas tran tdr WHEN v(dn)=$&vh RISE=3
    meas tran tdf WHEN v(dn)=$&vh FALL=3
    meas tran tubf WHEN v(upb)=$&vh FALL=3
    meas tran tubr WHEN v(upb)=$&vh RISE=3
    meas tran tdbf WHEN v(dnb)=$&vh FALL=3
    meas tran tdbr WHEN v(dnb)=$&vh RISE=3
    meas tran iav AVG i(vdd) FROM=17.5n TO=27.5n
    if tur < 0 | tuf < 0 | tdr < 0 | tdf < 0 | tubf < 0 | tubr < 0 | tdbf < 0 | tdbr < 0 | iav > 0
      let fails = fails + 1
    end
    let t_rst_ps = 1e12*((tuf - tur) + (tdf - tdr))/2
    let updn_skew_ps = 1e12*(tur - tdr)
    let s1 = 1e12*(tubf - tur)
    let s2 = 1e12*(tubr - tuf)
    let upb_skew_ps = s1
    if abs(s2) > abs(s1)
      let upb_skew_ps = s2
    end
    let s1 = 1e12*(tdbf - tdr)
    let s2 = 1e12*(tdbr - tdf)
    let dnb_skew_ps = s1
    if abs(s2) > abs(s1)
      let dnb_skew_ps = s2
    end
    let power_uw = -1e6*iav*vv
    let figs[0] = t_rst_ps
    let figs[1] = updn_skew_ps
    let figs[2] = upb_skew_ps
    let figs[3] = dnb_skew_ps
    let figs[4] = power_uw
  end
  let k = k + 1
end
let dw0 = dws[0]
let i = 1
while i < 9
  let g = abs((dws[i] - dw0)/dpts[i] - 1)
  if g > gerr
    let gerr = g
  end
  let i = i + 1
end
while i < 17
  let g = abs(dws[i]/dpts[i] - 1)
  if g > rerr
    let rerr = g
  end
  let i = i + 1
end
* ---------------------------------------------------------------- 2. frequency detection
let k = 0
foreach fr 5n 6.6667n
  if k = 0
    alterparam TR = 5n
    alterparam TF = 6.6667n
  else
    alterparam TR = 6.6667n
    alterparam TF = 5n
  end
  alterparam dfb = 0
  alterparam ten = 0.2n
  reset
  tran 2p 65n 0 2p
  let vv = v(vdd)[0]
  let aup = -1
  let adn = -1
  meas tran aup AVG v(up) FROM=5n TO=65n
  meas tran adn AVG v(dn) FROM=5n TO=65n
  if aup < 0 | adn < 0
    let fails = fails + 1
  end
  let fd[k] = (aup - adn)/vv
  let dwk = fd[k]
  echo "fdet: REF period $fr, (<UP>-<DN>)/VDD $&dwk"
  let k = k + 1
end
if fd[0] > 0.2 & fd[1] < -0.2
  let fdet_ok = 1
end
* ---------------------------------------------------------------- 3. enable hold and first edge
let k = 0
foreach te 20.5e-9 24.5e-9
  alterparam TR = 5n
  alterparam TF = 5n
  alterparam dfb = 1.5n
  alterparam ten = $te
  reset
  tran 2p 40n 0 2p
  let vv = v(vdd)[0]
  let vh = vv/2
  let mu = 9
  let md = 9
  let mub = -9
  let mdb = -9
  meas tran mu MAX v(up) FROM=1n TO=$te
  meas tran md MAX v(dn) FROM=1n TO=$te
  meas tran mub MIN v(upb) FROM=1n TO=$te
  meas tran mdb MIN v(dnb) FROM=1n TO=$te
  if mu = 9 | md = 9 | mub = -9 | mdb = -9
    let fails = fails + 1
  end
  if mu > 0.1*vv | md > 0.1*vv | mub < 0.9*vv | mdb < 0.9*vv
    let enh = 0
  end
  let tu1 = -1
  let tu1f = -1
  let td1 = -1
  let td1f = -1
  meas tran tu1 WHEN v(up)=$&vh RISE=1
  meas tran tu1f WHEN v(up)=$&vh FALL=1
  meas tran td1 WHEN v(dn)=$&vh RISE=1
  meas tran td1f WHEN v(dn)=$&vh FALL=1
  if tu1 < 0 | td1 < 0 | tu1f < 0 | td1f < 0
    let fails = fails + 1
    let enf = 0
  end
  if k = 0
    let wfirst = td1f - td1
    let wexp = 3.5n + figs[0]*1e-12
    if td1 > tu1 | abs(wfirst/wexp - 1) > 0.1
      let enf = 0
    end
  else
    let wfirst = tu1f - tu1
    let wexp = 1.5n + figs[0]*1e-12
    if tu1 > td1 | abs(wfirst/wexp - 1) > 0.1
      let enf = 0
    end
  end
  echo "enable: EN rises at $te s, first UP rise $&tu1 s, first DN rise $&td1 s, first pulse $&wfirst s"
  let k = k + 1
end
* ---------------------------------------------------------------- 4. range at 150 MHz
foreach d 6.0e-9 -6.0e-9
  alterparam TR = 6.6667n
  alterparam TF = 6.6667n
  alterparam t0 = 6.6667n
  alterparam dfb = $d
  alterparam ten = 0.2n
  reset
  tran 2p 37.5n 0 2p
  let vv = v(vdd)[0]
  let aup = -1
  let adn = -1
  meas tran aup AVG v(up) FROM=23.3333n TO=36.6667n
  meas tran adn AVG v(dn) FROM=23.3333n TO=36.6667n
  if aup < 0 | adn < 0
    let fails = fails + 1
  end
  let dwk = 6.6667n*(aup - adn)/vv
  echo "point150: dfb $d s, dw $&dwk s"
  let dd = $d
  let g = abs(dwk/dd - 1)
  if g > rerr
    let rerr = g
  end
end
* ---------------------------------------------------------------- figures
let ok = 0
if fails = 0
  let ok = 1
end
let gain_lin_pct = 100*gerr
let updn_offset_ps = 1e12*dw0
let range_err_pct = 100*rerr
let range_ok = 0
if range_err_pct < 5
  let range_ok = 1
end
let t_rst_ps = figs[0]
let updn_skew_ps = figs[1]
let upb_skew_ps = figs[2]
let dnb_skew_ps = figs[3]
let power_uw = figs[4]
echo "t_rst_ps = $&t_rst_ps"
echo "updn_skew_ps = $&updn_skew_ps"
echo "gain_lin_pct = $&gain_lin_pct"
echo "updn_offset_ps = $&updn_offset_ps"
echo "range_err_pct = $&range_err_pct"
echo "range_ok = $&range_ok"
echo "upb_skew_ps = $&upb_skew_ps"
echo "dnb_skew_ps = $&dnb_skew_ps"
echo "fdet_ok = $&fdet_ok"
echo "en_hold_ok = $&enh"
echo "en_first_ok = $&enf"
echo "power_uw = $&power_uw"
echo "checks_ok = $&ok"
.endc
.end
