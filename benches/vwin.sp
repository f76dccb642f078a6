odtap_vwin bench: thresholds both ways, hysteresis, delay, kick on VCTRL, input capacitance, current
* ------------------------------------------------------------------------------------------
* Deck for circuits/odtap_vwin.spice, run by `signoff sim signoff/odtap.toml vwin --corner C`
* and by `signoff run`; benches/vwin_post.py reads the tables it writes and prints most figures.
* Models, .temp, {vdd} and the cells (odtap_vwin, odtap_bias, odtap_cloop, the kit's
* sky130_fd_sc_hd__dfrtp_1) come from the sign-off header, so this deck includes no model file.
*
* Circuit: one odtap_vwin (XW) on its own supply meter VIDW. Its IBIAS is the IBCP output of an
*   odtap_bias (XB, ENB low), as odtap_core feeds it (the core's node IBVW), through the meter VMIB
*   and 50 um of wire; XB's IBAMP, which feeds the pump's amplifier in odtap_core, is tied to VSS
*   here (that output branch then carries no current; the bias core and IBCP are other branches). VCTRL is a loop-like node: odtap_cloop plus 80 fF for the pump's and the
*   line's inputs (about 1.7 pF), driven from the bench sources VRAMP and VSTEP (in series)
*   through RS, 1 MOhm in the ramp (a high-impedance source like the pump's, tau = 1.7 us) and
*   10 Ohm in the step and AC runs. The meter VMK between that node and XW's VCTRL pin measures
*   the current into the block's gates. LO and HI each drive 100 um of wire (10 fF) into the D
*   pin of a sky130_fd_sc_hd__dfrtp_1 (CLK low, RESET_B high; the logic's synchroniser). This
*   circuit and its sources are benches/vwin_harness.sp, which the line bench (benches/line.sp)
*   includes too, so that it measures the held window at its corner with this run 1 and
*   benches/vwin_post.py's definitions; VCTRL's node is vcw there and here.
* Runs (method=trap; limits by count: fixed ramp times and maximum steps):
*   1. Ramp (RS = 1 MOhm): VRAMP from 0.30 V up to 1.50 V and back down to 0.30 V. It moves at
*      20 mV/us between the thresholds and at 0.5 mV/us through two slow windows, 0.45 .. 0.62 V
*      (LO's thresholds) and 1.06 .. 1.22 V (HI's), both ways (LO's window began at 0.50 V until
*      the fault vwin_lo_ref_wrong_tap, which lowers LO's falling threshold by about a tenth, put
*      it at 0.50 V at ss_cold, inside the slope check's span of the window's end, so the model
*      bench refused that corner's reading and the fault's row gave no value there); the maximum step is 1 us, so VCTRL
*      moves 0.5 mV a step where a threshold lies (the crossing is interpolated between steps).
*      In scratch runs at tt a threshold moved by under 0.4 mV from 2 mV/us to 0.5 mV/us. Written
*      to ramp.txt: v(vcw) (VCTRL), LO, HI, the gate current i(VMK), the block's supply current
*      i(VIDW) and the bias current i(VMIB). The ramp's levels are times .param kr (1; run 2 sets
*      it to 0). A threshold within about 3 mV of a slow window's end fails the post script's
*      slope check (its span, +-5 us, reaches the fast ramp): at fs, 125 C, 1.89 V HI's rising
*      threshold lies 2.3 mV under 1.22 V (1.2177 V, measured with kr = 1.02) and the bench refuses
*      that point; `--at kr=1.02` moves the windows to 0.459 .. 0.632 and 1.081 .. 1.244 V (`make
*      vwin-pvt` runs its sweep both ways).
*   2. Steps (RS = 10 Ohm), from the thresholds that run 1 measured (the control block below):
*      VCTRL starts at vlo_fall - 20 mV; at 3 us it steps to vlo_rise + 20 mV (LO falls), at 6 us
*      back to vlo_fall - 20 mV (LO rises); at 9 us it moves to vhi_fall - 20 mV, at 14 us steps
*      to vhi_rise + 20 mV (HI rises), at 17 us back to vhi_fall - 20 mV (HI falls); 1 ns edges,
*      20 us in all, maximum step 2 ns. Written to step.txt.
*   3. AC (RS = 10 Ohm): the operating point and a 1 MHz small signal at VCTRL = 0.50, 0.55,
*      0.60, 0.85, 1.10, 1.15 and 1.20 V; the input capacitance is Im(i(VMK)) / (2 pi f).
* Figures (the post script's, from ramp.txt and step.txt; every one defined in vwin_post.py):
*   vlo_rise_v, vlo_fall_v    VCTRL (at the pin) when LO crosses VDD/2 falling on the way up /
*                             rising on the way down
*   vhi_rise_v, vhi_fall_v    VCTRL when HI crosses VDD/2 rising on the way up / falling on the
*                             way down
*   lo_hyst_mv, hi_hyst_mv    vlo_rise - vlo_fall, vhi_rise - vhi_fall
*   dly_lo_off_ns, dly_lo_on_ns, dly_hi_on_ns, dly_hi_off_ns   run 2: from the step's 50 % to
*                             the output's VDD/2 crossing (LO falls, LO rises, HI rises, HI falls)
*   kick_fc                   the largest charge that moves through VCTRL's pin when an output
*                             switches (run 1, each of the four switchings, less the gate's
*                             steady ramp current); kick_uv the largest of those charges over
*                             the node's 1.7 pF, in uV
*   i_total_ua                the block's supply current (IBIAS's 10 uA, which MPD draws from
*                             VDD, included), the largest 10 us mean over run 1
*   ibias_ua                  the current that odtap_bias sinks from IBIAS (run 1's first 5 us)
*   out_low_max_v, out_high_min_v   LO's and HI's highest level while low and lowest while high,
*                             over run 1 away from their edges (full-swing levels)
*   and from the deck itself (run 3): cin_max_ff, the largest input capacitance of the seven
*   points; cin_mid_ff, the one at 0.85 V.
* A threshold that run 1 does not find, an output with more than one edge per threshold crossing
* (chatter), or a crossing outside a slow window stops the bench with an error (non-zero exit);
* no figure is printed from a measurement that failed.

.option method=trap
* the window detector, its bias, VCTRL's node and sources, and the loads
.include benches/vwin_harness.sp

.control
set wr_singlescale
set wr_vecnames
* made before the first analysis, these live in the constants plot and keep their values
let cinv = vector(7)
let k = 0
* ---- 1. ramp
tran 1u 1435u 0 1u
wrdata ramp.txt v(vcw) v(lo) v(hi) i(vmk) i(vidw) i(vmib)
let vh = v(vdd)[0]/2
* the thresholds, for the step levels of run 2 (the post script measures them again, with its
* checks, and checks the step levels against them); preset, so a failed measure is caught
let vlor = -1
let vlof = -1
let vhir = -1
let vhif = -1
meas tran vlor find v(vcw) when v(lo)=$&vh fall=1 > /dev/null
meas tran vhir find v(vcw) when v(hi)=$&vh rise=1 > /dev/null
meas tran vhif find v(vcw) when v(hi)=$&vh fall=1 > /dev/null
meas tran vlof find v(vcw) when v(lo)=$&vh rise=1 > /dev/null
if vlor < 0 | vlof < 0 | vhir < 0 | vhif < 0
  echo "measure_failures = 1"
  quit 1
end
let la0 = vlof - 0.02
let la1 = vlor + 0.02
let lb0 = vhif - 0.02
let lb1 = vhir + 0.02
set s_a0 = $&la0
set s_a1 = $&la1
set s_b0 = $&lb0
set s_b1 = $&lb1
* ---- 2. steps
alterparam rs = 10
alterparam kr = 0
alterparam ks = 1
alterparam a0 = $s_a0
alterparam a1 = $s_a1
alterparam b0 = $s_b0
alterparam b1 = $s_b1
reset
tran 2n 20u 0 2n
wrdata step.txt v(vcw) v(lo) v(hi)
* ---- 3. input capacitance (VSTEP's DC value sets VCTRL; VRAMP is 0 with kr = 0)
foreach lv 0.50 0.55 0.60 0.85 1.10 1.15 1.20
  alter VSTEP dc = $lv
  op
  ac lin 1 1meg 1meg
  let cinv[k] = imag(i(vmk))/(2*3.14159265358979*1e6)*1e15
  let k = k + 1
end
let cmax = vecmax(cinv)
let cmid = cinv[3]
echo "cin_max_ff = $&cmax"
echo "cin_mid_ff = $&cmid"
.endc
.end
