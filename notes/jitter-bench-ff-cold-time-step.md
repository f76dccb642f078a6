# Jitter bench: at ff_cold the time step control made every cycle differ

**Seen.** `signoff sim signoff/odtap.toml jitter --corner ff_cold --out
build/run-jitter-ff_cold-b2b31d2` at b2b31d2 (the drawn line extracted, band 11, trim 0, lock VCTRL 0.861695 V) exited with "kick on
xa: largest shift 3.151 ps is within 5 times the quiet launches' rms (0.900 ps): no response".
The quiet launches' line delay scattered by about +-1 ps and CLKOUT's rise after P1 took two
values 2.3 ps apart, while tt and ss_hot at the same commit read 0.03 ps (D) and 0.005 to 0.03 ps
(CLKOUT). In its step deck, with VCTRL held by a source and nothing kicked, the launches before
the first step read D - T = -0.22, +0.22, +0.23, +1.70, +0.87, +0.73, -0.96 ps, and the buffered
REF's period moved by 0.1 to 0.2 ps.

**Cause.** Numerical, not the circuit: ngspice's truncation-error control cut the 25 ps steps on
ff_cold's faster edges wherever it judged it needed (234 to 245 time points a cycle, against 213 to
215 at ss_hot and 221 to 223 at tt), so each cycle ran on its own time grid, and trap at 25 ps
places an edge a few ps off in a way that depends on that grid. The kicks' method compares one
cycle with its neighbours, so it needs the same grid in each.

**Tried, and taken back.** `.option trtol=1000` in the bench's transients (a42eb07): the step
stays at its 25 ps maximum but at breakpoints and Newton failures. A scratch run of that step deck
(its first 11 cycles, no steps, ff_cold) then had 225 to 227 points a cycle and D - T settled
within 0.001 ps from launch 4 on. But the whole bench with it at tt (`signoff sim
signoff/odtap.toml jitter --corner tt --out build/run-jitter-tt` at 05de366) read kicks that are
not a sensitivity: positive charge on XB's rising ramp delayed the edge by 0.04 to 4.3 ps in no
order (at 6e562e3, without the option, it advanced it by 0.09 to 3.4 ps along the ramp), Kd on the
capacitor -3093 ps/V against -5363, and rj 2.23 ps against 1.36 ps. Without the error control
trap at 25 ps does not resolve the 20 ps kicks and what follows them. The option is out again
(the bench as at 6e562e3 in this respect).

**Open.** ff_cold has no random jitter figure: its kicks need cycles on a like grid, which the
default control does not give there. What is left to try: a 12.5 ps maximum step at ff_cold only
(about twice the 25 minutes of its kick transient), or larger kicks against the 0.9 ps scatter
(XA's 0.5 fC gave 3.2 ps; the linearity kick shows how far a larger one stays linear).

**In CI at e0c42d9** (`.ci/run` on a clean clone, `signoff run signoff/odtap.toml`): the bench
failed at ff_cold earlier than in the runs above, in its lock search: five transients gave D - T =
+16.07, -27.49, +2.01, +1.76 and -2.40 ps at VCTRL 0.8584, 0.8664, 0.86135, 0.86174 and 0.8626 V,
not monotonic within 0.4 mV (the same grid scatter, now above the search's 1 ps tolerance), so it
stopped there (build/signoff/odtap/spec/jitter/ff_cold/command.log in that clone). At tt and
ss_hot the same run printed rj_ps 1.359 and 1.292.

**Then (the reading replaced).** The kicks are no longer read against quiet launches of the same
run: a zero-amplitude twin on the same breakpoints, the kicked node's own crossing timed against
the edge that drives its stage, +q and -q at each phase, and breakpoint pairs that give the run
and its twin the same time steps around each kick (the note "Jitter bench: the kick's shift was
read on the whole line delay against other launches"). The lock search stops at |D - T| under
5 ps and fits no parabola: at 5 ps the search's scatter (the 2.01 / 1.76 ps of CI's points 0.4 mV
apart) is under the tolerance, and 5 ps of D is about 1 mV of VCTRL, which moves no sensitivity
measurably. The runs at e85bb45 and later reached the lock at ff_cold in three transients (D - T
= +2.8 ps at 0.861338 V). Their kicks (e85bb45, before the breakpoint pair after each kick) still
missed the 5 % cancel test on XB (12.7 %), OUTC, N2 and CLKOUT; the final bench has not been run
to its end at ff_cold (open).

**The floor of the kick readings at ff_cold (CI at 2c7fa5b).** CI's run at 2c7fa5b (`.ci/run`,
`signoff run signoff/odtap.toml`; the drawn line extracted, band 11, trim 0, lock VCTRL 0.862101
V) stopped at ff_cold on XB's cancel test (5.3 %). Its kick and twin records read again with the
bench's functions and the gates lifted: XA 3.4 %, XB 5.3 %, P4 13.2 %, OUTC 10.4 %, N1 5.8 %, N2
6.6 %, CLKOUT 122 % (CLKOUT at its crossing +q -0.732 ps, -q -0.073 ps). The time points of the two
runs, compared after the pair that follows each kick: both take the same doubling steps from 0.1
ps up to about 20 ps, then the truncation-error control cuts a step in one of them (on CLKOUT's
-q launch the kicked run took 16.3 ps where the twin took 20.5 ps) and from there to the read
edge the two grids sit 0.1 to 4 ps apart, at 25 ps a step. And before the kicks of a launch the
kicked run was already 1 to 5 ps early or late against the twin at every edge of the line (P0,
P3, cell 4's M; a scratch run of a shortened plan, below), though no kick of that launch had come
yet: the grid's placement of each edge, added up since the two runs' grids last parted. A kick
is fixed in time, so in the kicked run it met its edge up to that far from the phase the twin
gives it; on a fast node, whose Gamma falls steeply within a few ps of its crossing, the +q and
-q readings then sample Gamma at different phases and do not cancel.

**Scratch runs of a shortened plan** (not committed: a script that builds the bench's kick and
twin decks with XB at -1.3 and -0.8 R, P4, OUTC, N1 and CLKOUT at their crossing, +q and -q each,
launches 5 to 10, 11 cycles; CI's lock transient at 2c7fa5b, its header and netlist at ff_cold;
one ngspice each). |s(+q) + s(-q)| against the same phase's s(+q) - s(-q), %:

| run | XB -1.3 R | XB -0.8 R | P4 | OUTC | N1 | CLKOUT | time points |
|---|---|---|---|---|---|---|---|
| the bench as at 42d65e0 | 3.0 | 28.4 | 12.0 | 28.0 | 8.4 | 41.1 | 3193 |
| teeth 25 ps apart from each kick's end to its read edges | 1.0 | 9.8 | 2.4 | 0.2 | 3.3 | 7.6 | 3502 |
| teeth 25 ps apart from each kick's first pair (the drive edge too) | 1.8 | 6.0 | 10.7 | 1.4 | 2.1 | 6.6 | 3762 |
| the same, teeth 12.5 ps apart | 4.5 | 0.0 | 9.8 | 1.8 | 3.5 | 2.9 | 4467 |
| teeth 25 ps apart from the first pair, `.option reltol=1e-4`, P4 1 fC | 1.3 | 0.8 | 8.4 | 2.1 | 2.6 | 3.8 | 6765 |
| the same, teeth 12.5 ps apart | 0.9 | 0.0 | 5.3 | 2.0 | 1.9 | 2.9 | 7400 |

The combs over the read windows removed most of the floor on the combiner and the buffer but not
all of it, and a kicked run's launch still started 1 to 3 ps away from the twin's (the edges
before the window). In the last run P4's +q and -q kicks met their edges at the same phase of
both runs (11.2 and 11.4 ps after the crossing, the twin's phase less the kicked run's lead at
the drive edge) and still left +0.12 ps (5.3 %) at 1 fC, against +0.64 to +0.67 ps (9.8 to 10.7 %)
at 2 fC on the two combs before: a part that grows as the square of the charge (P4's kick at its
crossing, read on cell 5's XA). A kick deck of the shortened plan took 208 s of CPU as at
42d65e0, 215 to 235 s with the combs, and about 1.5 times that with reltol 1e-4.

**Attempt 1: the comb over the whole run (4a80775).** A comb of breakpoints from the first kick's
pair to the run's end, teeth 25 ps apart and the same in both runs (align_source), so that each
launch of the two runs starts on the same grid and stays on it; P4 at 0.5 fC. `MODEL_BENCH_JOBS=2
signoff sim signoff/odtap.toml jitter --corner ff_cold --out build/jit-ffc-4a80775` at 4a80775 (the
drawn line extracted; the same lock point as CI's, 0.862101 V, D - T = -1.143 ps). Its kick and
twin records were read with the bench's functions and the gates lifted once both had ended, and
the run was then stopped in its bias steps to give its core to attempt 2: the cancel figure of
each node XA 1.6 %, XB 0.5 %, P4 2.6 %, OUTC 6.0 %, N1 2.6 %, N2 0.9 %, CLKOUT 0.6 %; twice the
charge 1.001 (XA) and 0.998 (XB) of s(+q) - s(-q). CLKOUT at its crossing read -0.635 / +0.634 ps
(CI: -0.732 / -0.073). Only OUTC missed, at the phase after its crossing (+0.018 / -0.070 ps
against its largest difference 0.857 ps). The cost: 40517 time points in the kick run against CI's
13497, 1226 s of wall time for it and 1210 s for the twin beside other runs on the machine (CI's
811 and 802 s), and at tt (`signoff sim signoff/odtap.toml jitter --corner tt --out
build/jit-tt-4a80775`, stopped in its twin run) 40059 points and 1145 s against CI's 12632
points and 417 s of CPU: after each tooth ngspice starts again from a tenth of its last step, so a
tooth costs 4 to 5 time points where tt's control takes one. That is over the bench's budget at
tt (about 2.7 times the kick runs' cost).

**Attempt 2: the twin as a second copy in the same run (38711b4).** The kick transient holds the
circuit twice (its whole top level, the supply and REF sources included, as two instances of one
subcircuit), the kicks into one copy only: one run has one time grid, so the twin takes exactly
the kicked copy's time points, and no breakpoint pair or comb is needed (both taken out of the
kick deck; the bias steps keep their pairs). The two copies were identical to the last digit
written up to the first kick (a 3.5 ns scratch run of the deck at tt, and the bench's twin check
in each run below). `MODEL_BENCH_JOBS=2 signoff sim signoff/odtap.toml jitter --corner ff_cold
--out build/jit-ffc-38711b4` at 38711b4 (the drawn line extracted; lock 0.862101 V, D - T =
-1.143 ps, 4 search transients) passed: rj_ps 0.991. The cancel figure of each node XA 1.1 %, XB
2.8 %, P4 3.0 %, OUTC 4.6 %, N1 2.0 %, N2 2.5 %, CLKOUT 0.4 % (the worst, OUTC, at the phase after
its crossing: +0.045 / -0.089 ps against its largest difference 0.955 ps; attempt 1 read 6.0 % at
the same phase, so it is the closest to the bound and the first to watch); twice the charge 0.995
(XA) and 1.005 (XB) of s(+q) - s(-q). CLKOUT at its crossing read -0.709 / +0.709 ps. The kick
run: 12052 time points (CI's kick run at 2c7fa5b 13497), 1452 s of CPU against CI's 714 + 701 s
for its kick and twin runs; the whole bench 2710 s of ngspice CPU against 2660 s in CI (which
stopped after all its decks had run), 1.02 times.
At tt (`MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml jitter --corner tt --out
build/jit-tt-38711b4` at 38711b4) the bench passed with rj_ps 1.102 (1.110 in CI at 2c7fa5b): XA
1.7 %, XB 3.2 % (at +0.2 R, the first phase read on YB), P4 1.1 %, OUTC 0.7 %, N1 0.8 %, N2 0.4 %,
CLKOUT 1.1 %, twice the charge 1.000 (XA) and 1.027 (XB); its kick run 11206 time points and 872
s of CPU (CI's kick and twin runs 416 + 439 s), the bench 1574 s (CI 1511 s). At ss_hot
(`MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml jitter --corner ss_hot --out
build/jit-ssh-38711b4` at 38711b4): XA 2.4 %, XB 2.7 %, P4 0.5 %, OUTC 0.5 %, N1 1.7 %, N2 1.0 %,
CLKOUT 0.7 %, twice the charge 1.007 (XA) and 1.000 (XB) (its kick records read with the bench's
functions once the kick run had ended; the bench's own figures below).
The bench's own run there passed: rj_ps 1.107 (1.106 in CI at 2c7fa5b), its worst cancel figure
2.7 %, its kick run 10834 time points and 722 s of CPU (CI's kick and twin runs 377 + 390 s), the
bench 1342 s (CI 1367 s).

**Result.** ff_cold passes the bench's own tests at 38711b4 with the gates as they were (5 %,
5 %), no node dropped and every charge as before but P4's (2 fC to 0.5 fC, the reason above):
rj_ps 0.991 at ff_cold, 1.102 at tt, 1.107 at ss_hot, each from the extracted line and the other
blocks' schematics. Not run at 38711b4: the 150 MHz column at tt, and CI itself.
At 150 MHz (tt, band 01, trim 3; not the row): `MODEL_BENCH_JOBS=2 signoff sim signoff/odtap.toml
jitter --corner tt --at fref_mhz=150 --out build/jit-tt150-38711b4` at c11d7a8 (the bench's code
as at 38711b4) printed rj_150mhz_ps 2.090; its kicks cancelled to 3.0 % (XA 3.0, XB 2.6, P4 1.7,
OUTC 0.6, N1 1.4, N2 0.3, CLKOUT 1.8 %; at bfed0e3 P4 had failed there with 6.1 % at 2 fC), twice
the charge 0.999 / 0.995; 1994 s of ngspice CPU.
