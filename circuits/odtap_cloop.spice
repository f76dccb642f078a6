* odtap_cloop: the loop capacitor (provisional size; the arithmetic is filled in from the line gain)
*
* Pins
*   TOP  inout  VCTRL: the capacitor's top plate (metal 4 plate over metal 3)
*   VSS  inout  ground: the bottom plate (metal 3)
.subckt odtap_cloop TOP VSS
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
.ends odtap_cloop
