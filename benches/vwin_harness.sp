* The window detector's stimulus, shared by benches/vwin.sp (the window detector's bench) and
* benches/line.sp (the line bench, which measures the held window in its own run with it):
* odtap_vwin (XW) on its own supply meter VIDW, its IBIAS the IBCP output of an odtap_bias (XB, ENB
* low, IBAMP tied to VSS as IBCP is in odtap_core) through the meter VMIB and 50 um of wire; VCTRL
* (node vcw) a loop-like node, odtap_cloop plus 80 fF for the pump's and the line's inputs, driven
* from the bench sources VRAMP and VSTEP in series through RS, and metered into the block's pin by
* VMK; LO and HI each into 100 um of wire and a kit flip-flop's D pin. Its parameters select the
* run (benches/vwin.sp's header gives the runs): rs (RS), kr (1: VRAMP's up-and-down ramp of run 1,
* 0: off), ks (1: VSTEP's steps of run 2 between a0, a1, b0 and b1, 0: off). The detector's VCTRL
* node is vcw (not vc, the line's VCTRL in benches/line.sp). Needs .param vdd (the sign-off
* header's). Node numbers follow the order of the lines, so the include reads as the lines it
* replaced in benches/vwin.sp.
.param rs=1Meg kr=1 ks=0 a0=0.5 a1=0.6 b0=1.1 b1=1.2

VSUP vdd 0 {vdd}
* bias: odtap_bias's IBCP into IBIAS
XB vdd 0 0 ibb 0 odtap_bias
VMIB ibb ib 0
CW_IB ib 0 5f  ; bench: 50 um of met1 from the bias to the detector
* the detector
VIDW vdd vddw 0
XW vddw 0 vcp ib lo hi odtap_vwin
* VCTRL: a loop-like node, driven through RS
VRAMP n1 0 pwl(0 {kr*0.30} 5u {kr*0.30} 15u {kr*0.45} 355u {kr*0.62} 377u {kr*1.06} 697u {kr*1.22}
+ 711u {kr*1.50} 721u {kr*1.50} 735u {kr*1.22} 1055u {kr*1.06} 1077u {kr*0.62} 1417u {kr*0.45}
+ 1427u {kr*0.30} 1435u {kr*0.30})
VSTEP nsrc n1 dc 0 ac 1 pwl(0 {ks*a0} 3u {ks*a0} 3.001u {ks*a1} 6u {ks*a1} 6.001u {ks*a0}
+ 9u {ks*a0} 9.001u {ks*b0} 14u {ks*b0} 14.001u {ks*b1} 17u {ks*b1} 17.001u {ks*b0} 20u {ks*b0})
RS nsrc vcw {rs}
XCL vcw 0 odtap_cloop
CB_IN vcw 0 80f  ; bench: the pump's and the line's inputs on VCTRL
VMK vcw vcp 0
* loads: 100 um of wire into a kit flip-flop's D pin each
CW_LO lo 0 10f  ; bench: 100 um of met1 to the logic at 0.1 fF/um
CW_HI hi 0 10f  ; bench: 100 um of met1 to the logic at 0.1 fF/um
XFL 0 lo vdd 0 0 vdd vdd qlo sky130_fd_sc_hd__dfrtp_1
XFH 0 hi vdd 0 0 vdd vdd qhi sky130_fd_sc_hd__dfrtp_1
