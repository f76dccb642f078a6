odtap pump AC bench: the compensation loop and the VDUM follower's loop, each broken at one node
* ------------------------------------------------------------------------------------------
* What it measures
*   odtap_cp's error amplifier and the replica's sink form a two-stage loop: the amplifier
*   compares VREP with VCTRL and drives NB (through the COMP gate), NB sets the replica sink's
*   current into VREP, and VREP returns to the amplifier's non-inverting gates (XMEP1, XMEN1).
*   XCC with the nulling resistor XRZ in series compensates it. The VDUM follower is a second
*   loop: its output VDUM returns to its own inverting gates (XMBP2, XMBN2). This bench breaks
*   each loop at those gates and prints, per point, the loop gain at DC, the unity-gain
*   frequency, the phase margin and the gain margin (odtap/loopgain.py), and for the
*   compensation loop the replica sink's gm times XRZ's resistance at the operating point, whose
*   value under 1 puts the compensation's zero in the right half-plane.
* How the loops are broken
*   benches/pump_ac_bench.py derives odtap_cp_loops from $SIGNOFF_NETLIST's odtap_cp: the same
*   subcircuit with four more ports (VREP VREPA VDUM VDUMA) and the gates of XMEP1 and XMEN1 on
*   VREPA, those of XMBP2 and XMBN2 on VDUMA; nothing else changes. Between each pair a probe:
*   a voltage source from the gate side (+) to the node (-), 0 V in DC, so that the operating
*   point is the closed loop's, and a current source into the node, 0 A in DC. Two AC runs a
*   loop, one with each source at 1 (the other at 0), give the loop gain with both sides'
*   loading (odtap/loopgain.py: Middlebrook's double injection). The other loop's probe is at 0
*   in both runs, so each loop is measured closed around the other.
* The circuit: benches/pump.sp's static instance, as in the loop
*   The amplifier's reference from its own odtap_bias (IBAMP); the pump's reference IBCP from its
*   own odtap_vcdl on the held VCTRL, REF held low, band 00, through the meter VIRS, its line cut
*   to the bias chain (odtap.blocks.vcdl_dc_cut, the subcircuit odtap_vcdl_dccut: exact in DC
*   with REF low). The AC runs keep the cut too: VCTRL is held by VCS (an AC ground), so the
*   line's bias nodes carry no AC signal, and neither loop passes through IBCP, which the diode
*   MPB holds. Checked once (a scratch copy of this deck at 5d43d78 with the whole extracted line,
*   ss_cold, code 0, 0.50 and 1.20 V): every margin and unity gain of both loops the same within
*   0.001 degree, 0.001 dB and 1e-7 relative. With SPARSE in place of KLU (ss_cold, code 0,
*   1.20 V): the same. UP and DN off (UPB and DNB high: both currents steered to VDUM, the pump's state
*   between the detector's pulses), from four sky130_fd_sc_hd__inv_1 driven by DC levels; COMP
*   high; VRST low; VCTRL held by VCS in parallel with odtap_cloop.
* Points: trim codes 0 and 7 (the least and the largest replica current), each at VCTRL_LO =
*   0.50 V, VCTRL_LOCK = 0.71 V and VCTRL_HI = 1.20 V (odtap_cp's window and lock point).
* Analyses: at each point an operating point (the replica sink's gm, XRZ's and XCC's values,
*   I_ref) into op_k<code>_v<mV>.txt, then four AC runs, 1 Hz to 100 GHz at 20 points a decade,
*   into ac_k<code>_v<mV>_<amp|dum>_<v|i>.txt (v: the voltage run's node and gate voltages;
*   i: the current run's probe current).
* Supply {vdd}; models, .temp and the cells (odtap_cp, odtap_bias, odtap_cloop, odtap_vcdl) come
* from the sign-off header; the bench adds odtap_cp_loops and odtap_vcdl_dccut ahead of this
* netlist. Every DC point of this pump needs gmin stepping (the note "odtap_cp: DC sweeps need
* gmin stepping at every point"): noopiter goes to it at once; KLU solves.
* Cost: the one deck 7.1 to 11.6 s of CPU a corner (ss_hot the least, ss_cold the most; `make
* pump-ac` at 050c0ce on this machine beside other runs); the whole target, five corners two at a
* time, 55 s of wall time and 87 s of CPU with signoff's own work.
* ------------------------------------------------------------------------------------------
.option noopiter klu
.csparam vddc = {vdd}

* ---- supplies
VSUP vdd 0 {vdd}
VSUPL vddls 0 {vdd}

* ---- references: the amplifier's from odtap_bias (its IBCP output tied to VSS, as in the pump
*      bench), the pump's from its own line's bias chain through the meter VIRS
XBS vdd 0 0 0 ibamps odtap_bias
VRFS rfs 0 0
XBRS rfs 0 0 vdd vdd refs sky130_fd_sc_hd__buf_2
XLS vddls 0 vcs 0 0 refs ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 irefs odtap_vcdl_dccut
VIRS ibcps irefs 0
CWS ibcps 0 2f

* ---- switch drives: UP and DN off (each inverter's input is the complement of its output)
VAUP aup 0 {vdd}
VAUPB aupb 0 0
VADN adn 0 {vdd}
VADNB adnb 0 0
XIUP aup 0 0 vdd vdd ups sky130_fd_sc_hd__inv_1
XIUPB aupb 0 0 vdd vdd upbs sky130_fd_sc_hd__inv_1
XIDN adn 0 0 vdd vdd dns sky130_fd_sc_hd__inv_1
XIDNB adnb 0 0 vdd vdd dnbs sky130_fd_sc_hd__inv_1
VCOMPS comps 0 {vdd}
VT0S t0s 0 0
VT1S t1s 0 0
VT2S t2s 0 0
VRSTS rsts 0 0

* ---- the device under test: odtap_cp with its two loops brought out at the break points
XCP vdd 0 ups upbs dns dnbs comps t0s t1s t2s rsts ibcps ibamps vcs vrep vrepa vdum vduma odtap_cp_loops
XCLS vcs 0 odtap_cloop
VCS vcs 0 0.71

* ---- probes: amplifier loop (VREP -> the amplifier's gates VREPA), follower loop (VDUM -> VDUMA)
VPA vrepa vrep dc 0 ac 0
IPA 0 vrep dc 0 ac 0
VPD vduma vdum dc 0 ac 0
IPD 0 vdum dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach k 0 7
  let vt0 = ($k - 2*floor($k/2))*vddc
  let vt1 = (floor($k/2) - 2*floor($k/4))*vddc
  let vt2 = floor($k/4)*vddc
  alter VT0S dc = $&vt0
  alter VT1S dc = $&vt1
  alter VT2S dc = $&vt2
  foreach mv 500 710 1200
    let vc = $mv/1000
    alter VCS dc = $&vc
* -- the operating point: the replica sink's gm (every unit on NB or a trim gate; an off unit
*    adds about 0), XRZ (its head and body resistors) and XCC, and I_ref
    op
    let gm2 = @m.xcp.xmrdf.msky130_fd_pr__nfet_01v8[gm] + @m.xcp.xmrd0.msky130_fd_pr__nfet_01v8[gm] + @m.xcp.xmrd1.msky130_fd_pr__nfet_01v8[gm] + @m.xcp.xmrd2.msky130_fd_pr__nfet_01v8[gm]
    let id2 = @m.xcp.xmrdf.msky130_fd_pr__nfet_01v8[id] + @m.xcp.xmrd0.msky130_fd_pr__nfet_01v8[id] + @m.xcp.xmrd1.msky130_fd_pr__nfet_01v8[id] + @m.xcp.xmrd2.msky130_fd_pr__nfet_01v8[id]
    let rz = @r.xcp.xrz.x0.rhead[resistance] + @r.xcp.xrz.x0.rbody[resistance]
    let cc = @c.xcp.xcc.c1[capacitance]
    let iref = i(VIRS)
    let vrepdc = v(vrep)
    let vctrldc = v(vcs)
    let vdumdc = v(vdum)
    echo "gm2 $&gm2 id2 $&id2 rz $&rz cc $&cc iref $&iref vrep $&vrepdc vctrl $&vctrldc vdum $&vdumdc" > op_k{$k}_v{$mv}.txt
    destroy all
* -- the compensation loop: voltage run, current run
    alter @VPA[acmag] = 1
    alter @IPA[acmag] = 0
    ac dec 20 1 100g
    let va = v(vrep)
    let vb = v(vrepa)
    wrdata ac_k{$k}_v{$mv}_amp_v.txt va vb
    destroy all
    alter @VPA[acmag] = 0
    alter @IPA[acmag] = 1
    ac dec 20 1 100g
    let ip = i(VPA)
    wrdata ac_k{$k}_v{$mv}_amp_i.txt ip
    destroy all
    alter @IPA[acmag] = 0
* -- the follower loop
    alter @VPD[acmag] = 1
    alter @IPD[acmag] = 0
    ac dec 20 1 100g
    let va = v(vdum)
    let vb = v(vduma)
    wrdata ac_k{$k}_v{$mv}_dum_v.txt va vb
    destroy all
    alter @VPD[acmag] = 0
    alter @IPD[acmag] = 1
    ac dec 20 1 100g
    let ip = i(VPD)
    wrdata ac_k{$k}_v{$mv}_dum_i.txt ip
    destroy all
    alter @IPD[acmag] = 0
  end
end
.endc
