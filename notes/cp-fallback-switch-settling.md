# odtap_cp: settling after COMP is switched to 0

## What was seen
In the pump bench's PFD-driven copy, COMP falls from 1 to 0 after 5 cycles. With the Miller
capacitor connected from NB to VREP, the replica node (its loop open in fallback) drifts towards
a rail and, through the capacitor, pulls NB, which the fallback diode holds only through a few
kOhm; the fallback's charge per cycle did not settle.

## Fix
The compensation network (XRZ, XCC) hangs from the amplifier's output X, before the COMP
transmission gate, so in fallback nothing but the diode and the sinks' gates is on NB. The gate
(nfet and pfet w=4) then sits inside the loop; its resistance against NB's gate load gives a pole
well above the loop's unity gain (scratch loop-gain runs of the final sizes, VCTRL = 0.50, 0.85
and 1.20 V, codes 0 and 7: unity gain 3 to 11 MHz, phase margin 77 degrees or more, gain margin
11 dB or more at tt, ss_hot and ff_cold).

## What is left
After the switch, NB still takes about 12 reference cycles to settle (the charge per cycle moves
by about 0.001 fC a cycle in cycles 17-19 at tt). The bench averages cycles 17-19; a scratch run
with COMP = 0 from the operating point (ideal 10 uA references) gave -0.113 fC per cycle against
the bench's -0.127 fC with the earlier, smaller units (the bench's bias is also 1.4% stronger
at tt).
