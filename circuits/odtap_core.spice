* odtap_core: the analog top of odtap (the blocks of "odtap: blocks and ports" wired into the loop)
*
* Topology
*   REF -> odtap_vcdl (input stage, eight starved cells) -> taps P0..P8.
*   odtap_pfd compares P0 (REF input) with P8 (FB input); its UP/UPB/DN/DNB switch odtap_cp,
*   which charges odtap_cloop on VCTRL; VCTRL starves the line. The pump's reference is IREF,
*   a copy of the line's own bias current out of odtap_vcdl (so the pump current follows the
*   line's, odtap_cp's header); odtap_bias feeds the pump's amplifier (IBAMP), and its IBCP
*   output biases the VCTRL window detector (IBVW).
*   odtap_vwin watches VCTRL (a gate load of 53 to 73 fF, its header) and tells the logic when it
*   leaves the pump's window: WLO while VCTRL lies under the window's bottom, WHI while over its
*   top, full-swing levels into the logic's synchronisers. odtap_comb sets on P0 P2 P4 P6 and resets on P1 P3 P5 P7;
*   odtap_obuf drives CLKOUT into the fabric's clock root.
*   Tap loads: every tap P0..P8 carries the same load: the next cell (on P8 the dummy cell 9
*   inside odtap_vcdl) and three tap-load inverters (nfet 0.65 um / pfet 1.3 um), one for each
*   consumer a tap can have: the combiner (P0..P7), the detector (REF = P0, FB = P8) and the tap
*   sampler (CK = P0, D = P1 P3 P5 P7); a dummy tap-load inverter stands for each consumer a tap
*   lacks (the tap-load section below). So the detector's REF and FB inputs see equal loads and
*   every tap edge has the same slope. Before, P0 carried one tap-load inverter more than P8,
*   which put 2.1 ps of the loop's static phase error into the detector's input paths
*   (odtap_pfd's header, notes/loop-tap-loads.md).
*   The bias runs whenever VDD is up (its ENB is tied to VSS here); the logic's power-down is
*   later work.
*   odtap_tapsamp samples P1 P3 P5 P7 on P0's rise into Q0..Q3 for the logic's false-lock guard
*   and lock detector.
*
* Pins
*   VDD     in     supply, 1.8 V +-5%
*   VSS     in     ground
*   REF     in     reference clock, 150-200 MHz, CMOS levels
*   B0 B1   in     band code (B1:B0 = 00 fastest band)
*   TRIM0-2 in     pump current trim, binary (TRIM0 the LSB)
*   COMP    in     1: compensated pump; 0: the fallback plain pump
*   VRST    in     1: pulls VCTRL to VDD (minimum delay)
*   PFDEN   in     1: detector enabled; 0: both detector flip-flops held reset
*   CLKOUT  out    the fabric clock, four times REF, 50% duty
*   VCTRL   inout  the line's control voltage (loop capacitor node), for probing and .ic
*   P0 P8   out    the detector's inputs (line input after the input stage, line output)
*   Q0-Q3   out    tap samples for the logic: Q0..Q3 = P1 P3 P5 P7 sampled on P0's rise (odtap_tapsamp)
*   WLO     out    odtap_vwin's LO: high while VCTRL lies under the window's bottom (logic's vwin[0])
*   WHI     out    odtap_vwin's HI: high while VCTRL lies over the window's top (logic's vwin[1])
*                  (ports appended after Q3, as "odtap: blocks and ports" gives them)
*
* Wire loads (CW_*): estimates at 0.1 fF/um of met1/met2 for the floorplan that the drawn line
* sets (layout/odtap_vcdl.tcl): its cells in one row about 215 um long, the taps leaving its bottom
* edge at one 21.54 um pitch (P0 about 25 um from the row's left end, P8 about 197 um), its bias
* block and the VCTRL and IREF pins at the right (P8) end. Under the row: every consumer's input
* inverter (the tap-load inverters, one a consumer on each tap) at its tap's drop, so each tap
* carries its drop and a short run to them (40 um kept as the estimate); the combiner along the
* row behind its input inverters; the detector under the row's middle, its two input inverters at
* the P0 and P8 drops and their outputs on matched routes of about 86 um each, inside the
* detector, so both paths carry the same added delay; the pump and the loop capacitor beside the
* bias block. (Before the drawing VCTRL was 200 um and IREF 100 um, for a line of about 150 um
* with the detector and pump at its P0/P8 end.)
.include circuits/odtap_bias.spice
.include circuits/odtap_pfd.spice
.include circuits/odtap_cp.spice
.include circuits/odtap_cloop.spice
.include circuits/odtap_dcell.spice
.include circuits/odtap_vcdl.spice
.include circuits/odtap_comb.spice
.include circuits/odtap_obuf.spice
.include circuits/odtap_tapsamp.spice
.include circuits/odtap_vwin.spice

.subckt odtap_core VDD VSS REF B0 B1 TRIM0 TRIM1 TRIM2 COMP VRST PFDEN CLKOUT VCTRL P0 P8 Q0 Q1 Q2 Q3 WLO WHI
Xbias VDD VSS VSS IBVW IBAMP odtap_bias
Xline VDD VSS VCTRL B0 B1 REF P0 P1 P2 P3 P4 P5 P6 P7 P8 IREF odtap_vcdl
Xpfd  VDD VSS PFDEN P0 P8 UP UPB DN DNB odtap_pfd
Xcp   VDD VSS UP UPB DN DNB COMP TRIM0 TRIM1 TRIM2 VRST IREF IBAMP VCTRL odtap_cp
Xcl   VCTRL VSS odtap_cloop
Xcomb VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 OUTC odtap_comb
Xobuf VDD VSS OUTC CLKOUT odtap_obuf
Xvwin VDD VSS VCTRL IBVW WLO WHI odtap_vwin
* ---- tap loads. Every tap P0..P8 carries the same set: the next cell (cell 9, the dummy, on P8),
* and three tap-load inverters (nfet 0.65 / pfet 1.3, l = 0.15, the size through which every
* consumer of a tap enters): one for the combiner, one for the detector and one for the tap
* sampler. Where a tap has no such consumer a dummy tap-load inverter stands in its place, so
* that P0 and P8, the detector's REF and FB inputs, see equal loads and every tap edge has the
* same slope. Each dummy drives a copy of the stage that the real consumer's tap-load inverter
* drives (XR*): a tap-load inverter's input capacitance depends on its output's load (Miller),
* and with open outputs P8 (two open dummies) rose 1.6 ps slower than P0 (one), 0.64 ps of
* static phase error at tt. Detector dummies drive the detector's clock driver (nfet 0.84 /
* pfet 1.68); the combiner dummy drives the combiner channel's splitter (inverter 0.8 / 2.0 and
* pass gate 0.65 / 1.3); the sampler dummies drive a copy of odtap_tapsamp's stage behind its
* tap-load inverter (a data input's on P2 P4 P6, the clock input's on P8, as P0 has).
* Detector dummies: the detector takes P0 (REF) and P8 (FB); P1..P7 get one each.
XTLF1N TLF1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF1P TLF1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF1N RTLF1 TLF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF1P RTLF1 TLF1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTLF2N TLF2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF2P TLF2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF2N RTLF2 TLF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF2P RTLF2 TLF2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTLF3N TLF3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF3P TLF3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF3N RTLF3 TLF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF3P RTLF3 TLF3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTLF4N TLF4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF4P TLF4 P4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF4N RTLF4 TLF4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF4P RTLF4 TLF4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTLF5N TLF5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF5P TLF5 P5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF5N RTLF5 TLF5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF5P RTLF5 TLF5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTLF6N TLF6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF6P TLF6 P6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF6N RTLF6 TLF6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF6P RTLF6 TLF6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTLF7N TLF7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLF7P TLF7 P7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLF7N RTLF7 TLF7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRTLF7P RTLF7 TLF7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* Combiner dummy: the combiner takes P0..P7; P8 gets one.
XTLC8N TLC8 P8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLC8P TLC8 P8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLC8N RTLC8 TLC8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XRTLC8P RTLC8 TLC8 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTLC8GN RGTLC8 VDD TLC8 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRTLC8GP RGTLC8 VSS TLC8 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Tap-sampler dummies on the taps the sampler does not take. P2 P4 P6 copy a data input of
* odtap_tapsamp (its tap-load inverter into the first l = 0.3 delay inverter, nfet 0.42 / pfet
* 0.84); P8 copies its clock input (the tap-load inverter into the clock driver, nfet 1.3 / pfet
* 2.6), so that P8, the detector's FB input, carries what P0, its REF input, carries.
XTLS2N TLS2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLS2P TLS2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLS2N RTLS2 TLS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTLS2P RTLS2 TLS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTLS4N TLS4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLS4P TLS4 P4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLS4N RTLS4 TLS4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTLS4P RTLS4 TLS4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTLS6N TLS6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLS6P TLS6 P6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLS6N RTLS6 TLS6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTLS6P RTLS6 TLS6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTLS8N TLS8 P8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTLS8P TLS8 P8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLS8N RTLS8 TLS8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRTLS8P RTLS8 TLS8 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* ---- the tap samplers: odtap_tapsamp samples D0..D3 = P1 P3 P5 P7 on CK = P0 for the logic
Xsamp VDD VSS P0 P1 P3 P5 P7 Q0 Q1 Q2 Q3 odtap_tapsamp
* wires between the blocks
CW_VCTRL VCTRL VSS 5f    ; 50 um of met2 from the pump and capacitor to the bias block's MNC gate
CW_P0    P0    VSS 4f    ; 40 um of met1/met2: P0's drop and its run to the input inverters at it
CW_P8    P8    VSS 4f    ; 40 um, as P0's (the detector's inputs sit at the drops)
CW_P1    P1    VSS 4f    ; 40 um from each tap to the combiner beside the line
CW_P2    P2    VSS 4f    ; 40 um
CW_P3    P3    VSS 4f    ; 40 um
CW_P4    P4    VSS 4f    ; 40 um
CW_P5    P5    VSS 4f    ; 40 um
CW_P6    P6    VSS 4f    ; 40 um
CW_P7    P7    VSS 4f    ; 40 um
CW_UP    UP    VSS 2f    ; 20 um from the detector to the pump, each of four lines
CW_UPB   UPB   VSS 2f    ; 20 um
CW_DN    DN    VSS 2f    ; 20 um
CW_DNB   DNB   VSS 2f    ; 20 um
CW_IREF  IREF  VSS 2f    ; 20 um from the line's bias block (at its P8 end) to the pump beside it
CW_IBAMP IBAMP VSS 5f    ; 50 um
CW_OUTC  OUTC  VSS 3f    ; 30 um from the combiner to the output buffer
CW_IBVW  IBVW  VSS 5f    ; 50 um from the bias block to the window detector beside the pump
.ends odtap_core
