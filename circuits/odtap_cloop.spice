* odtap_cloop: the loop capacitor of odtap, on VCTRL
*
* Topology: two sky130_fd_pr__cap_mim_m3_1 of 20 x 20 um in parallel (m = 2), top plate (metal 4
* side, the first terminal) on VCTRL, bottom plate (metal 3) on VSS. The loop is first order: the
* capacitor alone integrates the pump's charge (DLL-based Fractional-N Frequency Synthesizers,
* 2.3.3 and 5.1: a DLL needs only one capacitor and is unconditionally stable).
*
* Pins
*   TOP  inout  VCTRL, the top plate
*   VSS  inout  ground, the bottom plate
*
* Size: from the loop bandwidth aimed at, 4 MHz at tt in the loop bench's preset band (B1:B0 = 01)
* with its trim (code 5), inside the specification's 1.5 to 5 MHz.
*   Sampled first-order loop: each reference cycle the pump moves Icp * e of charge for a phase
*   error e, so VCTRL moves Icp * e / C and the line delay Kdl * Icp * e / C:
*       e[n+1] = (1 - g) e[n],   g = Icp * Kdl / C  (Kdl in s/V, so g has no unit)
*       and the bandwidth  f_bw = -ln(1 - g) / (2 pi T)  with T = 5 ns (about g / (2 pi T) for
*       small g: the continuous loop's Icp * Kdl / (2 pi C T)).
*   Numbers (schematic):
*     Icp = (4 + 5) * 2.5 uA = 22.5 uA, code 5 (odtap_cp's design; the pump bench measures
*           20.6 to 21.0 uA at code 4 over the corners, so about 23 uA at code 5);
*     Kdl = 8.57 ns/V, the line bench's gain at band 01's 200 MHz lock point at tt (0.694 V);
*     C   = 2 fF/um^2 * (20 + 0.15)^2 um^2 * 2 = 1.62 pF (the kit's MIM model, nominal).
*     g   = 22.5 uA * 8.57 ns/V / 1.62 pF = 0.119 a cycle,
*     f_bw = -ln(1 - 0.119) / (2 pi * 5 ns) = 4.0 MHz.
*   Measured in the closed loop (benches/loop.sp, the phase error's decay from cycle to cycle
*   once out of the first cycles, signoff sim at each corner, schematic): 0.884 a cycle at tt
*   (g = 0.116, 3.9 MHz), 0.87 at ff_cold (4.4 MHz) and 0.95 to 0.97 at ss_hot (1.0 to 1.6 MHz,
*   falling towards lock, where band 01's gain at 0.9 V is low). The slow corner's bandwidth is
*   under the specification's 1.5 MHz with this one trim: holding the bandwidth at every corner
*   needs the trim to follow the line's gain, which is the logic's and the model's work
*   (signoff/pending: bandwidth_low).
*   Area: about 41 x 20.5 um of MIM.
.subckt odtap_cloop TOP VSS
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
.ends odtap_cloop
