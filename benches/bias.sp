odtap_bias bench: output currents, supply current and sensitivity, output compliance, start-up, power-down
* Figures printed (one "name = number" line each):
*   ibcp_ua, ibamp_ua     output currents into diode-connected pfet_01v8 loads (w=8 l=1) to VDD
*   idd_ua                current drawn by the bias's own VDD pin (the loads' current is not in it)
*   dibcp_dvdd_pct_v      change of ibcp over VDD -50 mV .. +50 mV around the corner's VDD, in % per V
*   ibcp_comp_dev_pct     largest |ibcp(V) - ibcp_ua| / ibcp_ua over IBCP at 0.6 V .. VDD - 0.3 V, %
*   ibamp_comp_dev_pct    the same for IBAMP
*   startup_ok            1 when a 1 us VDD ramp (0 to VDD, ENB low) brings both outputs to within 2 %
*                         of their DC values at 5 us, else 0
*   t_settle_ns           from the start of the 1 us ramp until ibcp stays within 2 % of its DC value
*   t_enb_settle_ns       from an ENB high-to-low step (off state, VDD on) until ibcp stays within 2 %
*   enb_restart_ok        1 when, after each of two ENB high-to-low steps, both outputs come back
*                         within 2 % of their DC values, else 0
*   enb_off_ua            the larger output current with ENB high (DC)
*   enb_idd_off_ua        the bias's VDD pin current with ENB high (DC)
*   vload_ibcp_v          the voltage on IBCP with its diode load (the load sits at the low end of
*                         the output range, so the supply sensitivity above is a worst case)
* The ramp and ENB checks read 100 ns averages ending at 5 us, 2.9 us and 5.9 us; ENB high must
* leave under 0.01 uA at 3.9 us.
* The supply is {vdd}; models, .temp and the odtap_bias subcircuit come from the sign-off header.

* xmu below 0.5 damps the trapezoidal rule's point-to-point ringing, which otherwise leaves a
* 0.2 % sawtooth on the load currents after the ENB step (numerical: gear shows none)
.option method=trap xmu=0.45

* shared supply for the bias pins (through 0 V meters) and for the loads
VSUP vdd 0 {vdd}

* A: the main instance, ENB low, diode-connected PMOS loads through 0 V current meters
VIDA vdd vdda 0
VENA ena 0 0
XA vdda 0 ena ibcpa ibampa odtap_bias
VMCA lca ibcpa 0
VMAA laa ibampa 0
XLCA lca lca vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CW_ICA ibcpa 0 5f  ; bench: 50 um of wire from the bias to the pump
CW_IAA ibampa 0 5f  ; bench: 50 um of wire from the bias to the pump
XLAA laa laa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C: compliance instance, each output held by a swept source (IBCP) or a fixed one (IBAMP)
VIDC vdd vddc 0
VENC enc 0 0
XC vddc 0 enc ibcpc ibampc odtap_bias
VOC ibcpc 0 1.0
VOA ibampc 0 1.0

* D: powered-down instance, ENB high, loads as in A
VIDD vdd vddd 0
VEND endd 0 {vdd}
XD vddd 0 endd ibcpd ibampd odtap_bias
VMCD lcd ibcpd 0
VMAD lad ibampd 0
XLCD lcd lcd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLAD lad lad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* R: start-up instance, supply ramped from 0 to VDD in 1 us, ENB low, loads on the same ramp
VRMP vddr 0 pwl(0 0 1u {vdd})
VENR enr 0 0
XR vddr 0 enr ibcpr ibampr odtap_bias
VMCR lcr ibcpr 0
VMAR lar ibampr 0
XLCR lcr lcr vddr vddr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CW_ICR ibcpr 0 5f
CW_IAR ibampr 0 5f
XLAR lar lar vddr vddr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* T: ENB toggled: high (off) until 1 us, low to 3 us, high to 4 us, low from 4 us; 10 ns edges
VENT ent 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)
XT vdd 0 ent ibcpt ibampt odtap_bias
VMCT lct ibcpt 0
VMAT lat ibampt 0
XLCT lct lct vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CW_ICT ibcpt 0 5f
CW_IAT ibampt 0 5f
XLAT lat lat vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set wr_singlescale
set wr_vecnames
* ---- DC at the corner's VDD
op
let ibcp = i(VMCA)*1e6
let ibamp = i(VMAA)*1e6
let idd = i(VIDA)*1e6
let ioffc = abs(i(VMCD))*1e6
let ioffa = abs(i(VMAD))*1e6
let ioff = ioffc
if ioffa > ioffc
  let ioff = ioffa
end
let iddoff = abs(i(VIDD))*1e6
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
set s_vnom = $&vnom
set s_vlo = $&vlo
set s_vhi = $&vhi
set s_vtop = $&vtop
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
* ---- output compliance: sweep each output from 0.6 V to VDD - 0.3 V
dc VOC 0.6 $s_vtop 0.01
let dc_c = abs(-i(VOC)*1e6 - $s_ibcp)/$s_ibcp*100
let devc = vecmax(dc_c)
echo "ibcp_comp_dev_pct = $&devc"
wrdata comp_ibcp.txt -i(VOC)
dc VOA 0.6 $s_vtop 0.01
let dc_a = abs(-i(VOA)*1e6 - $s_ibamp)/$s_ibamp*100
let deva = vecmax(dc_a)
echo "ibamp_comp_dev_pct = $&deva"
* ---- transient: VDD ramp (instance R) and ENB toggles (instance T)
tran 1n 6u
let icr = i(VMCR)*1e6
let iar = i(VMAR)*1e6
let ict = i(VMCT)*1e6
let iat = i(VMAT)*1e6
wrdata startup.txt icr iar ict iat v(vddr) v(ent)
* currents averaged over 100 ns windows ending at 5 us (ramp), 2.9 us and 5.9 us (after the two ENB
* releases) and 3.9 us (ENB high); vector arithmetic, no .meas. A window holding no time point
* makes nw = 0, which fails both checks below.
let tm = time
let w5 = (tm gt 4.9u)*(tm le 5u)
let w29 = (tm gt 2.8u)*(tm le 2.9u)
let w59 = (tm gt 5.8u)*(tm le 5.9u)
let w39 = (tm gt 3.8u)*(tm le 3.9u)
let nw = mean(w5)*mean(w29)*mean(w59)*mean(w39)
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
if nw = 0
  let ok = 0
end
if abs(icr5 - $s_ibcp) > 0.02*$s_ibcp
  let ok = 0
end
if abs(iar5 - $s_ibamp) > 0.02*$s_ibamp
  let ok = 0
end
echo "startup_ok = $&ok"
let ok2 = 1
if nw = 0
  let ok2 = 0
end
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
* of the ramp, and from the second ENB release at 4.01 us
let outr = abs(icr - $s_ibcp) gt 0.02*$s_ibcp
let tsr = vecmax(outr*tm)*1e9
echo "t_settle_ns = $&tsr"
let outt = (abs(ict - $s_ibcp) gt 0.02*$s_ibcp)*(tm gt 4.01u)
let tse = (vecmax(outt*tm) - 4.01u)*1e9
echo "t_enb_settle_ns = $&tse"
.endc
.end
