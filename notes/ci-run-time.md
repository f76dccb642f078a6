# CI: the cost of make check against its budget (now 65 minutes on 8 cores; before, 80, and before five corners 30 minutes and 200 core-minutes)

## One closed loop a corner (the budget now: 65 minutes on 8 cores)

**Seen.** A clean clone of 44e5efa, run as CI runs it, took 6328 s (105.5 minutes) and 806.9
core-minutes; the CI run of d229147 7222 s. The agreement bench's own closed loop at three corners
was the largest single item (137.4 of 745 run-minutes), and it and the model bench's block decks
put 11 to 13 ngspice processes on the 8 cores for the first 40 minutes.

**The change: the model's agreement judged in the loop bench's own run** (odtap/agreement.py;
notes/agreement-ff-cold-time-step.md). The agreement bench and its closed loop (at least 88 cycles
before its step and 27 to 44 after, three corners) are gone; the loop bench runs the preset's post
cycles after its judged ones (34 / 48 / 29 / 38 / 28 at tt / ss_hot / ff_cold / ss_cold / ff_hot,
177 cycles in all) and the step's block decks beside its loop deck (6.2 to 8.1 CPU-minutes a
corner). The locked limits' new corners for the static phase error over mismatch add 20 pump
samples at ss_cold.

**The runs.** `.ci/run` on a clean clone (shared/ beside it, an empty HOME, CI=true, nothing else
simulating), twice on the same design: at 93dadcb, make check exit 0 after 3254 s (54.2 minutes),
409.3 core-minutes, spec group 2793 s, faults 456 s; at f7b9f2d (notes, docs, a docstring and
scripts/bench_times.py mended), 2847 s (47.5 minutes), 361.7 core-minutes, spec group 2500 s,
faults 344 s. Both: SIGNOFF OPEN odtap (static_phase_error_mismatch at ss_cold, on
signoff/pending), SIGNOFF PASS vcdl, 694 tests passed, every figure the same. So this machine's
time moves by a tenth from one run to the next. The version of scripts/bench_times.py that the run
at 93dadcb printed took only command benches' folders (command.log); the mended one takes every
folder where signoff ran a tool (NAME.log.cmd), less the run folders below it, and is what the run
at f7b9f2d printed. Run-minutes of the run at 93dadcb (scripts/bench_times.py on its clone's
build/signoff after the run; the first and last file time of each run folder, minutes from the
first run's start), beside 44e5efa's (from that run's folders by the same rule: the first to the last
file time of each run folder, summed by bench):

| bench | runs | run-minutes | start - end | 44e5efa: runs, run-minutes, start - end |
|---|---|---|---|---|
| loop (with the step) | 5 | 140.5 | 0 - 33.1 | 5, 173.0, 0 - 42.9 |
| agreement | - | - | - | 3, 137.4, 0 - 48.5 |
| jitter | 3 | 60.8 | 0 - 22.7 | 3, 74.2, 28.4 - 62.9 |
| pump | 65 | 53.9 | 24.1 - 35.0 | 45, 89.7, 48.5 - 66.8 |
| mismatch | 40 | 53.5 | 34.5 - 42.0 | 40, 143.0, 64.8 - 85.0 |
| model | 5 | 21.7 | 18.1 - 27.9 | 5, 51.6, 38.0 - 57.0 |
| line | 5 | 20.7 | 40.9 - 45.7 | 5, 40.2, 82.0 - 91.7 |
| faults' model reruns (cloop_half_area, vwin_lo_ref_wrong_tap) | 5 + 5 | 12.7 + 13.1 (7.3 and 7.5 wall) | 46.6 - 54.1 | 13.3 wall each, 91.7 - 105.0 |
| flow, logic, the logic fault | 3 | 7.1 | 41.5 - 47.8 | 3, 9.3, 84 - 93 |
| signoff/vcdl.toml (line at three corners, DRC, LVS, its fault) | 8 | 16.7 | 0 - 5.9 | 4, 26.6, 0 - 9.4 |

**What the machine gives.** A 4-cycle loop deck, as in "signoff, ngspice and the flow: what is
known to work and to fail here", section "Machine and flow" (here the run at 93dadcb's loop deck at
tt with ncyc = 4 and no step, ngspice, one thread): 48.6 s alone and 46.6 to 61.0 s each (mean
55.6) with eight at once, against 63.9 s and 84.9 s there. So this machine now runs a deck 1.3
times faster alone and 1.5 times faster eight at once: the machine, not the change, brings CI
under its budget. 44e5efa's own clean clone run again on
this machine, as CI runs it, nothing else simulating (a timing run: its signoff lock fails against
the locked limits of now, so make check exited 2): 2668 s (44.5 minutes), 336.0 core-minutes;
loop 70.6 run-minutes (0 - 18.5), agreement 53.3 (0 - 19.3), pump 43.7 (45 runs), jitter 36.7
(11.4 - 31.7), mismatch 46.1, model 23.3, line 17.2, the faults' model reruns 10.0 and 9.9
(38.7 - 44.4), flow 3.9. So on this machine the change costs CI 3.0 to 9.7 minutes and 26 to 73
core-minutes (against the runs at f7b9f2d and 93dadcb), it does not save them: the loop bench's
five runs take 55 to 70 run-minutes more (177 cycles after the step at 6.25 ps, and the step's
block decks), against the agreement's 53 that go (its loops ran at
12.5 ps, which is what made its figure wrong), and the pump's 20 samples at ss_cold add about 10.
Eight ngspice processes at once is where this machine's throughput lies (the loop deck above: 8 at
once take 1.14 times as long as one alone), and a run's core-minutes over 8 cores (409 and 362:
51 and 45 minutes) lie near its wall time (54.2 and 47.5): so what cuts it further is less CPU, not
another order. The levers not taken yet (a cheaper model bench, shorter mismatch searches) are the
ones that remove CPU.

**What the later work adds.** Estimates from this run's costs, not runs: the deskew
interpolator's bench at five corners, a line-bench-like deck of the line with the interpolator
and the combiner over its phase codes, about 4 run-minutes a corner (the line bench's 4.1), 20 in
all, at the end of the spec group beside the line; the fractional mode's closed loop at one
corner, the loop deck with the modulator over some 200 reference cycles, about 35 CPU-minutes,
started with the loops (the longest chains first): it would end near 40 minutes, inside the
loops' 33 to 45. With both, about 60 minutes on this machine, under the budget with little room:
the loop runs stay the critical chain.

## Five corners (the budget now: 80 minutes on 8 cores)

With ss_cold and ff_hot in the locked limits every row but model_agreement and random_jitter (tt,
ss_hot, ff_cold) and the rows that name one corner runs at five corners. Three `.ci/run` runs on a
clean clone (nothing beside it but shared/, an empty HOME, CI=true); the record of the first is
the one that `issues ci` printed, the others ran on this machine with nothing else running:

| run | make check | CPU | spec group | faults | verdicts |
|---|---|---|---|---|---|
| 3e78275 (the first with five corners) | 5850 s (97.5 min) | 727.7 core-minutes | 5039 s | (not printed in the record) | exit 2: a fault patch applied with an offset (pytest), the jitter bench stopped at ff_cold, the logic bench lacked two corners' cases |
| 07da3a8 | 5573 s (92.9 min) | 709.4 core-minutes | 4757 s | 811 s | exit 2: vwin_lo_ref_wrong_tap not caught (the model bench at ss_cold refused the fault's LO threshold at 0.50 V), two pending rows under which nothing failed |
| 851ef11 | 6240 s (104.0 min) | 788.6 core-minutes | 5262 s | 974 s | exit 0: SIGNOFF OPEN odtap (static_phase_error_mismatch open, on signoff/pending), SIGNOFF PASS vcdl; 597 tests passed |
| bb06a42 | 6760 s (112.7 min) | 856.5 core-minutes | 5699 s | 1037 s | exit 0: SIGNOFF PASS odtap, SIGNOFF PASS vcdl; 638 tests passed. The pump bench's 40 mismatch samples run the detector-driven decks (about 112 s of CPU a sample against 58), its five nominal runs three decks (122 to 127 s against 224 to 289) |
| d229147 | 7222 s (120.4 min) | 852.7 core-minutes | 6288 s | 929 s | exit 0: SIGNOFF OPEN odtap (model_agreement at ff_cold, on signoff/pending), SIGNOFF PASS vcdl; 676 tests passed. The host-clock logic (95 logic cases), the flow at four libraries (7.7 wall minutes in the flow helper's run), the retimed detector; one ngspice process at nice 10 beside it for part of the time |

Each run's wall time in the run at 07da3a8 (first and last file time of its folder under
build/signoff/odtap/spec, minutes from the spec group's start; scripts of this kind are not
committed):

| run | start | end | wall |
|---|---|---|---|
| loop tt / ss_hot / ff_cold / ss_cold / ff_hot (86 / 95 / 63 / 108 / 67 cycles) | 0 | 29.0 / 30.9 / 22.5 / 35.9 / 23.1 | the same |
| agreement tt / ss_hot / ff_cold | 0 | 36.3 / 39.5 / 40.9 | the same |
| jitter tt / ss_hot / ff_cold | 22.5 / 23.1 / 29.0 | 44.2 / 38.1 / 59.2 | 21.7 / 15.0 / 30.2 |
| model tt / ss_hot / ff_cold / ss_cold / ff_hot | 30.9 to 39.5 | 42.5 to 49.5 | 9.0 to 12.5 |
| pump, five corners (two decks each) | 40.9 to 45.6 | 45.6 to 49.5 | 3.9 to 4.7 |
| pump samples (20 tt, 20 ss_hot) | 46.8 | 54.7 | about 1 each |
| mismatch samples (20 tt, 20 ss_hot) | 53.9 | 72.8 | 3.3 to 3.4 each |
| line, five corners (two decks each) | 70.2 to 71.9 | 78.1 to 79.2 | 7.3 to 7.9 |
| logic; flow | 72.0; 72.5 | 73.1; 77.0 | 1.1; 4.5 |
| faults: cloop_half_area, vwin_lo_ref_wrong_tap (the model bench at five corners each, two cores each); logic_takes_harmonic | after the spec group | 13.2 / 13.5; 1.2 | |
| signoff/vcdl.toml (beside the spec group: DRC, LVS, the line at the window's top at its three corners, its fault) | 0 | about 8 | |

What bounds it: the five loops and the three agreement benches take every core for the first 36 to
41 minutes; the jitter benches and the model benches follow; the rows' order in the locked limits
dispatches the mismatch samples and then the line benches last, so the spec group's last 25
minutes run 40 samples of about 3.4 minutes each (1.7 alone) and then five line benches; the faults
rerun the model bench at five corners twice after it. The two new corners add two loops (35.9
and 23.1 minutes of wall time here), two model benches in the spec group and four in the faults'
reruns (9 to 12.5 minutes each), two line benches (7.6 and 7.3) and two pump benches (4.1 and
3.9); signoff/vcdl.toml's locked limits keep three corners. The CPU of the whole grew from 535.5
core-minutes (926e059, three corners) to 709.4.

Levers taken at five corners: the line bench as two decks, the line's runs without the window
detector's circuit and the detector's run without the line (benches/line.sp's header: 413 against
651 s of CPU at tt, 476 against 772 at ss_cold, the same figures). Tried and refused: the loop
bench at a 12.5 ps maximum step (benches/loop.sp's header: 37 % less CPU on a 24-cycle run at tt,
but init_error_ps moved by 4.1 ps and spe_ps by 1.4 ps). Not taken: fewer mismatch or pump samples
and fewer jitter or agreement corners (the locked limits set them); the faults' reruns at one
corner (signoff reruns a fault's row at all its corners). CI stays over its budget; signoff/pending
lists it (ci.budget).


## Before five corners

The last run, at e0c42d9 (attempt 3's levers with the window detector, the jitter bench, the
logic's flow and a third fault added): 71 minutes and 425.8 core-minutes, over both. Its spec group
took 2921 s: the jitter bench's rows stand before the model's in the limits file, so its three runs
took cores at the start beside the loop and agreement runs, and the model benches started about 25
minutes later than in the run at 3391f5a; the faults group took 967 s (six model-bench runs and the
logic, against three and the logic before); for its last 23 minutes a `signoff run --release` of
the same commit ran beside it at nice 19. The run at 3391f5a (attempt 3's levers with the window
detector added): 54 minutes and 334 core-minutes.

## Three recorded attempts at the budget, and what bounds CI

Each attempt is a set of levers taken together, then `.ci/run` on a clean clone (nothing beside it
but shared/, an empty HOME, CI=true); its figures are `.ci/run`'s own last lines (wall time, and the
CPU time of everything it ran from /proc's fields for its children).

| attempt | run | levers (sections below) | make check | CPU |
|---|---|---|---|---|
| before | d599dbb | (the design that the CI work started from) | 4243 s | 383 core-minutes |
| 1 | f0a6348 | benches listed longest first (no effect: signoff dispatches by the limits file's rows), the pump's samples 6 cycles ("What was changed (at 72f21a3)") | 2924 s | not measured then |
| 2 | cedcbec | the loop bench's cycle counts, start and harness; the pump's samples slimmed; the mismatch bench's loads and search start; the model bench's decks (noopiter, .save, a shorter t_rst run) | 5123 s | 518.1 core-minutes |
| 3 | f9bc5e1 | the model bench's pump decks (the reset table's codes, the line's bias chain, decks by the machine's load); the pump bench as two decks; the mismatch search's 1 ps stop; signoff/vcdl.toml's line at the window's top; the line harness's second tap-load inverter as its input capacitance | 4273 s | 371.8 core-minutes |
| 3, again | 3391f5a | the same levers, with the window detector in the design (odtap_vwin in odtap_core, so in every loop run; its thresholds measured in every model-bench run) | 3252 s | 334.0 core-minutes |
| 3, with more work | e0c42d9 | the same levers, with three more parts in CI: the jitter bench at every corner (about 20 to 25 core-minutes a corner), the logic's flow (about 9), and a third fault on the model bench (three more model-bench runs in the faults group, about 24) | 4260 s | 425.8 core-minutes |

Attempt 2 grew because the work it measured grew (the model bench at three references, C(V), the
bias lag, the agreement's second closed loop at every corner) while each bench's own cost fell.
Attempt 3's run at f9bc5e1 shared the machine with other work for parts of its 71 minutes (a loop
bench, three model benches and a 20-sample vwin run of the design that followed, one to four ngspice
processes beside CI's eight), so its wall and CPU figures are high; the run at 3391f5a had one
one-core process beside it for part of the time (a run of the logic's flow), and its spec group
took 2661 s, its faults 283 s, signoff/vcdl.toml about 5 minutes. The figures by run below are the
run at f9bc5e1's; at 3391f5a the same runs came out in the same order, shorter: the loops 33.2 /
40.0 / 29.7 minutes (tt / ss_hot / ff_cold), the agreement benches 30.2 / 31.9 / 31.6, the model
benches 12.0 / 9.7 / 11.2, the line benches from 37.6 to 44.3 minutes, the spec group 44.4.

What bounds CI in the run at f9bc5e1 (each run's first and last file time in its folder, minutes
from the spec group's start; CPU from the benches' own logs where they give it):

| run | start | end | wall |
|---|---|---|---|
| loop tt / ss_hot / ff_cold | 0 | 36.4 / 43.9 / 32.3 | 36.4 / 43.9 / 32.3 |
| agreement tt / ss_hot / ff_cold (blocks, then a closed loop of 79 to 93 cycles) | 0 | 33.3 / 35.2 / 37.4 | 33.3 / 35.2 / 37.4 |
| model tt / ss_hot / ff_cold | 0 / 0 / 10.5 | 10.9 / 10.5 / 26.1 | 10.9 / 10.5 / 15.6 |
| pump tt / ss_hot / ff_cold (two decks) | 10.9 / 17.0 / 22.0 | 17.0 / 22.0 / 27.6 | 6.1 / 5.0 / 5.6 |
| pump samples (20, tt) | 26.1 | 36.2 | about 1.2 each (50 to 61 s of CPU) |
| mismatch samples (20 tt, 20 ss_hot) | 35.2 | 46.3 | about 1.7 each |
| line tt / ss_hot / ff_cold | 45.0 | 53.9 / 54.1 / 55.2 | 8.8 to 9.7 |
| logic | 45.7 | 46.3 | 0.7 |
| spec group | | | 3322 s |
| faults (the model bench at three corners; the logic) | | | 567 s |
| signoff/vcdl.toml (its spec 303 s: the line at the window's top at three corners) | | | about 6 minutes |

CPU by part (core-minutes, this run): the nine block measurements of the model, agreement and
loop-capacitor-fault runs 90 (5,392 s; their line decks about 70 of it, the pump's static decks
4); the agreement's three closed loops 55 (3,276 s); the loop bench about 105 (its wall time, one
process each, on a loaded machine); the mismatch bench about 55; the pump bench about 34 (three
nominal runs of 4.5 to 5 minutes, 20 samples of about 1); the line bench about 27; vcdl's line
about 15; the rest (pytest, layout, DRC, LVS, extraction, the logic and its fault, set-up) under
10.

So the closed loops bound both figures: the three loop runs and the agreement's three closed loops
are 160 of the 372 core-minutes, and the loop at ss_hot (105 reference cycles at a 6.25 ps step,
43.9 minutes on the loaded machine, about 19 alone) is the spec group's longest run; the line
benches, which the limits file's row order dispatches last, end 11 minutes after it; the faults
and the vcdl configuration follow in series (16 minutes). The work that remains per corner (a
transistor loop run to settle from a 3 % start error at the loop's own bandwidth, 20 judged cycles,
a second loop for the step, the line's four ramps measured three times over) does not fit 200
core-minutes on this machine with these benches: the closed loops alone are about 70 core-minutes
run alone and 160 under CI's load. The levers left: a faster netlist of the loop's switching parts,
a loop bench that starts from a settled state (which the 3 % start error rules out), and sharing
the blocks' measurement between the model and agreement benches (which "Benches share no results"
rules out).


## The run at cedcbec (attempt 2): what its levers gave, and what bounded CI then

`.ci/run` on a clean clone of cedcbec (nothing beside it but shared/, an empty HOME, CI=true):
make check exited 0 after 5123 s; wall time 5124 s (85.4 min), CPU time of everything run 518.1
core-minutes (user 30,914 s, system 174 s; `.ci/run`'s own figures). signoff/odtap.toml: spec group
3673 s, faults 800 s, SIGNOFF OPEN; signoff/vcdl.toml: SIGNOFF PASS. The run at d599dbb took
4243 s and 383 core-minutes. So CI is longer and dearer than before, though each bench's own work
fell (the sections below: the loop bench's cycles, start and harness; the pump's samples; the
mismatch bench's loads and search; the model bench's decks). Every figure stayed within its
tolerance (the README's table from this run against the run at b0669aa: spe_ps +0.03 / -0.03 /
+0.01 ps, duty within 0.003, period_dev within 0.08 ps, spur within 0.07 dB, power 3.3555 against
3.356 mW, tap_spacing -0.02 / +0.04 ps, pump figures equal, the model rows as the model bench's
section says).

Each run's wall time in that run (first and last file times of its folder, minutes from the spec
group's start; a run is one ngspice or one bench command):

| run | start | end | wall |
|---|---|---|---|
| loop tt / ss_hot / ff_cold | 0 | 37.7 / 44.9 / 34.1 | 37.7 / 44.9 / 34.1 |
| agreement tt / ss_hot / ff_cold | 0 | 34.3 / 35.8 / 42.9 | 34.3 / 35.8 / 42.9 |
| model tt / ss_hot / ff_cold | 0 / 0 / 13.3 | 14.1 / 13.3 / 31.8 | 14.1 / 13.3 / 18.4 |
| pump tt / ss_hot / ff_cold | 14.1 / 26.4 / 31.8 | 26.4 / 36.1 / 44.9 | 12.2 / 9.7 / 13.1 |
| pump samples (20, tt) | 34.1 | about 42 | about 2 each |
| mismatch samples (20 tt, 20 ss_hot) | 42.1 | about 52 | 1.4 to 1.6 each |
| line tt / ss_hot / ff_cold | 52.6 | 60.4 / 59.9 / 61.1 | 7.1 to 8.3 |
| logic | 52.9 | 53.5 | 0.6 |
| faults: cloop_half_area (the model bench at three corners) | 61.1 | 74.4 | 13.3 |
| signoff/vcdl.toml (DRC, LVS, the line bench at three corners, its fault) | about 75 | about 85 | about 10 |

What bounds it:
- The first 45 minutes: the three loops, the three agreement benches and two model benches start
  together; each agreement and model bench runs two decks at a time, so about 13 processes share
  the 8 cores, and every run goes slower than alone (a loop run's 79 cycles at tt took 37.7 minutes
  here, against 27.6 CPU-minutes at a load of 9 to 13 in the loop bench's section). The agreement
  bench at ff_cold (its pump sweeps, 776 and 697 s, then a closed loop of 79 cycles) and the loop
  bench at ss_hot (105 cycles) are the longest single runs, about 43 and 45 minutes here.
- The rows' order in the locked limits dispatches the line benches last, so they run at 52 to 61
  minutes, after the samples, with most cores idle; then the fault reruns the model bench at three
  corners (13 minutes, the ff_cold model bench's pump sweeps the longest), then signoff/vcdl.toml
  runs the line bench at three corners again (10 minutes).
- The model bench grew: the logic against the model at 150, 175 and 200 MHz (three cosim runs in
  place of two) with the settling replay, the capacitance at 17 or 18 VCTRL levels and the bias
  lag; the model bench ran 13 to 18 minutes a corner here, and the fault runs it three times more.

The levers not taken yet, each with what it would save (estimates from this run's deck times, not
runs):
- The pump's static sweeps of the model and agreement benches measure all eight trim codes at both
  COMP levels (pump_c1 and pump_c0: 336 / 226 s at tt, 776 / 697 s at ff_cold, wall); the rows and
  the logic's lock use the four codes of the logic's reset table (7 3 2 0). Measuring those four
  halves the sweeps (about 25 core-minutes a CI run, nine measurements), and loses the reader's
  b<b>_trim_fit, which a design run could still ask for.
- Fewer processes at once: MODEL_BENCH_JOBS = 1 in CI would leave 8 processes on the 8 cores at the
  start instead of about 13, at the cost of each agreement bench's blocks running one deck after
  the other (notes/agreement-ff-cold-time-out.md: 47 minutes of blocks at ff_cold that way on a
  loaded machine), so it needs the pump lever first.
- The agreement bench's closed loop: at least 50 cycles before the step (N_PRE_MIN) and 3.5 time
  constants after it, at a 12.5 ps step: 1041 s of CPU at tt. A start nearer the transistor loop's
  own lock point would shorten the 50.
- The second line bench of signoff/vcdl.toml repeats the first configuration's at three corners
  (its row reads f_high_mhz alone: band 00 at the top of the window).

## Before (the runs up to b0669aa)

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

## The model bench's block measurement

The model bench, the agreement bench and the loop-capacitor fault each measure the blocks at
their corner (odtap/blocks.py, measure_blocks): nine times in one CI run. Each deck's wall and
CPU seconds are now in the bench's log and in model.json (deck_seconds).

Where the time goes (schematic blocks and the extracted line; `signoff sim signoff/odtap.toml
model --corner C --out build/run-model-C-before` at 5b977d0, MODEL_BENCH_JOBS = 2 at tt and 1
at ss_hot and ff_cold, beside other work, a load of 9 to 11 on 8 cores; wall seconds, which the
bench printed then):

| deck | tt | ss_hot | ff_cold |
|---|---|---|---|
| line_b0 (its DC map, then the ramp) | 290 | 199 | 337 |
| line_b1, line_b2, line_b3 | 183, 163, 158 | 138, 135, 162 | 164, 167, 173 |
| pump_c1, pump_c0 (static sweeps) | 212, 152 | 212, 142 | 688, 536 |
| pump_dyn (t_rst, 25 ns) | 83 | 68 | 69 |
| cap, vreset | 7, 5 | 6, 5 | 8, 6 |

The four line transients (101.7 ns at tt at a 12.5 ps maximum step) and the pump's 32 static
sweeps (every DC point of this pump needs gmin stepping; at ff_cold the first three points of
every sweep, 0.30 to 0.51 V, fail dynamic gmin stepping and fall back to true gmin stepping)
are the bulk. Decks run by hand at tt (ngspice with the header and netlist of the tt run above,
the decks of 9ff5367 changed one thing at a time, in build/exp; CPU seconds):

| lever | deck | CPU before | CPU after | effect on the tables | taken |
|---|---|---|---|---|---|
| option noopiter for the line's DC map (every point was gmin-stepped after a failed plain iteration) | line_b0's DC sweep alone | 89.1 | 33.8 | VBP and VBN identical | yes |
| .save of only the vectors written | line_b1 | 130.1 | 126.6 | D(V) identical | yes (and memory) |
| the reset time from cycles 1-2 of a 12.5 ns run in place of cycles 2-4 of 25 ns | pump_dyn | 65.2 | 35.4 | t_rst 213.782 against 213.793 ps at tt (-0.005 %), 284.533 against 284.569 ps at ss_hot, 165.230 against 165.231 ps at ff_cold (from the 25 ns runs) | yes |
| line maximum step 25 ps | line_b1 | 126.6 | 80.4 | D +0.28 % mean, 0.50 % at most (20 ps) over the window; dD/dV up to 4.7 %, rms 1.6 % | no |
| line ramp 20 mV/ns (100 mV between samples) | line_b1 | 126.6 | 111.5 | D within 0.22 %; dD/dV up to 3.7 %, rms 1.5 % | no |
| REF at 400 MHz with a 30 mV/ns ramp (75 mV between samples, two edges a period) | line_b1 | 126.6 | 95.5 | the hops no longer span the window at its bottom; D within 0.5 %, dD/dV up to 17 % above 0.6 V | no |
| a DC map in 20, 30 or 50 mV steps (from the 10 mV one, offline) | - | - | - | dD/dV up to 0.16-0.29 %, 0.5 %, 1.4 % | no (the map is cheap with noopiter) |
| pump sweeps in 0.2 V steps (from the 0.1 V ones, offline) | - | - | - | currents up to 3.0 % off in the window | no |
| option rshunt = 1e12 on the pump | pump_c1 | 193.1 | 185.8 | currents up to 0.34 % off, still gmin-stepped | no |
| itl2 = 400, gminsteps = 4 or gminfactor = 100 on the pump | pump_c1, code 4 only | 26.7 | 53.8, 79.5, 41.2 | - | no |

The bandwidth rows depend on dD/dV at the lock point, so a lever that moves it by more than a
fraction of a percent is not taken against the model rows' 2 %.

What the taken levers gave, in the bench (`signoff sim signoff/odtap.toml model --corner C --out
build/run-model-C-after`: tt at a6bb303, whose decks are those of 5286675 but for the AC deck's
number format; ss_hot at f328591, the same; ff_cold at 5286675; MODEL_BENCH_JOBS = 1 at tt and
ss_hot, 2 at ff_cold; CPU seconds as the bench now logs them):

| deck | tt | ss_hot | ff_cold |
|---|---|---|---|
| line_b0 | 169 | 155 | 206 |
| line_b1, line_b2, line_b3 | 126, 119, 119 | 127, 121, 109 | 134, 123, 130 |
| pump_c1, pump_c0 | 179, 134 | 165, 115 | 519, 472 |
| pump_dyn (12.5 ns) | 39 | 32 | 32 |
| cap (now 17 or 18 AC points), vreset | 33, 5 | 31, 4 | 55, 5 |
| all | 923 | 858 | 1,676 |

At tt the levers save about 110 s of CPU a measurement (the line's DC map 55 s, the reset time
30 s, .save about 3 s a line deck; from the by-hand runs above), and the capacitance over VCTRL
(step below) costs 26 s: about 1,010 s before against 923 s, 9 %. At ss_hot the decks' wall
seconds, both runs alone on one core beside the same other work, went from 1,067 to 890 s
(17 %); at ff_cold from 2,148 to 1,827 s (15 %; the run at f328591 that measured every deck and
then failed on the AC deck's number format, mended at 5286675). So about 10 minutes of one core
for the three corners, and about 30 core-minutes a CI run (three measurements a corner), of the
200; these runs shared the machine, and CI's own load gives other figures. What is left is the
four line transients (about 500 s at tt) and the 32 pump sweeps (about 310 s at tt, 1,050 s at
ff_cold, where each point's gmin stepping is slower and three points a sweep need true gmin
stepping); neither shortens by the levers tried without moving dD/dV or the currents by more
than the rows allow. Not tried: a faster ramp above 1.30 V only (about 8 % of each line deck;
it thins the table above the window, which the start from VRST crosses); starting the pump
sweeps at 0.40 V (the grid starts at 0.45 V): 6 % of a code-4 sweep at ff_cold by hand
(67.2 against 63.2 s), not taken for the table's change below the window.

The speed levers leave the blocks as they were: against the runs before, D(V) within 0.0001 %
at tt and 0.028 % at ss_hot over the window (the DC map's sweep now starts at 0.30 V, and
its gmin-stepped points converge a few microvolts apart), the pump tables identical, t_rst
-0.005 % (tt), -0.013 % (ss_hot) and -0.0004 % (ff_cold, whose D(V) and pump tables are
identical); with c_loop alone (as before) the model rows would be
bw_min_mhz 1.2891 / 1.3001 and bw_max_mhz 3.8370 / 2.5926 at tt / ss_hot (+0.00 / +0.04 % and
-0.00 / +0.15 %; the before runs gave 1.2891 / 1.2995 and 3.8370 / 2.5886), spe_comp_ps
0.05032 / 0.03839 (0.05032 / 0.03836), spe_fallback_ps 1.3953 / 1.8765 (1.3954 / 1.8772).

The capacitance over VCTRL moves the bandwidth rows by more than that, as it should: c_vctrl
is 1.726 to 1.863 pF over the window at tt (c_loop 1.731 pF at 0.85 V), 1.927 to 2.064 pF at
ss_hot and 1.540 to 1.699 pF at ff_cold, largest at the window's bottom, where the least
bandwidth lies. bw_min_mhz goes from 1.289 to 1.200 MHz at tt (-6.9 %), 1.300 to 1.247 at
ss_hot (-4.1 %) and 1.071 to 0.974 at ff_cold (-9.0 %); bw_max_mhz from 3.837 to 3.807
(-0.8 %), 2.589 to 2.605 (+0.6 %) and 4.373 to 4.378 (+0.1 %). This is a measurement the model
lacked (the loop capacitance at the lock point instead of at 0.85 V), not a cost lever; it
takes bandwidth_low further from its 1.5 MHz. The model's cycle-by-cycle run (Loop.step) took
c_loop, the 0.85 V value, in these runs; from the merge at cde7982 on it takes the capacitance at
the present VCTRL too.

lock_time_us is now the worst of 150, 175 and 200 MHz: 1.13 us at tt (0.88 / 1.017 / 1.13),
1.771 us at ss_hot (1.52 / 1.771 / 1.31) and 2.16 us at ff_cold (2.16 / 0.754 / 0.66), against
1.13 / 1.31 / 0.66 us at 200 MHz alone before. The phase error stays within 2 ps from 0.82 /
0.914 / 1.06 us at tt, 1.533 / 1.931 / 1.415 us at ss_hot and 2.113 / 0.68 / 0.56 us at ff_cold
(settle_2ps_<MHz>_us, the model run of the logic's controls).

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

## The mismatch bench's search: stop at a 1 ps residual, tt's first slope fitted

The lever: benches/mismatch.sp's search stops once |D - 5 ns| < 1 ps (0.2 ps before), and its
first step at tt takes the slope -5895 - 2.68 * residual[ps] ps/V (the line bench's -6125 ps/V
before), fitted to the 20 samples' first secant slopes in the CI run at cedcbec; ss_hot keeps
its start (the fit lowered none of its second residuals). The deck's header gives the reasons
and every run below; all are the drawn line, on this machine at a load of about 4 to 7 on 8
cores, CPU of the whole `signoff sim` command by /usr/bin/time (user + system).

What the third transient bought: in the CI run at cedcbec, 27 of the 40 samples took three
transients; their second residuals were 0.3 to 4.2 ps, and the third moved the figure by what
that residual is worth, up to 0.017 ps a ps near lock (more than D's scaling alone, r/D of the
figure, 0.003 ps a ps: each cell's delay gain differs by mismatch). Measured on each
transient's own figure, which the deck's log line now prints (ae4106d), and on a scratch sweep
of seed 11 at tt over residuals -7.85 .. 7.89 ps (14.760 .. 14.794 ps, 14.7775 at 0.02 ps). So
1 ps keeps the move under 0.02 ps, 2 ps would not (seed 1 at tt: 0.0375 ps at 2.78 ps). Below
that the figure has a floor of about 0.02 ps between transients a few tenths of a millivolt
apart (the crossings fall differently on the 6.25 ps steps), which the 0.2 ps stop did not
remove either.

The start: vstart is already the middle of the samples' lock range at both corners (0.8196 and
0.7830 V; the cedcbec range's middle is 0.8195 and 0.7829 V), and the first residuals (-64.8 ..
66.4 ps at tt, -45.5 .. 46.0 ps at ss_hot) are the samples' own spread of lock VCTRL (sigma about
6 mV), which no start common to all samples can shrink. What could shrink was the second
residual: at tt the line bench's gain was steeper than the samples' slopes (12 below the start
gave -5846 ps/V on average, 8 above -5978), so 9 of 20 second residuals were over 1 ps, up to
-4.18 ps. With the fitted slope the largest was 0.99 ps in the 20-sample run below.

The transient's length: it cannot end sooner. One 44 ns transient at the lock VCTRL, every edge
timed (scratch runs of signoff's run.sp at ae4106d, the control section replaced): the edges
launched at 3, 8 and 13 ns are -20.8, -3.6 and -0.6 ps short in D at tt (seed 11) and -19.5,
-3.8 and -0.8 ps at ss_hot (seed 2), and their figures 0.02 (tt) and 0.08 ps (ss_hot) low at
13 ns; the 18 ns edge is the first whose D is within 0.1 ps of the later ones', its figure
within their spread at tt and 0.025 ps under them at ss_hot (12.793 against 12.815 .. 12.819 ps).
The 0.75 ns after P8's rise covers a first D up to about 5.7 ns; cutting it to 0.25 ns would
save 2 % and leave 250 ps over the samples' lock, so it stays.

Runs (4 samples each, seeds 1-4):

| run | deck | transients | CPU | tap_spacing_err_ps, seeds 1-4 |
|---|---|---|---|---|
| build/run-before-tt4 (`--corner tt --samples 4 -j 2`) | ae4106d | 11 | 513.6 s | 4.8575, 7.2450, 8.7788, 7.1688 |
| build/run-after-tt4 (`-j 1`, beside the next) | c0c72ab | 8 | 328.9 s | 4.8525, 7.2388, 8.7875, 7.1575 |
| build/run-before-ss4 (`--corner ss_hot --samples 4 -j 2`) | ae4106d | 11 | 460.4 s | 6.4475, 12.7925, 7.4912, 6.5312 |
| build/run-after-ss4 (`-j 1`, beside the previous) | c0c72ab | 8 | 320.7 s | 6.4475, 12.7987, 7.4925, 6.5350 |

The before runs printed the CI run's (cedcbec) spacing errors and residuals for these seeds. CPU
is 36 % less at tt and 30 % less at ss_hot for these seeds (their share of three-transient
samples is higher than the 20's).

The 20 samples at tt, once: `signoff sim signoff/odtap.toml mismatch --corner tt --samples 20
-j 2 --out build/run-after-tt20` at 53e451c: every sample took 2 transients (40; 55 at cedcbec),
1741 s of CPU (43.5 s a transient; 14.9 minutes of wall time on 2 cores). The row: 16.440 ps
(mean 8.553, sigma 2.629) against 16.431 at cedcbec (8.553, 2.626), +0.009 ps, inside its 0.5
ps; the samples moved by -0.021 .. +0.016 ps, 18 of 20 within 0.0125 ps; the two beyond are seed
9 (+0.016 ps, residual 0.75 ps) and seed 19 (-0.021 ps, residuals -0.16 at cedcbec and +0.23 ps
here, the floor above). At ss_hot the search is the same up to its stop, so the 20 samples take
the CI run's transients up to the first under 1 ps: 39 (51 at cedcbec); they were not rerun,
so the ss_hot row's figure after the change is not measured (12 of its samples now end one
transient earlier; seeds 2-4 moved by +0.006, +0.001 and +0.004 ps).

In CI: 79 transients in place of 106, about 25 % of the mismatch bench's 60 core-minutes, so
about 15 core-minutes less (an estimate from these counts and CI's cost a transient, not a CI
run). Not taken: interpolating the taps between the last two transients to D = 5 ns, which
would let every sample stop after two transients at any second residual; it changes what the
figure is read from (no simulated edge at exactly that VCTRL), and 1 ps already ends all 20 tt
samples after two.

## The pump's static decks of the model bench: the reset table's codes, the line's bias chain, decks by the machine's load (008ed65, 09c10d9, 31df709)

The model bench's pump static decks (pump_c1 and pump_c0, odtap.blocks.pump_static_deck) took 79
of CI's 518 core-minutes at cedcbec (the model, agreement and loop-capacitor-fault runs, three
corners each: 1699 + 1717 + 1321 s of CPU). Three levers, each a commit:

1. 008ed65: only the trim codes that are used. The decks sweep the codes of the logic's reset
   table (odtap.model.band_trims(), 7 3 2 0 today, read from the RTL, each once) instead of all
   eight, and the agreement measures no COMP = 0 table (its only reader is the model mode's
   spe_fallback_ps, at the operating band's trim). odtap.model.Blocks holds the measured
   (COMP, code) pairs only and raises ModelError for any other (no fallback to another code);
   b<b>_trim_fit chooses among the measured codes. MODEL_BENCH_ALL_CODES=1 measures all eight at
   both COMPs for a design run; make model-cases sets it, since the logic bench drives
   tests/cases/blocks_<corner>.json at any code and COMP, and tests/cases/make_model_cases.py
   refuses a record without every pair.
2. 09c10d9: the pump's reference from the drawn line's bias chain alone. The static decks'
   odtap_vcdl (which gives the pump's IREF) is odtap.blocks.vcdl_dc_cut's subcircuit: every
   element of $SIGNOFF_NETLIST's extracted odtap_vcdl none of whose nets is a cell's (96 devices
   and 64 capacitors of its 1817 elements). With REF held low the cells carry no DC current, so in
   DC the cut is the line. Two one-point decks (cutchk_full, cutchk_cut: code 4, COMP = 1, UP on,
   0.85 V) solve the whole line and the cut in every run, and the bench fails unless the two
   currents agree within 1e-6 (relative). The transient and AC decks keep the whole line.
3. 31df709: decks by the machine's load. odtap.blocks.run_decks starts at most MODEL_BENCH_JOBS
   decks and a further one only while the machine runs fewer ngspice processes (counted from
   /proc) than it has cores, as `make -l` does (one deck always runs), longest first (by the CPU
   seconds of build/run-c2-model-tt). This saves no CPU: it keeps the model and agreement benches
   from adding to the 13 or so processes that shared CI's 8 cores while signoff ran 8 benches.
   Here the machine never held 8 ngspice processes, so no deck of the runs below waited (their
   logs have no "waits for a free core" line); tests/test_model_bench.py checks the waiting and
   the order with a stand-in ngspice.

Runs: `signoff sim signoff/odtap.toml BENCH --corner C --out build/run-NAME` on the same design as
cedcbec (extracted odtap_vcdl, the other blocks schematic), MODEL_BENCH_JOBS = 3 for c1 and c2, 1
for the c3 model runs and 2 for the agreement, other simulations sharing the machine.
Before: the CI run at cedcbec (/tmp/ci/odtap/build/signoff/odtap/spec/, under CI's load).

CPU seconds of the pump static decks (the bench's log lines; after 09c10d9 with the two check
decks, cutchk_full + cutchk_cut, included):

| run | pump_c1 | pump_c0 | checks | static decks in all | block decks in all |
|---|---|---|---|---|---|
| model tt, cedcbec (CI) | 196 | 134 | - | 330 | 948 |
| model tt, 008ed65 (build/run-c1-model-tt) | 94 | 68 | - | 162 | 758 |
| model tt, 09c10d9 (build/run-c2-model-tt) | 25 | 17 | 3 + 2 | 47 | 564 |
| model tt, 31df709 (build/run-c3-model-tt, a busier machine) | 30 | 22 | 4 + 2 | 58 | 677 |
| model ss_hot, cedcbec (CI) | 173 | 122 | - | 295 | 883 |
| model ss_hot, 31df709 (build/run-c3-model-ss_hot) | 16 | 15 | 2 + 1 | 34 | 546 |
| model ff_cold, cedcbec (CI) | 566 | 508 | - | 1074 | 1789 |
| model ff_cold, 31df709 (build/run-c3-model-ff_cold) | 40 | 29 | 4 + 2 | 75 | 712 |
| agreement tt, cedcbec (CI) | 192 | 134 | - | 326 | 955 |
| agreement tt, 31df709 (build/run-c3-agreement-tt) | 26 | - | 3 + 2 | 31 | 593 |

The codes halve the decks (330 to 162 s at tt); the cut takes a quarter of what is left (162 to
47 s, three times more than the 9.40 to 3.97 s of one sweep by hand, because each DC point's gmin
stepping with the whole line costs more than its share); at ff_cold, where every point of the
whole line took longest, the static decks fall from 1074 to 75 s. For CI's nine measurements,
scaled corner by corner from these runs (an estimate, not a CI run; the fault runs' decks as the
model's): 4737 s (79 core-minutes) before, about 410 s (7 core-minutes) after (model
47 + 34 + 75 s; agreement 31 s at tt, and pump_c1 with the checks, 19 and 46 s, at ss_hot and
ff_cold; the fault as the model), so about 72 core-minutes saved. Part of the gap may be CI's
heavier load, but not much: 008ed65's half of the codes took 94 s at tt here against CI's 196 s
for all eight.

Tables: the pump sweeps of the measured codes against the cedcbec run's st_c*_b*.txt files, point
by point: identical at 008ed65 (tt), within 1.9e-8 relative at tt (09c10d9 and 31df709), 6.5e-10 at ss_hot,
9.8e-8 at ff_cold (31df709; the largest at the sweep's ends outside the Blocks grid); the Blocks'
tables (blocks.json, on the grid) within 8.4e-11 at every corner. The check decks' currents agreed
exactly (cut_check_rel = 0 at tt, ss_hot and ff_cold). The model rows, the same as cedcbec's:

| corner | bw_min_mhz | bw_max_mhz | lock_time_us | spe_comp_ps | spe_fallback_ps | run |
|---|---|---|---|---|---|---|
| tt | 1.20041 | 3.80728 | 1.145 | 0.0503222 | 1.39533 | build/run-c2-model-tt (09c10d9) and build/run-c3-model-tt (31df709) |
| ss_hot | 1.24682 | 2.60453 | 1.8 | 0.0383928 | 1.87645 | build/run-c3-model-ss_hot (31df709) |
| ff_cold | 0.973965 | 4.3783 | 2.19333 | 0.0381464 | 0.950807 | build/run-c3-model-ff_cold (31df709) |

The agreement at tt without COMP = 0 (build/run-c3-agreement-tt, 31df709): step_error_pct
59.6312, as cedcbec's; it prints no spe_fallback_ps (its log says why), and its rows read none.

## signoff/vcdl.toml's line bench: the line at the window's top (c92f6ae)

**Lever.** The drawn line's configuration has one row, vcdl_range_high, whose figure is
line.f_high_mhz: 4 / the shortest line delay over all bands in the window. It ran the whole line
bench (a DC map of the bias and four 80 ns VCTRL ramps at a 6.25 ps step, and every figure of the
line), about 9.5 core-minutes a corner. It now runs benches/line_top.sp: the same line, drive and
loads (the harness files that benches/line.sp includes too; odtap.blocks inlines them, so the
model bench's line decks keep their netlist line for line, only comment lines differ), VCTRL held
at VCTRL_HI in each band for five reference edges (29 to 32 ns), the first settled edge after the
first taken (its next edge's delay within 0.1 ps), and each band at 1.15 V for three edges (19 to
22 ns), which must give a longer delay. 204 ns of transient a corner in place of 320 ns and the DC
map. The bench's name stays "line"; signoff/odtap.toml's line bench is unchanged.

**Why VCTRL_HI is the window's shortest delay.** In the line bench's tables of the CI run at
cedcbec (build/signoff/odtap/spec/line/<corner>/line_table.csv, extracted line) D falls strictly
with VCTRL in every band at every corner, by 5.9 ps or more each 10 mV, its slope at 1.20 V
-582 to -1914 ps/V; D(1.15 V) - D(1.20 V) is 32 to 104 ps there. The bench checks that sign at the
top in every band (it read 33 to 102 ps below).

**Runs** (`signoff sim signoff/vcdl.toml line --corner C --out build/run-top2-C` at 8fed26d, the
same deck as c92f6ae but for comments; extracted line; CPU of the whole command, user + system,
with 5 to 8 other simulations on the 8 cores):

| corner | f_high_mhz, this bench | the line bench at cedcbec | difference | CPU | wall |
|---|---|---|---|---|---|
| tt | 1194.41 | 1194.76 | -0.03 % | 332 s | 5.5 min |
| ss_hot | 934.14 | 934.11 | +0.003 % | 343 s | 5.7 min |
| ff_cold | 1515.27 | 1516.14 | -0.06 % | 358 s | 6.0 min |

All three lie inside the 0.2 % that line.sp's header gives for its ramp against static runs. Each
band's top delay (d_b<b>_top_ns, tt): 3.3489, 3.9506, 4.5458, 5.1423 ns (the line bench's table:
3.3480, 3.9493, 4.5439, 5.1393). The edge taken was the second to the fourth, its next edge within
0.005 to 0.089 ps (the note "The line at the window's top: the first edges of a static run are
not settled" has the settling edge by edge).

Side by side on this machine, the old configuration's line bench at tt (`signoff sim` of
a8835c8's signoff/vcdl.toml, benches/line.sp, build/run-full-tt): 541 s of CPU, 9.0 min wall,
f_high_mhz 1194.76. So this bench costs 0.61 of it at tt (332 s): over three corners 17.2
core-minutes against about 28, about 11 core-minutes saved a CI run; the configuration's wall
time goes from about 10 to about 6.5 minutes on CI's 8 cores (its three corners run at once).

`signoff run signoff/vcdl.toml -j 2 --out build/run-signoff-vcdl` at c92f6ae (two cores, as this
machine was shared; CI gives it eight): SIGNOFF PASS, 6 passed (lock, DRC 14 s, LVS 8 s,
extraction 7 s, spec 811 s, the layout fault vcdl_starve_half_width caught by LVS in 13 s);
vcdl_range_high 934.14 MHz at ss_hot (1194.41 / 934.14 / 1515.27 at tt / ss_hot / ff_cold);
13.7 minutes wall (two corners together, then the third), 19.8 core-minutes for the whole command
(user 1184 s, system 7 s). With a corner to a core as in CI, the spec group takes one corner's run,
about 6 minutes.

## The pump bench as two decks (a command bench)

The lever: benches/pump.sp held two copies in one netlist, a static instance (odtap_cp, its own
odtap_bias and, as its reference, a whole extracted odtap_vcdl whose cells sit idle) for the DC
sweeps and a PFD-driven copy (odtap_pfd, a second odtap_cp, a second whole line) for the
transient. Each part simulated the other idle: the unpowered dynamic copy at every DC point (each
one gmin-stepped), and the whole static instance (its extracted line's 1817 elements among it) at
every time step of the transient. The bench pump is now a command bench (benches/pump_bench.py,
odtap/pump.py) that runs pump.sp's own sections as two decks in their own folders, at most two
at once (odtap.blocks.run_decks): the static instance alone, its line cut to the bias chain
(odtap.blocks.vcdl_dc_cut: 96 devices and 64 capacitors of the line's 1817 elements), with the
same sweeps and tables; and the PFD-driven copy alone with its whole extracted line, with the same
transient. benches/pump_post.py's figures() reads the two folders and the same lines are
printed. pump.sp stays the one source of the netlist and the figures, and still runs by hand as
one deck: its .control section only gained marker comments, and ngspice on it with the header of
CI's tt_sample_1 (build/run-pump-hand-s1, 105 s of CPU) wrote that sample's four tables and
dyn.txt byte for byte, and pump_post.py printed its figures. In a nominal run two one-point decks check the cut against the whole line (i(VCS) at
0.85 V, code 4, COMP = 1): equal to all eleven digits written at the three corners.

Runs (schematic blocks, the drawn line; this machine beside other helpers' runs, a load of 2 to 5
on 8 cores; CPU of each ngspice process from /proc, and of the whole `signoff sim` command from
/usr/bin/time):
- before, at 31df709 (the one deck): `signoff sim signoff/odtap.toml pump --corner tt --samples 0
  --out build/run-pump-old-tt`: 661 s wall, 612 s of ngspice CPU, 625 s for the whole command;
  its printed figures, tables and dyn.txt equal the CI run's at cedcbec (/tmp/ci, tt) byte for
  byte. A sample: ngspice on the CI run's own run.sp of tt_sample_1 (copied to
  build/run-pump-old-s1 with its cells.spice, signoff's start-up file): 135 s wall, 127 s of CPU,
  the CI sample's two figures to all digits. In the CI run at cedcbec (under a load of about 13
  on 8 cores; first to last file time of each folder) the nominal runs took 734 / 584 / 784 s of
  wall time at tt / ss_hot / ff_cold and the samples 107 to 124 s each.
- after, the code of a730267 (run before its commit, so pump_bench.json says 31df709+changes):
  `signoff sim signoff/odtap.toml pump --corner C --samples 0 --out build/run-pump-new-C`,
  MODEL_BENCH_JOBS=1 at ss_hot and ff_cold (run side by side):

| run | wall | CPU, whole command | dynamic deck | static deck | cut check decks |
|---|---|---|---|---|---|
| tt (before: 661 s wall, 625 s CPU) | 286 s | 289 s | 256 s | 15 s | 4 + 2 s |
| ss_hot | 267 s | 256 s | 226 s | 13 s | 3 + 2 s |
| ff_cold | 279 s | 270 s | 233 s | 19 s | 5 + 2 s |
| a sample at tt (before: 135 s wall, 127 s CPU) | 47 to 63 s (its decks) | 60 s on average | 47 to 61 s | 2 to 3 s | - |

So a nominal run costs 4.3 to 4.5 CPU-minutes in place of about 10 (the twelve static sweeps,
about 120 s of the one deck at tt and 370 s of wall time at ff_cold, take 13 to 19 s alone; the
100 ns transient about 2.5 s of CPU a nanosecond in place of about 5), and a sample 58 s of
ngspice CPU on average (50 to 64 s) in place of 127. On CI's counts (3 nominal runs, 20 samples)
the pump bench goes from about 75 to about 34 core-minutes (13.6 + 20 x 1.0; an estimate from
these runs, not a CI run).

Figures: at every corner every figure that pump_post prints is the same to the six digits
printed but four: the line's bias current iline_lock_ua and icp_per_line_lo, _lock and _hi,
which read ibias (-i(VSUPL)). The cut leaves the idle cells' leakage out of VSUPL's current: a
constant 17.37 nA at tt, 310.2 nA at ss_hot and 3.56 nA at ff_cold over every sweep (ibias is
0.013 %, 0.26 % and 0.0022 % lower at VCTRL_LO), so iline_lock_ua moves by -0.0080 / -0.150 /
-0.00076 % and icp_per_line_lo by +0.013 / +0.26 / +0.0025 % (tt / ss_hot / ff_cold); the
header defines I_line as the current of the bias branches (MPD, MPM, MPK), which the cut now
measures without the cells' leakage. No row reads these four. In the twelve tables ip changes by
at most 4.3e-11 and iref by 6.2e-11 (relative); dyn.txt has the same time points at each corner, its
current within 5.6 pA (tt, ss_hot) and 135 pA (ff_cold) of peaks near 90 uA, and its UP and DN
within 0.3 uV. The rows: spe_comp_ps 0.080915 / 0.033175 /
0.0705869 and spe_fallback_ps 0.96889 / 1.41382 / 0.47459, the same digits as the record's
(largest relative change 0 for each row at each corner).

Mismatch samples: the kit draws each device's mismatch (AGAUSS in its subcircuit's parameters)
from ngspice's generator, seeded by the header's `.option seed`, once per device instance in the
order the netlist expands. The two decks therefore draw other values for each device than the
one deck did, and from one seed both decks would draw the same sequence: the static deck's first
devices (the amplifier's odtap_bias) would repeat the dynamic deck's first draws (the kit buffers,
odtap_pfd). So the dynamic deck of a sample draws from its own seed (the sample's plus 1000003,
an `.option seed` line before the header's include, which ngspice takes first; a test runs that
case) and the static deck from the header's. `signoff sim signoff/odtap.toml pump --corner tt
--samples 20 -j 1 --out build/run-pump-new-mc20` (the code of a730267, its own nominal run at tt
included; 1431 s wall, 1488 s of CPU for the whole command), mean -3 sigma .. mean +3 sigma
(sample standard deviation, as signoff's 3sigma):

| row | CI at cedcbec (the one deck) | two decks |
|---|---|---|
| pump_spe_compensated_mc | -11.31 .. 13.39 ps (mean 1.04, sigma 4.12) | -10.61 .. 7.27 ps (mean -1.67, sigma 2.98) |
| pump_spe_fallback_mc | -11.28 .. 13.51 ps (mean 1.12, sigma 4.13) | -7.67 .. 8.83 ps (mean 0.58, sigma 2.75) |

Twenty samples estimate a sigma to about 16 % (one standard error) and a 3-sigma bound to about
0.54 sigma, 1.6 to 2.2 ps here, so the upper bounds' moves (-6.1 and -4.7 ps) lie at about two
standard errors of the difference. To see whether the cut changes the distribution or only the
draws, scripts/pump_static_samples.py ran the static deck alone for seeds 1 to 60, with the whole
line (which holds the one deck's static instance first, in the one deck's order, so it draws the
one deck's values: seeds 1 and 2 gave CI's tt_sample_1 and tt_sample_2 currents to all six
digits) and with the cut (seeds 1 and 2 gave the two-deck run's samples 1 and 2):
`python3 scripts/pump_static_samples.py build/run-pump-new-mc20/spec/pump/tt_sample_1
build/run-pump-static-seeds 1 60` (335 s of CPU). Over 60 seeds mismatch_comp_pct has mean 0.040
and sigma 1.858 % with the whole line, -0.159 and 1.596 % with the cut; mismatch_fallback_pct
0.240 and 1.665 % against 0.239 and 2.017 %. The two sigmas move in opposite directions for the
two rows, by -14 % and +21 %, where the difference of two 60-seed sigmas has a standard error of
about 13 % (1.1 and 1.6 of it), and the means by under one standard error: the cut
changes which values the devices draw, not their distribution, and the 20-sample rows' change is
the sampling spread of 20 samples. The spe rows' spread is this static mismatch times t_rst
(about 214 ps; t_rst's own sigma over the 20 samples is 3.9 ps in CI's run and 3.0 ps here).

## The line harness's second tap-load inverter as its input capacitance (f97003f)

Every tap of the line bench (and so of the model bench's line decks and vcdl's line at the
window's top, which include the same harness) drove three tap-load inverters, each driving a like
inverter of transistors; the second inverter is now the capacitance its input presents (CTLI,
2.48 fF, the mismatch bench's figure), as the mismatch bench already had it. The tap still drives
three tap-load inverters of transistors. Scratch runs of the model bench's band-01 line deck at tt
(40 ns, the deck of the CI run at cedcbec, ngspice by hand): 51.4 against 57.1 s of CPU (10 %),
every line delay 0.28 to 0.33 ps (under 0.01 %) shorter. The line bench at tt
(`signoff sim signoff/odtap.toml line --corner tt --out build/run-capload-line-tt`): f_low 327.65,
f_high 1194.88 MHz, band_overlap 67.6 % against 327.64, 1194.76 and 67.6 at cedcbec; the model
bench at tt (build/run-capload-model-tt): bw_min 1.19986, bw_max 3.80553 MHz, lock_time 1.145 us
against 1.20041, 3.80728 and 1.145 (the window detector was not in the design yet); its four line
decks 460 s of CPU.

Of the levers that the run at cedcbec left (its section above): the pump's codes are taken (the
pump's static decks section), decks by the machine's load in place of MODEL_BENCH_JOBS = 1, and
vcdl's line bench at the window's top; the agreement's shorter start (N_PRE_MIN) is not: its
transistor loop still drifts 0.5 ps over the ten cycles before the step at tt and ss_hot after 50
cycles (the CI run at cedcbec's step.json), so fewer would leave more drift in the response.

## The run at 25be9c4 (held out of main): over the budget

`.ci/run` on a clean clone of 25be9c4 (the host-clock logic with the retimed detector and the
jitter bench's in-run twin; branch ci-25be9c4), nothing else running on the machine: its spec
group took 4929 s against 3742 s at 2c7fa5b, so the whole run was over the 80-minute budget
before its faults and signoff/vcdl.toml ran: make check exited 2 (model_agreement, the note "Model
agreement missed at ff_cold once the detector retimed EN") after 6145 s (102.4 minutes), 630.4
core-minutes (517.8 at 2c7fa5b); its faults took 753 s (677). Each bench's wall time in that run (its folders'
first and last files; at 2c7fa5b in brackets): loop 2523 / 3233 / 2204 s at tt / ss_hot /
ff_cold (2003 / 2492 / 1760), agreement 3323 / 3454 / 3724 (2684 / 2731 / 2837), jitter 1556 /
1653 / 2413 (1399 / 1257 / 1772), model 546 / 820 / 1059 (462 / 512 / 703), pump 373 / 361 / 372
(231 / 272 / 264), line 656 / 630 / 733 (451 / 452 / 508), flow 540 (329, two libraries then).
The line bench, whose circuits these commits did not change, took 39 to 45 % longer, so part of
the growth is the machine's (more processes at once: the jitter bench's kick deck is now one
process of about 1500 s at ff_cold); the model and pump benches simulate the retimed detector in
their pump decks, so their growth (18 to 60 %) is not the machine's alone; the loop's and the agreement's own CPU on the retimed
detector was not measured apart. Not tried yet: the jitter kick deck's launches split over two
in-run-twin decks that run side by side; the flow at fewer threads while the line benches run.

## The run at 926e059: the configurations side by side, 74.7 minutes

make check started pytest and each configuration's `signoff run` side by side, where before it
ran them one after the other (pytest, then signoff/odtap.toml, then signoff/vcdl.toml). The
tree was that of 2c7fa5b, plus the jitter bench's in-run twin (branch jitff). `.ci/run` ran on a
clean clone of 926e059, with shared/ beside it, an empty HOME and CI=true. It printed 4483 s (74.7
minutes) and 535.5 core-minutes, against 4757 s and 517.8 at 2c7fa5b.
- pytest took 174.5 s beside the sign-off runs, against 112 s alone.
- signoff/vcdl.toml's run ended after 9 minutes, its spec group taking 502 s (328 alone).
- signoff/odtap.toml's spec group took 3916 s (3742 at 2c7fa5b) and its faults 558 s (677).
- The faults group now ran with nothing else beside it, and signoff/vcdl.toml no longer ran after it.
- Two scratch ngspice decks ran beside the run at nice 19, outside the project (the pump's charge
  split of an agreement run at ff_cold, 52 cycles). They took cycles only where CI left them idle:
  about 110 s of CPU each by the 65th minute, then the rest (about 20 minutes each) while the
  spec group's last benches and the faults ran.

Each bench's wall time in that run (first and last file of its folder; at 2c7fa5b in brackets):
- loop 2077 / 2535 / 1842 s at tt / ss_hot / ff_cold (2003 / 2492 / 1760);
- agreement 2853 / 2892 / 3018 (2684 / 2731 / 2837);
- jitter 1903 / 1744 / 2082 (1399 / 1257 / 1772). Its kick deck now holds the circuit twice in one
  process;
- model 601 / 590 / 734 (462 / 512 / 703);
- pump 258 / 233 / 261 (231 / 272 / 264);
- line 433 / 433 / 479 (451 / 452 / 508);
- flow 355 (329); logic 60.
So the line bench, whose circuits are the same, took 4 to 6 % less time than at 2c7fa5b. In the run
at 25be9c4 it took 39 to 45 % more. That run also had the jitter bench's twin, so the twin was not
what made it grow. What did was not separated. The rest of that tree was the retimed detector and
the host-clock logic, with the flow at four libraries.

The retimed detector's own cost: the agreement's closed step deck at ff_cold (118 cycles) took
the same time with main's detector as with the retimed one, about 25 minutes each. They ran side
by side on an otherwise idle machine after the run at 926e059, and ended 46 s apart (the note
"Model agreement missed at ff_cold once the detector retimed EN", scratch runs item 3). So that
detector does not cost the loop decks measurably more. The growth of every bench at 25be9c4 was
not the detector's ngspice time.
