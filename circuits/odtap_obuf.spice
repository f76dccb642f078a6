* odtap_obuf: CMOS output buffer from the edge combiner into the fabric's clock root
*
* Function: drives the combiner's 600-800 MHz clock (OUTC) onto 200 fF of fabric wire into a
* sky130_fd_sc_hd__clkbuf_16 (input 7.4 fF: the A pin's capacitance in the kit's typical
* Liberty, tt 25 C 1.80 V), with sharp edges and little duty distortion.
*
* Topology: three tapered static CMOS inverters, IN -> N1 -> N2 -> OUT. The buffer INVERTS:
* a rising IN gives a falling OUT, so the duty at the buffer's load is 100% minus the
* combiner's duty, moved by this buffer's own rise/fall delay difference.
*
* Pins
*   VDD  in   supply, 1.8 V (bodies of the pfets)
*   VSS  in   ground (bodies of the nfets)
*   IN   in   clock from odtap_comb OUT; presents stage 1, about 3.8 fF (a charge measurement
*             on an 80 ps ramp at tt, scratch run)
*   OUT  out  inverted clock into the fabric wire and the clock root
*
* Sizes (all l = 0.15 um, the minimum, for speed; every finger has its junction areas)
*   stage 1  nfet 1.0 / pfet 2.0      fixed: it is the combiner's specified load.
*   stage 2  nfet 2 x 1.5 / pfet 3 x 2.7 (3.0 / 8.1 um)
*   stage 3  nfet 6 x 2.0 / pfet 12 x 3.0 (12 / 36 um)
*   Taper: the load is 207 fF against 3.8 fF at IN, an effort of about 54, so three stages of
*   about 3.8 each (ln 54 / ln 4 = 2.9): gate widths 3 -> 11.1 -> 48 um, and the 48 um output
*   stage (about 60 fF of gate, scaled from IN's 3.8 fF for 3 um) into 207 fF. Three stages
*   rather than four keep the internal switched capacitance, and so the power, low; the price is
*   the inversion.
*   Stage 3 has p/n = 3 (not 2): SKY130's pfet gives well under half the nfet's current per um,
*   and with p/n = 2 (a first scratch run, stage 3 nfet 12 / pfet 24 um) the rising edge at the
*   load was 116 ps at tt against a falling 81 ps.
*   Stage 3's widths are the smallest in a scratch sweep (stage 2 n 2-4 um, p/n 2-3; stage 3
*   n 6-12 um, p/n 2-3; 1 fF wire estimates; tt) that keep both 10-90% edges near 90 ps at tt,
*   under the 100 ps aimed for, with some margin; smaller ones saved at most 6% of the power.
*   Stage 2's p/n = 2.7 sets the rise/fall delay balance: with 2.5 (scratch runs of the final
*   fingering, 1 fF wire estimates) rise minus fall was -17 / -5 / 0 ps at ss_hot / tt / ff_cold;
*   2.7 centres that spread over the corners (figures below).
*   Duty distortion is the rise/fall delay difference over the period, as DLL-based Fractional-N
*   Frequency Synthesizers, section 5.7, discusses for delay cells; an output buffer too weak to
*   give a useful output waveform is the failure recorded in its section 6.8, hence the edge margin.
*
* Figures: the obuf bench, `signoff sim signoff/odtap.toml obuf --corner C` at b4b4558 (the
* netlist and the bench are unchanged since); IN at 50.0 % duty, 800 MHz, edges about 80 ps at IN;
* load 200 fF + clkbuf_16 with 50 fF on its output; power from the buffer's own supply, load
* charging included. rise-fall is tpd_skew_ps, slew_ps (rise/fall) slew_rise_ps / slew_fall_ps:
*   corner    duty_out_pct  tpd_rise_ps  tpd_fall_ps  rise-fall  slew_ps (rise/fall)  power_uw
*   tt          49.89         200.1        198.7       +1.4      90.6 (90.6 / 83.5)    867
*   ss_hot      50.77         251.4        261.0       -9.6     115.0 (111.9 / 115.0)  796
*   ff_cold     49.57         163.8        158.4       +5.4      76.4 (76.4 / 65.3)    944
*   The load's own C*V^2*f is 537 uW at tt (207 fF, 1.8 V, 800 MHz); the rest is the buffer's
*   internal capacitance and crowbar current (the two were not separated).
*   Input-edge sensitivity (tt, scratch runs of the same deck with its input edge changed):
*   rise-fall is +8.4 ps with 42 ps input edges and -4.2 ps with 118 ps input edges, because
*   stage 1's switching threshold (p/n = 2, fixed) is 0.87 V, below VDD/2 (scratch DC sweep, tt).
*   Not run: mismatch, supply noise, extraction (no layout yet).
.subckt odtap_obuf VDD VSS IN OUT
* stage 1: the combiner's load (nfet 1.0 / pfet 2.0)
XMN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2
XMN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=3 mult=3 ad=0.783 as=0.783 pd=5.98 ps=5.98
* stage 3: drives OUT
XMN3 OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 m=12 mult=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire loads
CW_N1 N1 VSS 0.5f  ; 5 um of met1 at 0.1 fF/um, stage 1 drains to stage 2 gates
CW_N2 N2 VSS 2.5f  ; 25 um of met1 at 0.1 fF/um, stage 2 drains along the 18 gate fingers of stage 3
.ends odtap_obuf
