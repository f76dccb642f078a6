# CI: make check takes 49 minutes (64 before), over its 30

Seen: `.ci/run` on a clean clone of f0b5697 (nothing beside it, an empty HOME) passed (make check
exited 0, SIGNOFF OPEN) after 3835 s; signoff's spec group alone took 3523 s and its faults 300 s.

Cause: the loop bench runs 120 reference cycles of the whole transistor loop at a 6.25 ps maximum
step: 26 to 32 minutes of one core for each corner, run side by side; the pump bench's 20 mismatch
samples at tt (2 to 7 minutes each under load), the three agreement runs (a second closed loop
each, 11 to 14 minutes) and the model benches fill the other cores, and the agreement and model
benches start only after the loop's. A 12.5 ps maximum step saved a quarter of the loop's time and
moved its static phase error by 1.8 ps at tt (5.40 to 3.58 ps), so it was not taken.

## What was changed (at 72f21a3)

- signoff/odtap.toml lists the benches longest first (loop, agreement, model, pump, tapsamp,
  line, then the block benches and the logic), so that the second closed loop (agreement) and the
  model start beside the loop instead of after it. The CI run below dispatched its runs in the
  order of the limits file's rows (line, loop, pump first), so this order had no effect seen there.
- The pump bench's mismatch samples run its dynamic part for 6 reference cycles, not 20 (the
  sampled rows read the static currents and the detector's reset time from cycles 2 to 4). One
  sample's dynamic transient took 86 s of the bench's 100 s at tt on an idle machine (static
  sweeps 15 s; the deck cut in two by hand at 9f7e2db), so a sample now takes about a third.
  `signoff sim signoff/odtap.toml pump --corner tt --samples 2` at 72f21a3 gave the nominal run's
  figures unchanged (spe_comp_ps 0.0777, spe_fallback_ps 0.9088, as at 9f7e2db).
- Tried and not kept: `.option noopiter` in the pump deck (the model bench's static decks gain six
  times from it): the whole pump bench at tt took 160 s against 168 s, within the load's noise.

## What bounds it

The loop bench's run at ss_hot (`signoff sim signoff/odtap.toml loop --corner ss_hot` at
72f21a3, 27 minutes under a load of 3 to 16) starts 279 ps (5.6 % of the period) from lock at
its fifth cycle and decays with a time constant of about 12.5 cycles: its phase error is 7.9 ps
from the final mean at cycle 50, 0.72 ps at 80 and 0.09 ps at 100, so the 20 judged cycles
(99 to 118) need the 120. A start nearer lock saves about a cycle for each 8 % less start error,
and stock ngspice cannot change the maximum step within one transient. So one closed loop at
ss_hot, about 27 minutes, is the floor of the spec group, and the faults group (about 5 minutes,
the model bench again under the loop-capacitor fault) comes after it: about 35 minutes in all
on an otherwise idle machine, over the 30; under CI's own load it was 49 minutes (below). Not mended further: the time would have to come from a faster netlist of the loop's
switching parts or a loop bench that starts from a settled state.

## The run at f0a6348

`.ci/run` on a clean clone of f0a6348 (nothing beside it, an empty HOME): make check exited 0
with SIGNOFF OPEN after 2924 s; signoff's spec group took 2622 s (3523 s at f0b5697) and its
faults 288 s. The spec group dispatched the line, loop and pump runs first (the rows' order in
the limits file, it appears, not the bench list's), and the loops at tt and ff_cold ran past 37
minutes beside the agreement's three closed loops (a load of 8 to 10 on 8 cores). Still over the
30 minutes; what bounds it is above.

At f8f983e (the line benches 4 ns longer): 2994 s, spec group 2727 s, faults 249 s, SIGNOFF OPEN.

## With the drawn line (b0669aa)

`.ci/run` on a clean clone of b0669aa: make check exited 0 after 3905 s. signoff/odtap.toml ended
in SIGNOFF OPEN: its spec group took 3112 s and its faults 441 s. signoff/vcdl.toml ended in
SIGNOFF PASS: DRC 10 s, LVS 6 s, the line bench at three corners 318 s, the layout fault 7 s.
Every bench of odtap.toml now simulates the extracted line, 1,461 wiring capacitors beside its
transistors. The loop benches at three corners and the agreement's three closed loops shared
the cores for most of the spec group; how much of the growth over 2994 s each part caused was
not measured. The run before it, at c414f09, took 3694 s and failed on model_agreement (the
note "Model agreement: band 01 at tt with code 5").
