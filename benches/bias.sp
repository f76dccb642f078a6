odtap_bias bench: output currents, supply current and sensitivity, output compliance, start-up, power-down
* Figures printed (one "name = number" line each):
*   ibcp_ua, ibamp_ua     output currents into their load, the pump (odtap_cp's IBCP and IBAMP
*                         inputs, diode-connected pfet_01v8_lvt), each through 50 um of wire (5 fF)
*   idd_ua                current drawn by the bias's own VDD pin (the pump's current is not in it)
*   dibcp_dvdd_pct_v      change of ibcp over VDD -50 mV .. +50 mV around the corner's VDD, in % per V
*                         (the bias and its pump load on the same supply)
*   ibcp_comp_dev_pct     largest |ibcp(V) - ibcp_ua| / ibcp_ua over IBCP at 0.6 V .. VDD - 0.3 V, %
*   ibamp_comp_dev_pct    the same for IBAMP
*   startup_ok            1 when a 1 us VDD ramp (0 to VDD, ENB low) brings both outputs to within 2 %
*                         of their DC values at 3.9 us, else 0
*   t_settle_ns           from the start of the 1 us ramp until ibcp stays within 2 % of its DC value
*   t_enb_settle_ns       from an ENB high-to-low step (off state, VDD on) until ibcp stays within 2 %
*   enb_restart_ok        1 when, after each of two ENB high-to-low steps, both outputs come back
*                         within 2 % of their DC values, else 0
*   enb_off_ua            the larger output current with ENB high (DC, instance T before its
*                         first ENB release)
*   enb_idd_off_ua        the bias's VDD pin current with ENB high (DC, the same)
*   vload_ibcp_v          the voltage on IBCP with its pump load
* The ramp and ENB checks read 100 ns averages ending at 3.9 us (ramp), 1.9 us and 3.9 us (after
* the two ENB releases); ENB high must leave under 0.01 uA in the 100 ns ending at 2.4 us. Every
* figure is vector arithmetic on the analyses (no measure statement, so none can fail and leave a
* stale value); a window holding no time point ends the run with an error. Limits by count: each
* compliance sweep has 11 points (0.6 V to VDD - 0.3 V in ten equal steps; every point of a DC
* sweep here takes gmin stepping, so finer sweeps cost minutes), one 4 us transient in 2 ns steps.
* During the sweeps instances R and T run as A does (supply on, ENB low): their DC states, zero
* supply and power-down, made each point three times as slow.
* The supply is {vdd}; models, .temp and the cells (odtap_bias, odtap_cp) come from the sign-off
* header.

* xmu below 0.5 damps the trapezoidal rule's point-to-point ringing, which otherwise leaves a
* 0.2 % sawtooth on the load currents after the ENB step (numerical: gear shows none)
.option method=trap xmu=0.45

* The load of each running instance is the next stage, an odtap_cp (code 4, COMP = 1, VRST low,
* both switches off: UP and DN low, UPB and DNB high; VCTRL held at 0.71 V, the locked VCTRL
* at tt, by a bench source). Its IBCP and IBAMP inputs are diode-connected PMOS.
.subckt bias_load VDD VSS IBCP IBAMP VCTRL
XCP VDD VSS VSS VDD VSS VDD VDD VSS VSS VDD VSS IBCP IBAMP VCTRL odtap_cp
.ends bias_load

* shared supply for the bias pins (through 0 V meters) and for the loads
VSUP vdd 0 {vdd}
VVC vc 0 0.71

* A: the main instance, ENB low, pump loads through 0 V current meters
VIDA vdd vdda 0
VENA ena 0 0
XA vdda 0 ena ibcpa ibampa odtap_bias
VMCA lca ibcpa 0
VMAA laa ibampa 0
CW_ICA ibcpa 0 5f  ; bench: 50 um of wire from the bias to the pump
CW_IAA ibampa 0 5f  ; bench: 50 um of wire from the bias to the pump
XLA vdd 0 lca laa vc bias_load

* C: compliance instance, each output held by a swept source (IBCP) or a fixed one (IBAMP)
VIDC vdd vddc 0
VENC enc 0 0
XC vddc 0 enc ibcpc ibampc odtap_bias
VOC ibcpc 0 1.0
VOA ibampc 0 1.0

* R: start-up instance, supply ramped from 0 to VDD in 1 us, ENB low, its pump load on the same
* ramp (the pump's VCTRL ramps with it, to 0.71 V). The supply is VR0 (0 V; VDD during the
* compliance sweeps) plus the ramp.
VR0 vddr0 0 0
VRMP vddr vddr0 pwl(0 0 1u {vdd})
VVCR vcr 0 pwl(0 0 1u 0.71)
VENR enr 0 0
XR vddr 0 enr ibcpr ibampr odtap_bias
VMCR lcr ibcpr 0
VMAR lar ibampr 0
CW_ICR ibcpr 0 5f
CW_IAR ibampr 0 5f
XLR vddr 0 lcr lar vcr bias_load

* T: ENB toggled: high (off) until 0.5 us, low to 2 us, high to 2.5 us, low from 2.5 us; 10 ns
* edges. At DC (ENB high) it is also the powered-down instance, loads as in A. ENB is VEN0 (VDD;
* 0 V during the compliance sweeps) plus the toggles as offsets from it.
VEN0 ent0 0 {vdd}
VENT ent ent0 pwl(0 0 0.5u 0 0.51u {-vdd} 2u {-vdd} 2.01u 0 2.5u 0 2.51u {-vdd})
VIDT vdd vddt 0
XT vddt 0 ent ibcpt ibampt odtap_bias
VMCT lct ibcpt 0
VMAT lat ibampt 0
CW_ICT ibcpt 0 5f
CW_IAT ibampt 0 5f
XLT vdd 0 lct lat vc bias_load

.control
set wr_singlescale
set wr_vecnames
* ---- DC at the corner's VDD
op
let ibcp = i(VMCA)*1e6
let ibamp = i(VMAA)*1e6
let idd = i(VIDA)*1e6
let ioffc = abs(i(VMCT))*1e6
let ioffa = abs(i(VMAT))*1e6
let ioff = ioffc
if ioffa > ioffc
  let ioff = ioffa
end
let iddoff = abs(i(VIDT))*1e6
let vload = v(lca)
echo "ibcp_ua = $&ibcp"
echo "ibamp_ua = $&ibamp"
echo "idd_ua = $&idd"
echo "enb_off_ua = $&ioff"
echo "enb_idd_off_ua = $&iddoff"
echo "vload_ibcp_v = $&vload"
* keep the DC figures in variables: vectors go with their plot
set s_ibcp = $&ibcp
set s_ibamp = $&ibamp
let vnom = v(vdd)
let vlo = vnom - 0.05
let vhi = vnom + 0.05
let vtop = vnom - 0.3
let vstep = (vtop - 0.6)/10
set s_vnom = $&vnom
set s_vlo = $&vlo
set s_vhi = $&vhi
set s_vtop = $&vtop
set s_vstep = $&vstep
* ---- supply sensitivity (the loads and the pins move together)
alter VSUP dc = $s_vlo
op
set s_ilo = $&i(VMCA)
alter VSUP dc = $s_vhi
op
set s_ihi = $&i(VMCA)
let sens = ($s_ihi - $s_ilo)*1e6/$s_ibcp/0.1*100
echo "dibcp_dvdd_pct_v = $&sens"
alter VSUP dc = $s_vnom
* ---- output compliance: sweep each output from 0.6 V to VDD - 0.3 V (11 points), R and T running
alter VR0 dc = $s_vnom
alter VEN0 dc = 0
dc VOC 0.6 $s_vtop $s_vstep
let dc_c = abs(-i(VOC)*1e6 - $s_ibcp)/$s_ibcp*100
let devc = vecmax(dc_c)
echo "ibcp_comp_dev_pct = $&devc"
dc VOA 0.6 $s_vtop $s_vstep
let dc_a = abs(-i(VOA)*1e6 - $s_ibamp)/$s_ibamp*100
let deva = vecmax(dc_a)
echo "ibamp_comp_dev_pct = $&deva"
alter VR0 dc = 0
alter VEN0 dc = $s_vnom
* ---- transient: VDD ramp (instance R) and ENB toggles (instance T)
tran 2n 4u
let icr = i(VMCR)*1e6
let iar = i(VMAR)*1e6
let ict = i(VMCT)*1e6
let iat = i(VMAT)*1e6
* currents averaged over 100 ns windows ending at 3.9 us (ramp), 1.9 us and 3.9 us (after the two
* ENB releases) and 2.4 us (ENB high); vector arithmetic, no .meas. A window holding no time point
* makes nw = 0, which ends the run with an error.
let tm = time
let w5 = (tm gt 3.8u)*(tm le 3.9u)
let w29 = (tm gt 1.8u)*(tm le 1.9u)
let w59 = (tm gt 3.8u)*(tm le 3.9u)
let w39 = (tm gt 2.3u)*(tm le 2.4u)
let nw = mean(w5)*mean(w29)*mean(w59)*mean(w39)
if nw = 0
  echo "measure_failures = 1"
  quit 1
end
let d5 = mean(w5) + (mean(w5) eq 0)
let d29 = mean(w29) + (mean(w29) eq 0)
let d59 = mean(w59) + (mean(w59) eq 0)
let icr5 = mean(icr*w5)/d5
let iar5 = mean(iar*w5)/d5
let ict25 = mean(ict*w29)/d29
let iat25 = mean(iat*w29)/d29
let ict59 = mean(ict*w59)/d59
let iat59 = mean(iat*w59)/d59
let ict35 = vecmax(abs(ict)*w39)
let ok = 1
if abs(icr5 - $s_ibcp) > 0.02*$s_ibcp
  let ok = 0
end
if abs(iar5 - $s_ibamp) > 0.02*$s_ibamp
  let ok = 0
end
echo "startup_ok = $&ok"
let ok2 = 1
if abs(ict25 - $s_ibcp) > 0.02*$s_ibcp
  let ok2 = 0
end
if abs(iat25 - $s_ibamp) > 0.02*$s_ibamp
  let ok2 = 0
end
if abs(ict59 - $s_ibcp) > 0.02*$s_ibcp
  let ok2 = 0
end
if abs(iat59 - $s_ibamp) > 0.02*$s_ibamp
  let ok2 = 0
end
if abs(ict35) > 0.01
  let ok2 = 0
end
echo "enb_restart_ok = $&ok2"
* settling: the last time at which a current is more than 2 % from its DC value, from the start
* of the ramp, and from the second ENB release at 2.51 us
let outr = abs(icr - $s_ibcp) gt 0.02*$s_ibcp
let tsr = vecmax(outr*tm)*1e9
echo "t_settle_ns = $&tsr"
let outt = (abs(ict - $s_ibcp) gt 0.02*$s_ibcp)*(tm gt 2.51u)
let tse = (vecmax(outt*tm) - 2.51u)*1e9
echo "t_enb_settle_ns = $&tse"
.endc
.end
