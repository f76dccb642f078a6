odtap_pfd bench: reset time, UP/DN skew, gain linearity, complement skew, enable, range, power
*
* Deck for circuits/odtap_pfd.spice, run by `signoff sim signoff/odtap.toml pfd --corner C` and by
* `signoff run`. Models, .temp, {vdd} and the cells come from the sign-off header, so this deck
* includes no model file.
*
* Drive: REF and FB come from two pulse sources (100 ps edges) through sky130_fd_sc_hd__buf_2
* (the buffers have their own supply, so the PFD's supply current is its own). FB's source is
* delayed by dfb from REF's: dfb > 0 means FB is late (UP should win).
* Load: on each of UP, UPB, DN, DNB, 20 um of wire (2 fF) into the pump's input stage, a copy of
* odtap_cp's local switch driver (one inverter, pfet 1.68 / nfet 0.84, with 5 fF for the switch
* gate behind it), on its own supply. A whole odtap_cp with its odtap_bias as the load made each
* transient 2.5 times as long (11.5 s against 4.6 s of CPU time for one 8.5 ns run at 2 ps steps,
* tt) and the bench 3m46 s long at ss_hot; at tt the two loads give the same figures to 0.1 ps
* and 0.01 points of gain error (t_rst_ps 211.6 / 211.5, gain_lin_pct 2.31 / 2.32), while 7 fF
* capacitors in place of the inverters read gain_lin_pct 3.5. The copy must follow odtap_cp's
* driver sizes.
*
* Runs (each a fresh transient; method=trap; all edges are timed at VDD/2; limits by count: every
* run lasts a fixed number of reference periods, at most 2 ps a step for dfb = 0 and the
* linearity points, 10 ps for the range, frequency and enable runs; at tt a 5 ps step read the
* gain error at +-2 ps as 3.4 % and a 10 ps step as 8.0 %, against 2.3 % at 1 ps and at 2 ps):
*  EN rises at 0.2 ns in runs 1, 2 and 4; the detector retimes it on REF's first rising edge
*  (odtap_pfd's header, Enable), which it does not count. So that REF's next edge is counted
*  first where REF leads, FB's train starts one period late in runs 1 and 4 (fbd = T): the first
*  counted pair is REF's second edge with FB's first, and each run is timed on the second counted
*  cycle, as it was before EN was retimed (notes/pfd-enable-retime-load.md).
*  The range points with FB leading (dfb < 0) leave REF's second pulse out (skip = 1: a single
*  -VDD pulse in series with REF's source) and start FB's train two periods late (fbd = 2 T): the
*  detector blanks a FB edge within its blanking time after the REF edge that took EN, which at
*  -0.9 T (FB 0.1 T after each REF edge) would otherwise start it with REF's next edge
*  (notes/pfd-enable-blank.md); so FB's first edge falls between the missing pulse and REF's
*  third, and leads it by |dfb|.
*  1. phase sweep at 200 MHz: dfb = 0 (edges timed on the second counted cycle, at 11 ns), +-2,
*     +-20, +-100 ps (linearity), with REF's first edge at 1 ns and the UP-DN width difference dw
*     taken from the averages of UP and DN over the period 8.5 to 13.5 ns: dw = T*(<UP> -
*     <DN>)/VDD; and +-0.25, +-0.5, +-0.75, +-0.9 T (range), REF's first edge at 5 ns, averages
*     over the two periods 12.5 to 22.5 ns. There is no +-5 ps point: at ss_hot both +-5 ps transients stopped
*     with "timestep too small" on the source of the earlier input, at its edge 5 ps before the
*     other's (2 ps steps); +-2 and +-20 ps bracket it.
*  2. frequency detection: REF 200 MHz with FB 150 MHz, then the reverse; averages over 5 to 25 ns
*     (one beat period of 20 ns).
*  3. enable, first edge: EN low with FB 2.5 ns (T/2) late (REF's edges at 5 + 5 k ns), then EN
*     rises (a) at 15.5 ns, while REF is high, (b) at 19.5 ns, while both are low, (c) at 19.95 ns,
*     50 ps before REF's source edge: each time the detector takes EN at a REF edge (the next, or
*     for (c) the one after if it is too late for the next), and FB's edge after it is counted
*     first: DN must act first, 2.5 ns wide. T/2 is the least lag of P8 behind P0 that the logic
*     starts a band with (a minimum delay of at least half a period).
*  3b. enable, blank: the same with FB 0.2 ns late and EN at 19.5 ns: FB's edge just after the REF
*     edge that took EN falls inside the blanking time and must not be counted; REF's next edge is
*     counted first, and UP must act first, 0.2 ns wide (a line just over one period).
*  4. range at 150 MHz: dfb = +-0.9 T, dw as in run 1 over the two periods 16.67 to 30 ns.
* Every measure is preset and checked: if any fails, the deck prints measure_failures and exits
* with an error, so no figure is printed from a failed measure.
* Figures:
*  t_rst_ps        mean width of UP and DN at dfb = 0 (VDD/2 to VDD/2), 200 MHz
*  updn_skew_ps    t(UP rise) - t(DN rise) at dfb = 0
*  gain_lin_pct    worst |(dw(d) - dw(0))/d - 1| over d = +-2, +-20, +-100 ps, in %
*  updn_offset_ps  dw(0): the UP-DN width difference at zero phase error
*  range_err_pct   worst |dw(d)/d - 1| over the range points of runs 1 and 4, in %
*  range_ok        1 when range_err_pct < 5 (the detector holds its state out to +-0.9 T)
*  upb_skew_ps     t(UPB crossing) - t(UP crossing), the larger in size of the two edges, dfb = 0
*  dnb_skew_ps     the same for DNB against DN
*  fdet_ok         1 when <UP> - <DN> > 0.2 VDD with REF faster, and < -0.2 VDD with FB faster
*  en_hold_ok      1 when, with EN low, UP and DN stay below 0.1 VDD and UPB, DNB above 0.9 VDD
*  en_first_ok     1 when after EN rises the first output to rise is DN (FB's edge after the REF
*                  edge that took EN), with the width that edge calls for (within 10%), in all
*                  three cases of run 3
*  en_blank_ok     1 when in run 3b the first output to rise is UP, with the width that REF's next
*                  edge calls for (within 10%): FB's edge inside the blanking time is not counted
*  en_delay_ps     the blanking time's end: REF's rise at the detector's input (the buffer's output,
*                  the last rise before enb falls) to enb's fall, the largest of run 3's cases. A
*                  P8 edge before it is not counted
*  en_arm_ps       REF's rise (the same edge) to the FB master x_d's rise through VDD/2 (armed),
*                  the largest of run 3's cases. A P8 edge after it is counted; between enb's fall
*                  and it, the master is still precharging
*  power_uw        mean power from the PFD's VDD at 200 MHz, dfb = 0
*  tup_ps, tdn_ps  the UP and DN widths (VDD/2 to VDD/2) at dfb = 0, second cycle, 200 MHz
*  updn_width_ps   tdn_ps - tup_ps: what the pump integrates at zero phase error; over mismatch
*                  samples it holds the detector's own asymmetry and that of the two kit buffers
*                  that drive REF and FB (they are not the design's)
*  ref_up_ps       REF (after its kit buffer) rising to UP rising at VDD/2, dfb = 0
.param TR=5n TF=5n t0=5n dfb=0 ten=0.2n fbd=0 skip=0
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
VR rsa 0 PULSE(0 {vdd} {t0} 100p 100p {TR/2-100p} {TR})
* skip = 1 takes REF's second pulse out (a single pulse of -VDD on it, in series)
VRX rs rsa PULSE(0 {-vdd*skip} {t0+TR} 100p 100p {TR/2-100p} 1)
VF fs 0 PULSE(0 {vdd} {t0+dfb+fbd} 100p 100p {TF/2-100p} {TF})
XBR rs 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
XBF fs 0 0 vddb vddb fb sky130_fd_sc_hd__buf_2
XP vdd 0 en ref fb up upb dn dnb odtap_pfd
CW_UP up 0 2f
CW_UPB upb 0 2f
CW_DN dn 0 2f
CW_DNB dnb 0 2f
* the pump's input stage: each of UP, UPB, DN, DNB drives one inverter (odtap_cp's local switch
* drivers, pfet 1.68 / nfet 0.84), whose output carries 5 fF for the switch gate behind it
.subckt pump_input VDD VSS IN
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CG OUT VSS 5f
.ends pump_input
XLU vddb 0 up pump_input
XLUB vddb 0 upb pump_input
XLD vddb 0 dn pump_input
XLDB vddb 0 dnb pump_input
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
let enbk = 1
let edmax = 0
let lag = 0
let eamax = 0
let dwk = 0
let fd = vector(2)
let dpts = vector(15)
let dws = vector(15)
* figs: t_rst_ps updn_skew_ps upb_skew_ps dnb_skew_ps power_uw tup_ps tdn_ps ref_up_ps
let figs = vector(8)
* ---------------------------------------------------------------- 1. phase sweep
let k = 0
foreach d 0 2e-12 -2e-12 20e-12 -20e-12 100e-12 -100e-12 1.25e-9 -1.25e-9 2.5e-9 -2.5e-9 3.75e-9 -3.75e-9 4.5e-9 -4.5e-9
  alterparam dfb = $d
  alterparam TR = 5n
  alterparam TF = 5n
  alterparam ten = 0.2n
  alterparam fbd = 5n
  alterparam skip = 0
  let aup = -1
  let adn = -1
  if k > 6 & $d < 0
    alterparam fbd = 10n
    alterparam skip = 1
  end
  if k < 7
    alterparam t0 = 1n
    reset
    tran 2p 13.5n 0 2p
    meas tran aup AVG v(up) FROM=8.5n TO=13.5n > /dev/null
    meas tran adn AVG v(dn) FROM=8.5n TO=13.5n > /dev/null
  else
    alterparam t0 = 5n
    reset
    tran 10p 23n 0 10p
    meas tran aup AVG v(up) FROM=12.5n TO=22.5n > /dev/null
    meas tran adn AVG v(dn) FROM=12.5n TO=22.5n > /dev/null
  end
  let vh = v(vdd)[0]/2
  let vv = v(vdd)[0]
  if aup < 0 | adn < 0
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
    let trr = -1
    let iav = 1
    meas tran tur WHEN v(up)=$&vh RISE=2 > /dev/null
    meas tran tuf WHEN v(up)=$&vh FALL=2 > /dev/null
    meas tran tdr WHEN v(dn)=$&vh RISE=2 > /dev/null
    meas tran tdf WHEN v(dn)=$&vh FALL=2 > /dev/null
    meas tran tubf WHEN v(upb)=$&vh FALL=2 > /dev/null
    meas tran tubr WHEN v(upb)=$&vh RISE=2 > /dev/null
    meas tran tdbf WHEN v(dnb)=$&vh FALL=2 > /dev/null
    meas tran tdbr WHEN v(dnb)=$&vh RISE=2 > /dev/null
    meas tran trr WHEN v(ref)=$&vh RISE=3 > /dev/null
    meas tran iav AVG i(vdd) FROM=8.5n TO=13.5n > /dev/null
    if tur < 0 | tuf < 0 | tdr < 0 | tdf < 0 | tubf < 0 | tubr < 0 | tdbf < 0 | tdbr < 0 | trr < 0 | iav > 0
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
    let figs[5] = 1e12*(tuf - tur)
    let figs[6] = 1e12*(tdf - tdr)
    let figs[7] = 1e12*(tur - trr)
  end
  let k = k + 1
end
let dw0 = dws[0]
let i = 1
while i < 7
  let g = abs((dws[i] - dw0)/dpts[i] - 1)
  if g > gerr
    let gerr = g
  end
  let i = i + 1
end
while i < 15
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
  alterparam fbd = 0
  alterparam skip = 0
  alterparam t0 = 5n
  alterparam ten = 0.2n
  reset
  tran 10p 25n 0 10p
  let vv = v(vdd)[0]
  let aup = -1
  let adn = -1
  meas tran aup AVG v(up) FROM=5n TO=25n > /dev/null
  meas tran adn AVG v(dn) FROM=5n TO=25n > /dev/null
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
* ---------------------------------------------------------------- 3. enable hold, first edge, blank
* k = 0..2: run 3 (FB T/2 late, DN first); k = 3: run 3b (FB 0.2 ns late, UP first)
let k = 0
foreach te 15.5e-9 19.5e-9 19.95e-9 19.5e-9
  alterparam TR = 5n
  alterparam TF = 5n
  alterparam t0 = 5n
  let lag = 2.5n
  if k = 3
    let lag = 0.2n
  end
  alterparam dfb = $&lag
  alterparam fbd = 0
  alterparam skip = 0
  alterparam ten = $te
  reset
  tran 10p 32n 0 10p
  let vv = v(vdd)[0]
  let vh = vv/2
  let mu = 9
  let md = 9
  let mub = -9
  let mdb = -9
  meas tran mu MAX v(up) FROM=1n TO=$te > /dev/null
  meas tran md MAX v(dn) FROM=1n TO=$te > /dev/null
  meas tran mub MIN v(upb) FROM=1n TO=$te > /dev/null
  meas tran mdb MIN v(dnb) FROM=1n TO=$te > /dev/null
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
  meas tran tu1 WHEN v(up)=$&vh RISE=1 > /dev/null
  meas tran tu1f WHEN v(up)=$&vh FALL=1 > /dev/null
  meas tran td1 WHEN v(dn)=$&vh RISE=1 > /dev/null
  meas tran td1f WHEN v(dn)=$&vh FALL=1 > /dev/null
  if tu1 < 0 | td1 < 0 | tu1f < 0 | td1f < 0
    let fails = fails + 1
    let enf = 0
    let enbk = 0
  end
  if k < 3
    let wfirst = td1f - td1
    let wexp = 2.5n + figs[0]*1e-12
    if td1 > tu1 | abs(wfirst/wexp - 1) > 0.1
      let enf = 0
    end
  else
    let wfirst = tu1f - tu1
    let wexp = 0.2n + figs[0]*1e-12
    if tu1 > td1 | abs(wfirst/wexp - 1) > 0.1
      let enbk = 0
    end
  end
  let trt = -1
  let tenb = -1
  let tarm = -1
  meas tran tenb WHEN v(xp.enb)=$&vh FALL=1 > /dev/null
  if tenb < 0
    let fails = fails + 1
  end
  meas tran trt WHEN v(ref)=$&vh RISE=LAST FROM=1n TO=$&tenb > /dev/null
  if trt < 0
    let fails = fails + 1
  end
  meas tran tarm WHEN v(xp.x_d)=$&vh RISE=1 FROM=$&trt > /dev/null
  if tarm < 0
    let fails = fails + 1
  end
  let ed = tenb - trt
  let ea = tarm - trt
  if k < 3
    if ed > edmax
      let edmax = ed
    end
    if ea > eamax
      let eamax = ea
    end
  end
  echo "enable: FB lag $&lag s, EN rises at $te s, taken at REF's edge at $&trt s (enb falls $&ed s, x_d armed $&ea s later), first UP rise $&tu1 s, first DN rise $&td1 s, first pulse $&wfirst s"
  let k = k + 1
end
* ---------------------------------------------------------------- 4. range at 150 MHz
foreach d 6.0e-9 -6.0e-9
  alterparam TR = 6.6667n
  alterparam TF = 6.6667n
  alterparam t0 = 6.6667n
  alterparam dfb = $d
  alterparam ten = 0.2n
  alterparam fbd = 6.6667n
  alterparam skip = 0
  if $d < 0
    alterparam fbd = 13.3333n
    alterparam skip = 1
  end
  reset
  tran 10p 30.1n 0 10p
  let vv = v(vdd)[0]
  let aup = -1
  let adn = -1
  meas tran aup AVG v(up) FROM=16.6667n TO=30n > /dev/null
  meas tran adn AVG v(dn) FROM=16.6667n TO=30n > /dev/null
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
if fails > 0
  echo "measure_failures = $&fails"
  quit 1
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
let tup_ps = figs[5]
let tdn_ps = figs[6]
let updn_width_ps = tdn_ps - tup_ps
let ref_up_ps = figs[7]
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
echo "en_blank_ok = $&enbk"
let en_delay_ps = 1e12*edmax
let en_arm_ps = 1e12*eamax
echo "en_delay_ps = $&en_delay_ps"
echo "en_arm_ps = $&en_arm_ps"
echo "power_uw = $&power_uw"
echo "tup_ps = $&tup_ps"
echo "tdn_ps = $&tdn_ps"
echo "updn_width_ps = $&updn_width_ps"
echo "ref_up_ps = $&ref_up_ps"
.endc
.end
