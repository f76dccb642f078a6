# CI: make check takes 64 minutes, over its 30

Seen: `.ci/run` on a clean clone of f0b5697 (nothing beside it, an empty HOME) passed (make check
exited 0, SIGNOFF OPEN) after 3835 s; signoff's spec group alone took 3523 s and its faults 300 s.

Cause: the loop bench runs 120 reference cycles of the whole transistor loop at a 6.25 ps maximum
step: 26 to 32 minutes of one core for each corner, run side by side; the pump bench's 20 mismatch
samples at tt (2 to 7 minutes each under load), the three agreement runs (a second closed loop
each, 11 to 14 minutes) and the model benches fill the other cores, and the agreement and model
benches start only after the loop's. A 12.5 ps maximum step saved a quarter of the loop's time and
moved its static phase error by 1.8 ps at tt (5.40 to 3.58 ps), so it was not taken.

Not mended yet. Benches share no results, so the loop and agreement benches cannot share one
transistor run; the time has to come from fewer cycles (a loop bench that starts nearer lock) or
from a faster netlist of the loop's switching parts.
