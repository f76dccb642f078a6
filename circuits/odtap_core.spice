* odtap_core: the analog top of odtap (the blocks of shared/blocks.md wired into the loop)
*
* Topology
*   REF -> odtap_vcdl (input stage, eight starved cells) -> taps P0..P8.
*   odtap_pfd compares P0 (REF input) with P8 (FB input); its UP/UPB/DN/DNB switch odtap_cp,
*   which charges odtap_cloop on VCTRL; VCTRL starves the line. odtap_bias feeds the pump and
*   its amplifier. odtap_comb sets on P0 P2 P4 P6 and resets on P1 P3 P5 P7; odtap_obuf drives
*   CLKOUT into the fabric's clock root.
*   Tap loads: every consumer of a tap enters it through one tap-load inverter (nfet 0.65 um /
*   pfet 1.3 um): P1..P7 carry the next cell and the combiner's; P8 carries the dummy cell inside
*   odtap_vcdl and the detector's FB input, so every cell output sees the same load. P0 (the
*   input stage's output) carries cell 1, the combiner's and the detector's REF input.
*   The bias runs whenever VDD is up (its ENB is tied to VSS here); the logic's power-down is
*   later work.
*   odtap_tapsamp (Q0..Q3) is not built yet: Q0..Q3 are left unconnected inside this top, and the
*   cell stands in signoff/pending.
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
*   Q0-Q3   out    tap samples for the logic (not driven yet: odtap_tapsamp is not built)
*
* Wire loads (CW_*): estimates for a floorplan with the line in a row of about 150 um, the
* detector and pump at its P0/P8 end, the combiner beside the line, at 0.1 fF/um of met1/met2.
.include circuits/odtap_bias.spice
.include circuits/odtap_pfd.spice
.include circuits/odtap_cp.spice
.include circuits/odtap_cloop.spice
.include circuits/odtap_dcell.spice
.include circuits/odtap_vcdl.spice
.include circuits/odtap_comb.spice
.include circuits/odtap_obuf.spice

.subckt odtap_core VDD VSS REF B0 B1 TRIM0 TRIM1 TRIM2 COMP VRST PFDEN CLKOUT VCTRL P0 P8 Q0 Q1 Q2 Q3
Xbias VDD VSS VSS VSS IBAMP odtap_bias
Xline VDD VSS VCTRL B0 B1 REF P0 P1 P2 P3 P4 P5 P6 P7 P8 IREF odtap_vcdl
Xpfd  VDD VSS PFDEN P0 P8 UP UPB DN DNB odtap_pfd
Xcp   VDD VSS UP UPB DN DNB COMP TRIM0 TRIM1 TRIM2 VRST IREF IBAMP VCTRL odtap_cp
Xcl   VCTRL VSS odtap_cloop
Xcomb VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 OUTC odtap_comb
Xobuf VDD VSS OUTC CLKOUT odtap_obuf
* wires between the blocks
CW_VCTRL VCTRL VSS 20f   ; 200 um of met2 along the line and to the pump and capacitor, 0.1 fF/um
CW_P0    P0    VSS 4f    ; 40 um of met1/met2 from the input stage to the detector and combiner
CW_P8    P8    VSS 4f    ; 40 um from the last cell back to the detector (matches P0's)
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
CW_IREF  IREF  VSS 10f   ; 100 um from the line's bias (at its P0 end) to the pump's reference
CW_IBAMP IBAMP VSS 5f    ; 50 um
CW_OUTC  OUTC  VSS 3f    ; 30 um from the combiner to the output buffer
.ends odtap_core
