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

## The pump and mismatch benches' cost

Measured on this machine beside other runs (a load of 9 to 11 on its 8 cores), so each figure
is of one run under that load: wall time from the run folder's file times, CPU time of each
ngspice process from /proc (signoff runs) or /usr/bin/time (scratch runs: ngspice on a copy of
the run.sp that signoff wrote, its control section cut or changed, one thread). Schematic
blocks, the drawn line. "Before" is 5b977d0, run from a clean export of that commit with the
same extracted line; "after" is d371729 (the pump bench) and cc03f79 (the mismatch bench).

### Pump bench (benches/pump.sp, benches/pump_post.py)

Where a run went, before (tt): the twelve static sweeps, 68 points, 177 s of CPU (every point
fails the plain iteration and is solved by gmin stepping, the note "odtap_cp: DC sweeps need
gmin stepping at every point"); the dynamic transient, about 5.3 s of CPU a nanosecond: 100 ns
in the nominal run, 30 ns in a mismatch sample. So a sample (321 s of CPU, seed 1 below) spent
more than half its time on 64 static points that its two figures do not read.

1. A mismatch sample runs only what spe_comp_ps and spe_fallback_ps need: the four code 4
   points at VCTRL_LOCK (COMP 1 and 0, up and dn, one-point sweeps) and the transient to 22 ns,
   past the fall of the UP and DN pulses of cycles 2-4 (the last fall at 21.56 ns at tt). The
   netlist is unchanged, so every device draws the same mismatch for a seed; a one-point sweep is solved
   from scratch as each point of the full sweep is, and the transient's time points before
   22 ns do not depend on where it stops. Seeds 1 and 2 at tt gave every one of the ten figures a
   sample prints equal to the full deck's to the six digits printed (the four currents at
   VCTRL_LOCK equal to all eleven digits written): `signoff sim signoff/odtap.toml pump --corner
   tt --samples 2 -j 2 --out build/run-pump-old-mc2` at 5b977d0 against the same with
   `--out build/run-pump-new-mc2` at d371729. A sample took 362 and 347 s of wall time before,
   133 s after (124 s of CPU for seed 2). Seed 1 at 5b977d0, ngspice on the run.sp that signoff
   wrote, under the same load: 321 s of CPU. In `signoff sim signoff/odtap.toml pump --corner tt
   --samples 20 -j 1 --out build/run-pump-mc` at d371729 a sample took 99 to 124 s of CPU, 112 s
   on average (seed 1 124 s), and the rows gave spe_comp_ps -11.307 .. 13.392 ps and
   spe_fallback_ps -11.277 .. 13.514 ps (mean - 3 sigma .. mean + 3 sigma), the record's being
   -11.31 .. 13.39 and -11.28 .. 13.51 ps; seeds 1 and 2 printed what they printed in
   build/run-pump-new-mc2.
2. `option noopiter` for the static sweeps (reset before the transient, whose operating point is
   found as before): gmin stepping starts afresh, so skipping the failed plain iteration gives
   the same points. Scratch runs of the nominal deck's static part at tt: 177.1 s of CPU
   without, 114.5 s with, the twelve tables equal byte for byte (a sample's four points: 12.7
   against 10.7 s, the same digits). In the nominal runs the static
   part took 196 s of wall time before and 122 s after.
3. The transient saves only i(VCD1), UP and DN (ngspice otherwise keeps every node's vector):
   133.9 s against 125.6 s of CPU for a 25 ns scratch transient, one pair of runs, within the
   load's noise; dyn.txt is the same byte for byte.
Tried and not taken: `option bypass=1` (devices whose voltages barely move are not evaluated
again): 16 % less CPU in a 25 ns scratch transient at tt, but q0_comp_fc went from -0.0455 to
+0.0479 fC.

The nominal runs at d371729 (`signoff sim signoff/odtap.toml pump --corner C`; at ss_hot and
ff_cold with `--samples 0`, since without it signoff also runs the 20 samples at that corner):
tt 635 s wall, 593 s CPU (759 s wall before, build/run-pump-old-mc2); ss_hot 616 s wall, 559 s
CPU; ff_cold 853 s wall, about 810 s CPU, of which the 68 static points took 370 s (gmin
stepping is slower at ff_cold). At tt every printed figure, the twelve tables and dyn.txt are
the same byte for byte as at 5b977d0. spe_comp_ps 0.080915 / 0.033175 / 0.0705869 and
spe_fallback_ps 0.96889 / 1.41382 / 0.47459 (tt / ss_hot / ff_cold), the figures of record
being 0.08092 / 0.03318 / 0.07059 and 0.9689 / 1.414 / 0.4746.

What is left in a nominal run is its 100 ns transient (about 500 s of CPU), which every printed
figure of the fallback's dynamic part needs (cycles 17-19, after NB's 12 cycles of settling from
the switch). About 80 % of its transistors do not switch in it (the idle static instance and
both lines, held with REF low), but the netlist is one for both modes and for the model bench,
which reads it; device bypass was the only way found to skip them, and it moved the charges.

### Mismatch bench (benches/mismatch.sp)

Scratch runs of sample 1 at tt (signoff's run.sp from
`signoff sim signoff/odtap.toml mismatch --corner tt --samples 3 -j 1 --out build/run-mm-old-tt3`
at 5b977d0, the harness changed by hand; /usr/bin/time; three transients each):

1. The tap loads: each tap-load inverter's load, a like inverter, became the capacitance its
   input presents (2.48 fF, the charge a full swing draws over VDD at tt; 2.49 fF at ss_hot).
   167.5 s of CPU before, 132.9 s after. The taps still drive three tap-load inverters of
   transistors each, as in the loop. Sample 1's tap_spacing_err_ps went from 5.039 to 4.861 ps:
   the remaining tap-load inverters now draw other mismatch numbers (the removed ones' draws
   are gone from the sequence), so each sample moves by up to about 0.2 ps, up or down.
   Not taken: every tap load as 2.48 fF (122.7 s, 4.92 ps), which puts a linear capacitor on the
   tap in place of three inverters' gates.
2. Transients end at 24.5 ns, not 25 ns: 2 % of each; P8 rises at 23.75 ns (tt) and 23.79 ns
   (ss_hot) at lock.
3. The search starts at the middle of the 20 samples' lock VCTRL range in the CI record
   (0.8196 V at tt, 0.7830 V at ss_hot) in place of the line bench's lock VCTRL (0.8151,
   0.7807 V), below most samples' lock and below this bench's own nominal lock (0.8173 V at tt,
   0.7812 V at ss_hot: `signoff sim signoff/odtap.toml mismatch --corner C --samples 0
   --out build/run-mm-nom-tt-m1` and `build/run-mm-nom-ss-m1`, run at d371729 with cc03f79's
   tap loads alone). At tt the 20 samples took 55 transients (2.75 each; seeds 1-3 took 3 each
   before). The slope stays the line bench's: seeds 1-3's own at tt lie 0.3 to 2 % under it,
   while the nominal's is 2.8 % under, so the Newton step lands 0.2 to 0.5 ps from
   lock for most samples either way and a third transient follows.
4. `.save` already held only the taps; VCTRL is no longer saved (no change seen).
Not taken: timing the edge launched at 13 ns in place of 18 ns (a fifth less per transient):
held at sample 1's lock VCTRL, its D was 0.58 ps short of the 18 ns edge's.

The 20 samples at cc03f79 (`signoff sim signoff/odtap.toml mismatch --corner tt --samples 20
-j 1 --out build/run-mm-tt`, the same at ss_hot with `--out build/run-mm-ss_hot`):
tap_spacing (mean + 3 sigma) 16.43 ps at tt and 17.84 ps at ss_hot, the record's being 16.45 and
17.80 ps (samples 4.61 .. 14.78 and 4.54 .. 14.96 ps, the record's 4.65 .. 14.74 and
4.57 .. 14.93). The samples took 2392 s of CPU at tt (119.6 s each, 55 transients, 43.5 s a
transient) and 2031 s at ss_hot (101.6 s each, 51 transients), against 167.5 s (55.8 s a
transient) for seed 1 at tt before. Seeds 1-3 at tt gave 4.86, 7.25 and 8.78 ps against 5.04,
7.05 and 8.85 ps before (item 1). Not measured: the deck at 5b977d0 over all 20 samples here,
and at ss_hot at all; so the saving at ss_hot is inferred from the transient's cost at tt.

In all: a pump sample from about 321 to 112 s of CPU (the 20 samples about 107 to 37 core-
minutes at this load), the pump's nominal static sweeps 35 % less, a mismatch sample about 28 %
less at tt. pytest passes.
