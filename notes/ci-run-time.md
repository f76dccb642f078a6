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

## The loop bench's cost

The loop bench (benches/loop.sp) ran 120 reference cycles at every corner at a 6.25 ps maximum
step: about 33 core-minutes a corner under CI's load (the CI run at b0669aa). The maximum step
stays (12.5 ps moves edges by 2 ps). Four changes in five commits; all runs below are
the schematic blocks with the line extracted from its layout, on this machine under a load of 9
to 13 on 8 cores (other work beside them), which makes CPU times higher than on an idle machine:
compare runs made side by side, not these times with CI's.

- Save only what is read (a2d7fdd): `.save` for the vectors of loop.txt and loopdiag.txt and
  the end-of-run tap code (v(vdd), v(q0)..v(q3)); a test (tests/test_presets.py) checks that
  every vector that the control blocks read is on a .save line and that the check fails when
  one is taken off. A 16-cycle run at tt gave every edge of every written vector the same to the
  last digit, and held 750 MB against 1,096 MB.
- The harness (7847696): the seven static controls (B1:B0, TRIM2:0, COMP, VRST) come through a
  resistor of a buf_1's output resistance (the kit cell at tt: 5.34 kOhm holding a 1, 1.87 kOhm
  holding a 0, from an operating point and .ac, flat to 1 GHz) in place of seven idle buf_1
  (28 MOS); each tap sample Q0..Q3 drives the two gates that a dfrtp_1's D pin touches in the
  kit's netlist (X3, X23: its input inverter) and 5 fF, in place of four whole flip-flops
  (112 MOS). REF's buf_2, PFDEN's buf_1 (it switches), the 200 fF output wire and its clkbuf_16
  stay. On a 16-cycle run at tt beside the .save-only deck: every P0 edge within 0.06 ps, P8
  within 0.27 ps (largest on the first edges, 0.05 ps at the end), VCTRL about 30 uV lower
  after 16 cycles; the static levels themselves agree to 0.09 mV. The edge shift is the size of the
  solver's own: reltol = 1e-4 moves the first two P8 edges of the same deck by 0.30 and 0.14 ps,
  and under it the resistors' shift of those edges is 0.19 and 0.03 ps against 0.23 and 0.17 ps
  at the bench's tolerances (3-cycle runs; the resistors make most of the harness's shift, the
  flip-flops' loads 0.04 ps). It moves no figure beyond the tolerances: see the longer runs
  below.
- The start (0a4e5fc): VCTRL starts 0.031 / 0.042 / 0.028 V below the lock point at tt /
  ss_hot / ff_cold (0.785, 0.735, 0.83 V in place of 0.72, 0.70, 0.80), so init_error_ps reads
  179.7 / 178.0 / 186.5 ps, 3.6 to 3.7 % of the period (at least the 3 % kept; the deck before
  started tt at 668.6 ps, a 16-cycle run at 5b977d0, build/run-b16-tt).
- The count a corner (0a4e5fc, 9ad2933, 6a2e33a): `.param ncyc = {vdd < 1.75 ? 105 : (vdd >
  1.85 ? 66 : 79)}`. Settling measured on `signoff sim signoff/odtap.toml loop --corner C --out
  build/run-m-C` with the deck of 0a4e5fc at 100 / 120 / 80 cycles: the phase error stays within
  0.2 ps of the mean of the last 20 from tracked edge 54 at tt, 80 at ss_hot, 41 at ff_cold; the
  count puts the first judged edge (NCYC - 21) 4 edges later. tests/test_presets.py holds the
  counts to those edges. The error's last tenths of a ps decay slowly (time constant about 7
  cycles at tt, 11 at ss_hot), so the shorter run's judged mean lies 0.04 / 0.06 / 0.01 ps above
  the longer one's. The post script run on a longer run cut at NCYC cycles printed every figure
  of the NCYC-cycle run itself to the last digit (tt and ff_cold), so the cut longer runs also
  predicted the shorter runs' figures before they ran.
- Nothing else exact was found: KLU is on, the step sits at its maximum, and the tolerances stay.
  The reference step sources and the edge-timing method are unchanged.

Figures (CI at b0669aa, 120 cycles; the runs with the new harness and start at 0a4e5fc's deck,
100 / 120 / 80 cycles, build/run-m-C; the final deck, `signoff sim signoff/odtap.toml loop
--corner C --out build/run-f-C` at 6a2e33a for ss_hot, 9ad2933 for tt and 0a4e5fc for ff_cold,
the same corner's count as 6a2e33a), tt / ss_hot / ff_cold:

| figure | CI b0669aa | longer runs | final deck |
|---|---|---|---|
| locked | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| spe_ps | 3.844 / 5.664 / 1.275 | 3.841 / 5.570 / 1.276 | 3.877 / 5.630 / 1.284 |
| duty_pct | 50.01 / 50.15 / 50.07 | 50.008 / 50.154 / 50.073 | 50.008 / 50.153 / 50.073 |
| power_mw (tt) | 3.356 | 3.3555 | 3.3555 |
| ref_spur_dbc | -45.12 / -44.43 / -48.03 | -45.13 / -44.55 / -48.05 | -45.10 / -44.50 / -48.05 |
| period_dev_ps | -6.2 / -6.3 / -5.0 | -6.21 / -6.20 / -5.01 | -6.28 / -6.29 / -5.04 |
| line_delay_periods | 1.0008 / 1.0011 / 1.0003 | 1.0008 / 1.0011 / 1.0003 | 1.0008 / 1.0011 / 1.0003 |
| vctrl_lock_v | 0.8158 (tt) | 0.8158 / 0.7772 / 0.8584 | 0.8158 / 0.7772 / 0.8584 |

Every move lies inside the tolerances of a run-time change (spe 0.3 ps, duty 0.05, period
0.5 ps, spur 1 dB, power 1 %); the largest are tt's period deviation (0.08 ps), ss_hot's
spur (0.07 dB) and the static phase error (+0.03 ps at tt, -0.03 ps at ss_hot, +0.01 ps at
ff_cold). The longer runs put ss_hot's at 5.570 ps, 0.09 ps under CI's; CI's run started
further out (0.70 V), so its judged cycles most likely sat earlier on the same slow tail (the
start's and the harness's shares were not separated at ss_hot).

The agreement bench reuses this deck (its own count, start and step, a 12.5 ps maximum step),
so it gets the harness and the .save too. `signoff sim signoff/odtap.toml agreement --corner tt
--out build/run-agr-tt` at 5a76163 (2072 s of CPU, its loop run 81 cycles in 1042 s) gave
step_error_pct = 17.26 (tau_tr_ns 37.89, tau_model_ns 44.43, gap_pct 9.82) against CI's 16.19
at b0669aa: 1.07 points, inside the 2 points of a run-time change. ss_hot and ff_cold were not
run, nor a run of the deck before on this machine, so how much of the 1.07 points the harness
makes was not measured.

Read as a designer (the final runs): VCTRL settles (the last six cycles' samples within
0.01 mV), every tracked P8 edge lies one period after its P0 edge (line delay 1.0008 to 1.077 T
at tt, the first edge through a line at rest the longest; never two periods), tap_code = 12,
CLKOUT has four rising edges a reference cycle with periods of 1243.7 to 1252.9 ps (tt; one of
the four about 6 ps short, period_dev_ps) and high times of 620.4 to 627.0 ps.

Cost, CPU time of the whole `signoff sim` command (user + system), under the load above:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| longer runs (0a4e5fc's deck, 100 / 120 / 80 cycles) | 2212 s (36.9 min) | 2530 s (42.2 min) | 1847 s (30.8 min) |
| final deck (79 / 105 / 66 cycles) | 1655 s (27.6 min) | 2118 s (35.3 min) | 1509 s (25.2 min) |

These are higher than CI's 33 core-minutes for 120 cycles because of this machine's load (the
three final runs shared 8 cores with 9 to 12 other simulations); the side-by-side ratios below
are what carries over.

Each lever's own saving, on 16-cycle decks at tt (too short for the post script; scratch copies
of the deck at each commit with ncyc = 16, run by ngspice with signoff's tt header and start-up
file from build/run-b16-tt, one thread each, CPU of ngspice alone):

| pair run side by side | deck | CPU | peak memory |
|---|---|---|---|
| 1 | a2d7fdd (.save) | 401.8 s | 750 MB |
| 1 | 7847696 (.save and harness) | 354.6 s (12 % less) | 674 MB |
| 2 | 5b977d0 (as before) | 392.1 s | 1,096 MB |
| 2 | 7847696 (.save and harness) | 331.7 s (15 % less) | 674 MB |

So the .save saves about 4 % of the CPU (and a third of the memory), the harness about 12 %.
The counts then give 79 / 105 / 66 cycles for 120: with 15 % less a cycle, a corner costs
0.56 / 0.74 / 0.47 of what it did; on CI's 33 core-minutes a corner that is about 18 / 24 / 15
core-minutes, 58 in all for 99 (an estimate from these ratios, not a CI run). The ss_hot run
stays the longest: its slow tail (the 0.2 ps settling at edge 80 from a 178 ps start) bounds it,
and a start under 3 % is not taken.
