# Loop: unequal loads on P0 and P8 at the detector

## What was seen
The loop bench at tt gave a static phase error of +7.75 ps, three times the pump bench's
detector-driven +2.46 ps.

## Cause
P0 carried cell 1, the combiner's tap-load inverter and the detector's REF tap-load inverter;
P8 carried the dummy cell 9 and only the detector's FB tap-load inverter; P1..P7 the next cell and
the combiner's. P0 rose slower than P8 (20-80% 55.4 ps against 48.8 ps), so the detector's REF
input path (tap-load inverter and clock driver) took 71.2 ps against FB's 69.1 ps, and the loop
put P8 2.1 ps late to make up for it. Followed edge by edge in the loop at tt (reader figures of
the loop bench): DN - UP at the pump +5.56 ps, FB input path minus REF input path -2.14 ps,
flip-flops -0.05 ps; 5.56 + 2.14 + 0.05 = 7.75.

## Fix
odtap_core gives every tap P0..P8 the same load: the next cell and three tap-load inverters
(combiner, detector, tap sampler), a dummy tap-load inverter for each consumer a tap lacks. Five
of them stand in for the tap sampler until it is wired (a marked placeholder in odtap_core).
With the dummies' outputs left open, the loop bench at tt gave an input-path difference of
+0.64 ps (P0 63.5 ps, P8 65.1 ps 20-80%): an unloaded tap-load inverter presents more Miller
capacitance than one that drives a stage, and P8 carried two open dummies where P0 carried one.
Each dummy now drives a copy of the stage that the real consumer's tap-load inverter drives (the
detector's clock driver, the combiner's splitter; for the sampler a clock-driver copy until its
first stage is known). Loop bench at tt at 098746a: P0 62.45 ps, P8 62.52 ps, P4 62.37 ps; the
input paths differ by +0.06 ps, DN - UP at the pump +5.28 ps, static phase error +5.27 ps. The
phase error is now the pump's term alone (odtap_pfd's header); it rose from 4.62 ps because the
0.64 ps input-path difference had offset part of it.
