# odtap_cp: the compensation loop oscillates at ss_cold near VCTRL_HI (the COMP gate's pole)

## What was seen
The pump AC bench (`make pump-ac`, docs/pump_ac.md: the compensation loop broken at the error
amplifier's VREP gates, double injection) at ss_cold, trim code 0, VCTRL = 1.20 V: |T| falls
through 1 at 4.6 MHz, rises again from -3.4 dB at 10 MHz to +2.3 dB at 56 MHz and falls through 1
once more at 77 MHz with the phase at -224 degrees: phase margin -44 degrees, gain margin
-2.4 dB, three crossings of |T| = 1. Every other point of the five corners, codes 0 and 7, VCTRL
0.50 / 0.71 / 1.20 V has one crossing, a phase margin of 62.6 degrees or more and a gain margin
of 9.3 dB or more (ss_cold, code 7, 1.20 V, where the same bump stays under 0 dB).

Scratch runs outside the project (the bench's own deck at ss_cold, /work/runs/pumpac/tran1,
sweep1, tgwide):
- The closed loop (both probes at 0) kicked by a 2 uA, 1 ns current pulse into VREP at 20 ns,
  400 ns of transient at a 50 ps step: at ss_cold, code 0, 1.20 V it goes into a limit cycle at
  48.5 MHz that has not decayed at 400 ns (VREP 1.092 .. 1.294 V, X 200 mV peak to peak, NB
  0.878 .. 0.898 V). The same kick at tt, code 0, 1.20 V and at ss_cold, code 7, 1.20 V decays
  (VREP under 0.03 mV peak to peak from 80 ns on).
- The AC bench's deck at ss_cold with VCTRL at 1.00 / 1.10 / 1.15 / 1.20 V: gain margin 6.1 /
  1.0 / -1.4 / -2.4 dB at code 0 and 6.1 / 1.2 / -0.8 / -1.0 dB at code 1 (bands 11 and 10); at
  ss_hot the same points keep 9.8 dB or more. The loop's held window at ss_cold ends at about
  1.115 V (odtap_cp's header), so inside it the gain margin falls to about 1 dB; and from VRST
  (VCTRL at VDD) every start-up passes VCTRL through the unstable range with COMP = 1.

## Cause
The COMP transmission gate between the amplifier's output X and NB (XMCXN, XMCXP: w = 4,
l = 0.15) lies inside the Miller-compensated stage: XCC with XRZ feeds back from VREP to X,
while the stage runs X -> COMP gate -> NB -> replica sink -> VREP. At ss_cold near VCTRL_HI the
sinks' gate NB sits at 0.88 V (large current, high threshold), where the gate's NMOS has VGS of
about 0.83 V against a threshold raised by its body, and its PMOS VSG of 0.88 V near its own: the
operating point at 1.20 V gives the pair's channel conductance 33 uS (about 30 kOhm) at ss_cold,
code 7, against 0.39 mS (2.5 kOhm) at tt, code 0 (NB at 0.93 V). With NB's gate load (the main and replica sink units)
that resistance puts a pole inside the compensated stage, and with XCC, XRZ and the stage it
makes the complex pair whose peak crosses 0 dB near 50 MHz.

## Fix
Two changes tried in scratch copies of the bench's deck at ss_cold, code 0:
- the COMP gate four times wider (XMCXN and XMCXP w = 16): one crossing, phase margin 103.8 /
  103.0 degrees and gain margin 12.1 / 9.5 dB at 1.10 / 1.20 V;
- XRZ's end moved from X to NB (the compensation network taken around the COMP gate): phase margin
  103.4 / 102.0 degrees, gain margin 18.0 / 18.8 dB.
Either needs the fallback's parking looked at again (X is held at NF there; with XRZ on NB, XCC
would hang on NB in the fallback) and `make pump-ac` run again at every corner.

Taken: the COMP gate at w = 16 (978f052), which leaves the parking as it was (X and NB are cut
apart at COMP = 0 as before; only the gate's resistance and its own capacitance changed). `make
pump-ac PUMP_AC_RUN=/work/runs/s32/pumpac2` at 978f052 (docs/pump_ac.md): one crossing at every
point, least phase margin 61.8 degrees (ss_hot, code 0, 0.50 V), least gain margin 8.8 dB (ss_cold,
code 0, 1.20 V; 12.2 dB at code 7 there). The bench still reads only 0.50 / 0.71 / 1.20 V; the
points between 1.10 and 1.20 V at ss_cold were not swept again on this netlist.

## Also seen (not failures)
- The compensation's zero lies in the right half-plane at code 0, VCTRL_LO at tt, ss_hot, ss_cold
  and ff_hot (the replica sink's gm times XRZ 0.64 to 0.83: its 1/gm of 9.7 to 15.4 kOhm over
  XRZ's 7.9 to 9.8 kOhm at those corners; at ff_cold the product is 1.00); the first-order
  formula puts the zero at +14 to +54 MHz, above the unity gain of 2.4 to 4.2 MHz there, and the
  phase margin at those points is 62.6 to 76.8 degrees.
