* odtap_cloop: the loop capacitor of odtap, on VCTRL
*
* Topology: two sky130_fd_pr__cap_mim_m3_1 of 22.35 x 22.35 um in parallel (m = 2, mult = 2: two
* drawn units, each drawing its own mismatch), top plate (metal 4
* side, the first terminal) on VCTRL, bottom plate (metal 3) on VSS. The loop is first order: the
* capacitor alone integrates the pump's charge (DLL-based Fractional-N Frequency Synthesizers,
* 2.3.3 and 5.1: a DLL needs only one capacitor and is unconditionally stable).
*
* Pins
*   TOP  inout  VCTRL, the top plate
*   VSS  inout  ground, the bottom plate
*
* Size: from the loop bandwidth aimed at, 4 MHz at tt in the loop bench's preset band (B1:B0 = 01),
* inside the specification's 1.5 to 5 MHz; kept (1.62 pF) when the pump's reference was made to
* follow the line (odtap_cp's and odtap_vcdl's headers): the trim table was set for this C.
*   Sampled first-order loop: each reference cycle the pump moves Icp * e of charge for a phase
*   error e, so VCTRL moves Icp * e / C and the line delay Kdl * Icp * e / C:
*       e[n+1] = (1 - g) e[n],   g = Icp * Kdl / C  (Kdl in s/V, so g has no unit)
*       and the bandwidth  f_bw = -ln(1 - g) / (2 pi T)  (about g / (2 pi T) for small g: the
*       continuous loop's Icp * Kdl / (2 pi C T)).
*   Numbers (schematic, band 01 at 200 MHz, tt, trim code 5; the line bench at 3320cfe):
*     Icp = (4 + 5) / 10 * I_ref = 0.9 * 23.45 uA = 21.1 uA (I_ref at the lock point, 0.694 V);
*     Kdl = 8.56 ns/V, the line bench's gain there;
*     C   = 2 fF/um^2 * (20 + 0.15)^2 um^2 * 2 = 1.62 pF (the kit's MIM model, nominal), plus
*           about 0.1 pF of the pump's inputs: 1.72 pF;
*     g   = 21.1 uA * 8.56 ns/V / 1.72 pF = 0.105 a cycle,
*     f_bw = -ln(1 - 0.105) / (2 pi * 5 ns) = 3.5 MHz.
*   The line bench prints this estimate at every band's lock points for 150, 175 and 200 MHz
*   (1.70 to 4.05 MHz over the bands and corners at 3320cfe; odtap_vcdl's header has the table).
*   Measured in the closed loop (`signoff sim signoff/odtap.toml loop --corner C` at 3320cfe,
*   band 01, trim 5; the decay of the phase error from cycle to cycle, a scratch fit to the
*   bench's waveforms): ss_hot 0.911 a cycle over cycles 3-33 (3.0 MHz; the line bench's
*   estimate there is 2.96 MHz), 0.919 over cycles 33-63 (2.7 MHz); tt 0.889 over cycles 13-33
*   (3.8 MHz; estimate 3.52 MHz), faster in the first cycles (0.79, where VCTRL starts at 0.82 V
*   and the pump current is larger) and slower in the last (0.946 over cycles 33-63, 1.75 MHz,
*   where the error is under 7 ps and shrinks towards its static value); ff_cold 0.58 a cycle over
*   cycles 3-13 (VCTRL starts at 0.82 V, far above the lock at 0.587 V, where the reference is
*   larger) and 0.95 over cycles 33-63, where the error is under 6 ps. Estimate at ff_cold's lock:
*   3.50 MHz.
*   Area: about 45.4 x 22.8 um of MIM.
* Resized to 22.35 x 22.35 um (2.03 pF nominal, 1.25 times the 20 x 20 um units): the line with its
*   floor current and larger band capacitors raised the loop gain g at every band's lock points
*   (the model bench at the five corners on that line with 20 x 20 um: 2.26 to 5.58 MHz at tt, up to
*   7.25 MHz at ff_hot); at g times 0.8 with band 10's trim at 1 the estimate from those runs' tables
*   put every band inside 1.59 to 4.64 MHz, the best margin against 1.5 and 5 MHz of the scales and
*   trims tried (a scratch estimate; the model bench's figures are the record: README's table).
*   Raising C rather than lowering the pump current keeps the static error that the pump's charge
*   errors give (about q / Icp) where it was.
.subckt odtap_cloop TOP VSS
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2 mult=2
.ends odtap_cloop
