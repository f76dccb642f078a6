* The line bench's harness, part 2 of 2: the reference and its kit buffer, the line odtap_vcdl (XDUT,
* VCTRL on node vc from the including deck), the pump reference diode on IREF and every tap's loads
* as in odtap_core. Part 1 (benches/line_harness_supplies.sp) comes first; see there.
* reference: 200 MHz, 100 ps edges, through a kit buffer; it starts high, falls at 0.5 ns and first
* rises at 3.0 ns
VR rin 0 pulse({vdd} 0 0.5n 100p 100p 2.4n 5n)
XBUF rin 0 0 vddx vddx ref sky130_fd_sc_hd__buf_2
XDUT vddl 0 vc b0 b1 ref p0 p1 p2 p3 p4 p5 p6 p7 p8 iref odtap_vcdl
* IREF: the pump's reference diode (odtap_cp's MPB, 10 units of pfet_01v8_lvt 8/4) on the loads'
* supply, through the meter VIREF (bench only), with the wire of odtap_core (CW_IREF, 2 fF)
VIREF irefm iref 0
XLR irefm irefm vddx vddx sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
CLR iref 0 2f
* every tap P0..P8 as in odtap_core: three tap-load inverters (the combiner's, the detector's and
* the tap sampler's input, or their dummies), each loaded by a like inverter's input capacitance, and 4 fF of wire
* (odtap_core's CW_P*, 40 um); P8 also drives the dummy cell inside odtap_vcdl
XLC0 vddx 0 p0 tapload
XLD0 vddx 0 p0 tapload
XLS0 vddx 0 p0 tapload
CW0 p0 0 4f
XLC1 vddx 0 p1 tapload
XLD1 vddx 0 p1 tapload
XLS1 vddx 0 p1 tapload
CW1 p1 0 4f
XLC2 vddx 0 p2 tapload
XLD2 vddx 0 p2 tapload
XLS2 vddx 0 p2 tapload
CW2 p2 0 4f
XLC3 vddx 0 p3 tapload
XLD3 vddx 0 p3 tapload
XLS3 vddx 0 p3 tapload
CW3 p3 0 4f
XLC4 vddx 0 p4 tapload
XLD4 vddx 0 p4 tapload
XLS4 vddx 0 p4 tapload
CW4 p4 0 4f
XLC5 vddx 0 p5 tapload
XLD5 vddx 0 p5 tapload
XLS5 vddx 0 p5 tapload
CW5 p5 0 4f
XLC6 vddx 0 p6 tapload
XLD6 vddx 0 p6 tapload
XLS6 vddx 0 p6 tapload
CW6 p6 0 4f
XLC7 vddx 0 p7 tapload
XLD7 vddx 0 p7 tapload
XLS7 vddx 0 p7 tapload
CW7 p7 0 4f
XLC8 vddx 0 p8 tapload
XLD8 vddx 0 p8 tapload
XLS8 vddx 0 p8 tapload
CW8 p8 0 4f
