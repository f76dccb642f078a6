# Edge combiner: output drivers on together at a window boundary

## What was seen
In the first window-gate form of odtap_comb (each NAND2 and NOR2 with equal parallel devices of
0.84 and 0.5 um), a scratch probe at tt showed, at the P5 boundary, the reset NMOS driver's gate
crossing VDD/2 52 ps before the set PMOS driver's gate did, and at the P6 boundary the set driver
opening 27 ps before the reset driver closed: both drivers conducted together at every edge, so each
edge was timed by a fight between them.

## Cause
One signal closes one window and opens the next. The closing side is the gate's parallel device on
that signal, and it was small while it had to swing a large driver gate (the 3.4 um PMOS); the
opening side is the other gate's stack, which was sized for the timed edge and so was faster.

## Fix
Size each gate's two parallel devices apart: the one on the closing signal wide (NAND2 pfet 3.0,
NOR2 nfet 1.5), the other one minimum (0.42), since it acts only when the gate's own tap falls,
outside its window. The dummy gates on each tap's unused phase follow, so every tap-load inverter
still sees one load. The closing driver's gate now crosses VDD/2 7 to 18 ps before the opening one's
at tt, ss_hot and ff_cold. The NMOS driver was then widened from 1.5 to 1.9 um to bring the duty
back to 50.07% at tt.
