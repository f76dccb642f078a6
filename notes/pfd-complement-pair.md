# odtap_pfd: the complementary output pair

## What was seen
The first output stage made UPB from Q through an always-on transmission gate and UP through an
inverter, with a weak cross-coupled inverter pair between the two to align their crossings. At tt
(200 MHz): UPB crossed 20 ps after UP on the rising edge and 17 ps before it on the
falling edge, the inner nodes switched 80 to 90 ps after Q, and the UP-DN width difference was 12%
larger than the phase error at 20 ps (gain 1.12).

## Cause
The cross-coupled pair was as strong as the inverter and gate that had to flip it, so every edge
was a fight that the latch lost slowly. The slow inner nodes were still settling when the reset
came about 200 ps later, so each output's falling edge depended on how long ago it had risen: the
later of UP and DN fell early, which stretches the width difference.

## Fix
The cross-coupled pair is removed. UP and UPB come from equal output inverters fed by an inverter
(0.65/1.3) and by the transmission gate (nfet 0.42, pfet 1.3) from one Q buffer (0.84/1.68); the
gate's pfet width balances the two paths. benches/pfd.sp: complement crossings within 1.4 ps at tt,
7.2 ps at ss_hot and 4.1 ps at ff_cold; gain at 20 ps back to 1.02.
