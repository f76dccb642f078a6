# Model agreement: the transistor loop's step response is not the model's exponential

Row: model_agreement (agreement.step_error_pct, at most 20 %).

## The line kernel's window taken from the detector at the corner (5f381f7)

**Seen.** kern_vstep ramped VCTRL over a fixed window, P0's edge -64 to +236 ps, read off the
transistor loop at tt and used at every corner: the one parameter of the step kernels that was
not a block measurement at the corner, and one that would go stale whenever odtap_pfd changes.

**Cause.** The window is where the pump's net current flows in the step's cycle: DN alone from
DN's rise (FB comes `step` before REF, so the detector's FB-to-DN delay less the step) until UP's
rise (its REF-to-UP delay); from there both run and the reset ends them together.

**Fix.** odtap.blocks.pump_window reads it off pump_err, the deck that already gives the pump's
charge split (odtap_pfd driving odtap_cp, VCTRL free, the step's trim, COMP = 1): the rises of
DN and UP at VDD/2 in the error's cycle from the detector's REF edge there (its input, v(ref1),
now saved; it stands for P0's edge). The two pump decks now run before the three line decks
(the same CPU; at tt the kernels' stage took about 76 s and then 106 s of wall time, 292 s of
CPU). Printed as kern_win_lo_ps and kern_win_hi_ps; tests in tests/test_model_bench.py (known
delays in both orders, a missing DN edge, DN after UP, a missing column or table).

**The run.** `signoff sim signoff/odtap.toml agreement --corner tt --out /work/runs/kernwin/agr_tt`
at 5f381f7 (band 10, trim 1, VCTRL 0.9755 V; 119 loop cycles; 32.7 minutes of ngspice CPU):
window -81.6 to +218.9 ps (the detector's delays 218.4 ps to DN and 218.9 ps to UP, 17 ps under
the constant's 236 ps); step_error_pct 19.07 % (the last CI run, at 851ef11, 19.12 %), set by the
time constant (transistors 37.31 ns, model 44.42 ns); largest gap 9.19 %; first cycle 3.74 ps in
the transistors against 4.94 ps in the model. The same run's kern_base and kern_refstep with a
kern_vstep deck of the old window (that run's deck with its ramp moved, run by hand in ngspice,
/work/runs/kernwin/oldwin) give 19.12 % (model tau 44.44 ns, first cycle 4.65 ps): the window moves
the line kernel's first tap from 0.429 to 0.439 and cell 0's from -0.037 to +0.012, and the
figure by 0.04 points.
The same at ss_hot (`--corner ss_hot --out /work/runs/kernwin/agr_ss_hot` at cf6d04e, the same
bench code; band 01, trim 3, VCTRL 1.0593 V; 132 loop cycles; 31.5 minutes of ngspice CPU):
window -9.3 to +291.8 ps (the detector's delays 290.7 ps to DN and 291.8 ps to UP, 56 ps over the
tt constant); step_error_pct 8.661 % (the last CI run, at 851ef11, 8.628 %), set by the time
constant (transistors 54.31 ns, model 59.01 ns); largest gap 3.13 %; first cycle 3.12 ps against
3.80 ps. With the old window's kern_vstep (/work/runs/kernwin/oldwin_ss_hot, as at tt) the same run
gives 8.628 % (model tau 58.99 ns): the window moves the line kernel by at most 0.002 a tap and
the figure by +0.03 points. At both corners the old window's figure on the new run equals the CI
run's, so the window is the whole change; the time constant's error, which sets the figure at
both, hardly depends on it.

## The step's first cycles from three block decks (9f82ccf to c7a4196)

**Seen.** The model with the line's bias lag missed at 59.7 / 54.7 / 61.8 % (the CI run at
3391f5a): the transistor loop answers 2.7 to 3.6 ps in the first cycle after the 300 ps step,
that model 14 to 23 ps, against a peak of 22 to 32 ps. Four block effects lie behind it, each
measured now by a short block deck at the corner, at the step's own operating point (the band
and trim that the logic locks at the agreement's period, VCTRL at the model's lock point), in the
agreement bench's run, before its loop run (odtap/blocks.py, section "step kernels"):
1. The reference step disturbs the line (the pattern term): every REF edge from the step on
   comes 300 ps later, so the low phase before it lasts T/2 + 300 ps, and the stepped rising
   edge crosses the first cells beside the falling edge already in the line.
2. Cell 0 is in the reference's path: P0 is REF after a starved cell on the same bias, so the
   detector sees e[n+1] = Dtot[n] - d0[n+1] - T (the model used D - T).
3. The line's answer to a VCTRL step at the lock point is slower than the ramp's bias lag
   (2.04 ns at tt) says.
4. The pump delivers a third of its charge after the pulse.

**Fix.** Three block decks, and a state for each in odtap.model.Loop (its docstring, "The first
cycles after a reference step"); at a steady VCTRL each reduces to the first-order loop, so the
lock point, the static error, g and the bandwidth rows stay (tests/test_model.py, and the runs
below: spe_comp_kernels_ps, the closed run with the kernels, equals spe_comp_ps at every corner):
- (a) the line's per-edge kernel h[k] with cell 0: benches/line.sp's netlist, REF running,
  VCTRL stepped by -4 mV in the window that the pump's pulse takes (P0's edge -64 to +236 ps),
  against the same deck with VCTRL held: the share of the final change that edges k = 0..3 take,
  REF -> P8 (cells 0 to 8) and REF -> P0 (cell 0). It replaces the bias lag.
- (b) the pattern term p[k]: the same deck with VCTRL held and the agreement's own REF step: the
  moves at the detector of the comparisons k = 0, 1, 2 from the step's own on.
- (c) the pump's charge split: benches/pump.sp's PFD-driven copy, VCTRL free on odtap_cloop, the
  step's trim, COMP = 1, one phase error of 300 ps (REF late: DN), against the same deck without
  it: the share of the final VCTRL move at the pulse's end, and the time constant (1/e) of the rest.
The transistor baseline: the settling check is tightened (the response's baseline stays the mean
of the 10 cycles before the step): their least-squares slope must lie under 0.02 ps a cycle
either way (a drift of 0.1 ps a cycle moves tau_tr by about 7 %, this bound by about 1.4 %),
beside the 2 ps peak to peak. Taking the slope out by a straight line was tried offline on the
stored responses and over-corrects: the drift decays (see "The transistor loop's slower state").

**The runs.** `signoff sim signoff/odtap.toml agreement --corner C --out build/agr-C` (the
schematic's transistor loop with the drawn line extracted; the model's blocks from the same run),
MODEL_BENCH_JOBS=1, two corners at once on a machine loaded by 8 to 10 other simulations (the
ss_hot run's folder moved to build/agr-ss_hot-7eb00d5 after it, and the 9f82ccf runs' to
build/agr-C-9f82ccf):

| corner | commit, cycles before the step | step_error_pct | tau_tr / model, ns | tau error, % | largest gap, % | first cycle: transistors / model, ps (gap, %) | peak: transistors / model, ps | pre-step slope, ps a cycle |
|---|---|---|---|---|---|---|---|---|
| tt | c7a4196, 88 | 17.38 | 37.27 / 43.75 | 17.38 | 8.79 | 2.69 / 3.83 (4.08) | 27.93 / 27.36 | +0.0114 |
| ss_hot | c7a4196, 88 | 5.94 | 60.62 / 64.22 | 5.94 | 4.32 | 2.44 / 2.92 (2.27) | 21.09 / 20.18 | +0.0079 |
| ss_hot | 7eb00d5, 64 | 4.55 | 61.48 / 64.22 | 4.45 | 4.55 | 2.46 / 2.92 (2.16) | 21.14 / 20.18 | +0.0192 |
| ff_cold | c7a4196, 88 | 11.11 | 47.89 / 42.57 | 11.11 | 9.10 | 3.60 / 5.28 (5.49) | 30.62 / 30.36 | -0.0000003 |

Met at every corner. The bench code and the model are the same at the two commits but for the
cycles before the step (the settling check's rule, below); the kernels and blocks do not depend
on them. ff_cold at 9f82ccf (50 cycles before the step, slope -0.0009 ps a cycle) gave 11.10 %
(tau 47.89 / 42.57 ns, first cycle 3.59 / 5.28 ps): the 38 cycles more moved its figure by 0.01. The time constant sets the figure at tt, ff_cold and ss_hot at c7a4196 (the ss_hot run at
c7a4196: 33:42 of wall time, 33.4 CPU-minutes, 133 cycles; its kernel decks 208 s of CPU).

Each deck as one attempt (the same runs: the bench prints every model variant on the same
transistor response; step_error<v>_pct):

| attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| before: the bias lag of the ramp (the model as it was; _lag) | 61.14 | 56.78 | 61.77 |
| before that: the first-order loop (_nolag) | 103.15 | 98.04 | 100.32 |
| 5. deck (a), the line kernel with cell 0 (_line) | 30.58 | 21.19 | 36.23 |
| 6. and deck (b), the pattern term (_pattern) | 20.02 | 13.91 | 16.99 |
| 7. and deck (c), the pump's split (the row's model) | 17.38 | 4.55 (5.94 at c7a4196) | 11.11 |

The first cycle after the step: 2.69 / 2.46 / 3.60 ps in the transistor loop; the model with the
lag 19.8 / 14.4 / 22.5 ps (61, 57, 62 % of the peak), with the line kernel 11.2 / 6.9 / 14.7 ps,
with the pattern term 6.4 / 4.5 / 8.6 ps, with the pump's split 3.83 / 2.92 / 5.28 ps.

What the decks measured (the same runs):

| corner | band, trim, VCTRL | line kernel H[0..3] (REF -> P8) | cell 0 H0[0..3] | final change, ps for -4 mV (tables) | pattern p[0..2], ps | pump: share in the pulse, tau of the rest, final move |
|---|---|---|---|---|---|---|
| tt | 01, 3, 0.8158 V | 0.395, 0.856, 0.970, 0.994 | -0.002, 0.708, 0.939, 0.987 | 27.88 (27.39) | +2.90, -4.73, -1.00 | 0.626, 4.60 ns, -5.33 mV |
| ss_hot | 00, 7, 0.7811 V | 0.335, 0.777, 0.935, 0.982 | -0.067, 0.615, 0.883, 0.967 | 18.72 (18.13) | +1.65, -2.37, -0.60 | 0.658, 5.92 ns, -5.90 mV |
| ff_cold | 11, 0, 0.8572 V | 0.468, 0.918, 0.989, 0.998 | 0.031, 0.792, 0.972, 0.996 | 30.88 (30.65) | +3.63, -5.95, -1.15 | 0.588, 3.64 ns, -5.19 mV |

The pattern term's p[3] is -0.22 / -0.22 / -0.15 ps (left out). The pump's time constant is the
1/e time of the rest after the pulse's end (at tt the rest is 0.37 of itself 4.6 ns after the
pulse's end and 0.13 at 8 ns, where one exponential of 4.6 ns gives 0.18).

**The model's figures do not move.** The bandwidth rows are g's (odtap.model.bandwidth), which no
kernel touches, and the model bench does not run the new decks (its blocks carry cell 0's table
and no kernels, so its Loop is the one of before). `signoff sim signoff/odtap.toml model --corner
tt --out build/model-before-tt` at 13a9654 and the same `--out build/model-after-tt` at c7a4196:
every line `name = value` that the bench prints is the same in both (bw_min_mhz 1.86868,
bw_max_mhz 3.66625, lock_time_us 1.155, spe_comp_ps 0.0503517, spe_fallback_ps 1.39502,
vlock_default_v 0.815819, g_default 0.103854; 9:44 of wall time and 8.6 CPU-minutes after, 4:29
and 8.1 before; after with one deck at a time, before with two). The agreement runs print the
same bw_min_mhz, bw_max_mhz and spe_comp_ps as the CI run at e0c42d9 (1.86868 / 3.66625 /
0.0503517 at tt, 1.52919 / 2.52221 / 0.0384171 at ss_hot,
1.91367 / 4.22338 / 0.038161 at ff_cold), and spe_comp_kernels_ps, the same closed run with the
step kernels, equals spe_comp_ps at every corner to the printed digit.

**The transistor loop's slower state.** The new settling check failed the first runs at 9f82ccf
(50 cycles before the step): at tt the error before the step still rose by 0.062 to 0.047 ps a
cycle over cycles 40 to 49 (slope +0.054 ps a cycle), falling by 0.966 a cycle, a time constant
of about 29 cycles against the loop's 9.6; at ss_hot +0.070 ps a cycle. Offline, on those stored
responses (the bench's own step_figures on their step.json): 10.27 % at tt and 6.35 % at ss_hot
with the constant baseline; with the slope taken out by the straight line through the 10 cycles
before the step, 17.47 % and 16.27 %, since a straight line goes on rising where the drift
decays. The bench now waits at least 88 cycles (N_PRE_MIN; the model's decay alone asks for 49 /
64 / 45); at tt the slope was then +0.011 ps a cycle and tau_tr 37.27 ns, against 39.67 ns with
the drift in the baseline. The state itself is not found: it is the transistor loop's, slower
than the loop and than any of the four block effects above, and not in the model.

**What is left.** The time constant: the transistor loop decays faster than the model at tt (37.3
against 43.7 ns, 17 %) and slower at ff_cold (47.9 against 42.6 ns, 11 %). The model's g at the
step's point is the static tables' (0.1039 at tt); the kernels change the model's time constant
by 3 to 6 % (tau_model_line_ns against tau_model_nolag_ns). tt is 2.6 points inside the limit.

**Cost** (CPU of each deck, the three runs in the table): the three line decks (55 ns each) 45 to
59 s, the two pump decks (31 ns each) 58 to 71 s; 269 / 297 / 235 s in all at tt / ss_hot /
ff_cold, beside 420 / 428 / 537 s for the other block decks and 1381 / 1261 / 1479 s for the loop
run (120 / 109 / 118 cycles). A whole agreement run: 35:38 / 34:13 / 39:35 of wall time, 34.9 /
33.5 / 38.0 CPU-minutes (user + system of /usr/bin/time).

## The figure as a share of the transistor response's peak, and the line's bias lag

**Definition.** step_error_pct is now the larger of the model's error in the step response's
time constant and the largest gap between the two phase-error responses from the first cycle
after the step on, as a share of the transistor response's peak (odtap.model.step_error_pct;
the earlier figure took the gap over every cycle, the step's own included, as a share of the
300 ps step). The earlier figure let wrong models pass: scored against the model's own response
at tt (tests/cases/step_models_tt.json, from tests/cases/blocks_tt.json, the model only), half
the amplitude scores 50.0 % (5.4 % before), an answer two cycles late 100.0 % (10.8 %), a loop
gain 25 % low 35.0 % (35.0 %, by its time constant; its gap alone 25.0 %), a gain 2 % high 2.0 %.
tests/test_model.py asserts each wrong model over 20 % and the right ones low.

**Seen (the first runs, at 5b977d0, the model without a lag).**
`signoff sim signoff/odtap.toml agreement --corner C --out build/run-agree-C` (MODEL_BENCH_JOBS=1,
three corners at once, the machine shared): at tt the earlier figure 16.19 % (as in the CI run
at b0669aa), the new one on the same responses 101.1 %; at ss_hot 7.01 % and 95.4 %. The ff_cold
run did not finish inside signoff's 60 minutes (its blocks took 47 minutes, the pump's DC sweeps
887 and 732 s, and the loop run was cut after 13), so it gave no figure. The transistor loop,
first cycles after the step (cycle 0 is the step itself), against the model:

| corner | transistors, ps | model, ps |
|---|---|---|
| tt | 2.9, 21.6, 28.7, 29.2, 27.0, 24.0 | 32.5, 29.0, 25.9, 23.2, 20.7, 18.5 |
| ss_hot | 2.8, 14.6, 20.3, 22.0, 21.7, 20.6 | 23.8, 21.9, 20.2, 18.6, 17.2, 15.8 |

The gap is the first cycle: some 30 ps at tt against a 29 ps peak.

**What the transistor run shows** (that run's loop.txt and loopdiag.txt at tt: every tap's
rising edge, so each edge's eight hops, and VCTRL):
- The pump's charge does not all arrive in the pulse. The step's DN pulse (252.0 to 252.55 ns)
  takes VCTRL from 0.81639 V to 0.81297 V (3.4 mV); with no pulse after it, VCTRL goes on
  falling, to 0.81188 V at the next P0 edge (5 ns) and 0.81129 V 10 ns after (1.7 mV more, a
  third of the charge). At ss_hot the same: 3.9 mV in the pulse, 1.5 mV over the next 10 ns.
  The model's pump (static currents times the pulse widths) puts it all in the pulse.
- The edge launched with the pulse (P0 at 252.064 ns) hardly moves: its cells 1 to 4 run 0.1,
  0.6, 0.7, 0.3 ps faster than before the step, cells 5 to 8 1.3, 1.6, 1.8, 1.9 ps slower
  (4.9 ps in all); the next edge's cells are 2.2 to 3.7 ps slower, the one after 3.4 to 4.2 ps
  (the settled answer, 29 ps). So at 2.5 ns after the pulse the cells have not moved the right
  way at all, and at 5 ns about half. Cells 1 to 4 of that edge also switch 300 ps later than
  usual against the falling edge launched before the step (which crosses cells 5 to 8 then),
  so the kicks that the cells give the shared bias come at other times for them: a part of
  their wrong-way move may be that, which no model of the loop has.

**The model's lag (3f4beba).** odtap.model.Loop has the line's bias as a second state: one
first-order node b(t) (the VCTRL that the cells see) with tau db/dt = VCTRL - b, exact between
two pump pulses, and each edge's delay the sum of its eight cells' delays, each at the bias at
the middle of its crossing (the module's docstring derives it). tau is Blocks.bias_tau, which
the model bench measures on its own line decks (odtap.blocks.line_bias_lag: the delay of VBP and
VBN behind the slow VCTRL ramp by the line bench's method, the mean of the two nodes and of the
four bands): 2.04 / 2.06 / 1.85 ns at tt / ss_hot / ff_cold on the first runs' line decks (VBP
1.25 to 1.35 ns, VBN 2.58 to 2.84 ns; the line bench's b<b>_bias_lag_ps were 1.85 to 1.95 ns at
tt). At a steady VCTRL the bias equals VCTRL, so the lock point, the static error and the loop
gain g stay; the bandwidth rows (odtap.model.bandwidth of g) do not move. The linearised loop's
-3 dB point (odtap.model.closed_loop_bw) moves up by 1.7 to 5.3 % at tt over every band's lock
points (1.311..4.047 MHz against 1.289..3.842 MHz), 1.7 to 3.5 % at ss_hot, 1.3 to 5.5 % at
ff_cold (the first runs' blocks with the lag above). The logic's lock against the model at tt
(odtap.cosim.run_lock on those blocks with the lag): 1.14 us at 200 MHz (1.13 without), band 01
trim 3 as before; 0.88 us at 150 MHz, band 11, with and without.

**The final runs** (the model with the lag; the schematic's transistor loop):
`signoff sim signoff/odtap.toml agreement --corner C --out build/run-agree2-C`, ff_cold at
3f4beba with MODEL_BENCH_JOBS=3, tt and ss_hot at b28b920 (the same bench and model; a test and
this note added) with MODEL_BENCH_JOBS=2. The transistor responses are those of the first runs
to 0.01 ps (tt, ss_hot).

| corner | step_error_pct | step_error_nolag_pct | earlier definition, with / without the lag | tau_tr / model / no lag, ns | first cycle: transistors / model / no lag, ps | peak: transistors / model, ps | bias_tau_ns |
|---|---|---|---|---|---|---|---|
| tt | 59.72 | 101.1 | 17.42 / 16.19 | 38.2 / 44.9 / 44.4 | 2.94 / 20.38 / 32.47 | 29.20 / 30.06 | 2.04 |
| ss_hot | 54.82 | 95.42 | 4.03 / 7.01 | 61.0 / 62.7 / 61.6 | 2.76 / 14.84 / 23.78 | 22.03 / 22.26 | 2.06 |
| ff_cold | 61.54 | 100.1 | 11.27 / 11.17 | 45.5 / 40.3 / 40.4 | 3.80 / 23.32 / 35.54 | 31.71 / 32.94 | 1.85 |

The earlier definition without the lag gives the CI run's figures of record (16.19 / 7.008 /
11.17 at b0669aa). Missed at every corner by the gap in the first cycle after the step; the time
constant is within 17 % at tt, 3 % at ss_hot, 11 % at ff_cold. The bandwidth rows are the same
(bw_min_mhz 1.2891 / 1.2995 / 1.0708, bw_max_mhz 3.837 / 2.5886 / 4.3733); the linearised loop's
-3 dB point at the step's operating point is 3.786 / 2.682 / 4.171 MHz with the lag against
3.607 / 2.590 / 3.974 MHz without. Run cost, wall (the machine shared): the whole run 31:32 /
31:56 / 40:16, 36 / 38 / 54 CPU-minutes; the loop run (loop.sp, 81 / 94 / 79 cycles at 12.5 ps)
1242 / 1473 / 1410 s of it (1874 / 2006 s in the first runs at tt / ss_hot, with one deck at a
time beside two other corners). docs/step_tt.png is the tt run.

Attempts on the first runs' stored responses (the bench's own figures, offline; 2 and 3 by a
linearised copy of the model, which gives 60.1 % where the model gives 59.7 % at tt):
1. The first-order bias node with the measured lag (the model as committed): 59.7 % at tt
   (first cycle 20.4 ps against the transistors' 2.9 ps), 54.8 % at ss_hot; without it 101.1 %
   and 95.4 %.
2. Two nodes, VBP with its own lag and VBN behind VBP by the difference of the two (1.27 and
   1.55 ns at tt, the same measurement's per-node lags), the cells at their mean: 59.0 % at tt,
   54.1 % at ss_hot. The cascade changes little.
3. Node 1 or 2 and a pump that delivers 0.67 of its charge in the pulse and the rest over 4 ns
   (read off this transistor run, so not usable in the bench; the pump block is measured only
   by DC sweeps): 44 to 45 % at tt, 40 to 41 % at ss_hot; the lag of the vcdl header's AC
   analysis (3.01 ns) alone: 47.2 % and 43.1 %. Still missed: the first cycle stays 12 to 16 ps
   above the transistors'.
4. The lag itself, measured otherwise: scratch copies of the runs' line decks (the operating
   band's, e.g. build/run-agree-tt/spec/agreement/tt/line_b1/run.sp, with their header and
   netlist) with VCTRL held at the loop's lock point and stepped by -13 mV (tt) or -5 mV at
   25 ns, REF running, and an AC analysis at the same point (REF static). A first-order bias
   fits the cells' delays after the step (each hop's share of its final change against the
   time from the step to the hop's middle, 15 ns): tau = 3.5 / 4.0 / 2.75 ns at tt (0.816 V,
   band 01) / ss_hot (0.781 V, band 00) / ff_cold (0.857 V, band 11), rms 0.016 / 0.032 / 0.018
   (the ramp figure's 2.04 ns at tt leaves 0.15); the AC lag of the mean of VBP and VBN at 1 MHz
   is 2.86 / 3.73 / 2.17 ns (VBP 1.51 / 1.95 / 1.16 ns, VBN 4.21 / 5.51 / 3.17 ns). The ramp
   figure, an average over 1.2 V down to 0.3 V with a free offset, reads the lag at the lock
   point short. With the step's tau in the model: 41.8 % at tt (first cycle 15.2 ps), 33.6 % at
   ss_hot (10.2 ps against 2.8), 48.4 % at ff_cold (19.2 ps against 3.8): still missed. The line
   alone answers the step at once and the right way (the hop that straddles the step already
   moves 9 % of its final change at 0.3 ns); in the loop the first edge's cells 1 to 4 moved the
   wrong way, so that part is the pump's pulse or the reference step's other edges, not the bias.
Missed at every corner (the final runs below). What is left needs measured block dynamics that
the model bench does not take yet: the pump's charge split after one long DN pulse with VCTRL
free (the pump bench's PFD-driven copy holds VCTRL with a source), and the bias lag read at the lock
point from a VCTRL step with REF running (attempt 4) instead of the ramp, each then in
odtap.model.Loop; by attempts 3 and 4 even both leave the first cycle 8 to 15 ps above the
transistors' (about 30 to 45 %).


The sections below give step_error_pct in its earlier definition (a share of the step).

## With the line's bias decoupling (556569f) and the step where the logic locks

`signoff sim signoff/odtap.toml agreement --corner C` at 2ce60ee (tt, ss_hot; at least 40 cycles
before the step) and at ed14e90 (ff_cold; at least 50):

| corner | step_error_pct | tau_tr_ns | tau_model_ns | gap_pct | band, trim | VCTRL at the step |
|---|---|---|---|---|---|---|
| tt | 9.99 | 44.0 | 45.3 | 9.99 | 01, 5 | 0.723 V |
| ss_hot | 12.0 | 76.1 | 67.0 | 5.56 | 01, 5 | 0.977 V |
| ff_cold | 11.0 | 43.3 | 40.8 | 11.0 | 11, 0 | 0.852 V |

At 2ce60ee the ff_cold run failed its own settling check (the phase error fell 2.4 ps over the
10 cycles before a step at cycle 39: after a fast decay, a slow drift of about 0.3 ps a cycle,
settled within 0.1 ps from cycle 34 on), so the bench now waits at least 50 cycles. Met at every
corner; the earlier runs follow.

## In band 01 with the bias decoupling (556569f, before the step moved to the logic's band)

`signoff sim signoff/odtap.toml agreement --corner C --out build/agree/C` at 556569f, the step in
loop.sp's band 01:

| corner | step_error_pct | tau_tr_ns | tau_model_ns | gap_pct | VCTRL at the step |
|---|---|---|---|---|---|
| tt | 9.99 | 44.0 | 45.3 | 9.99 | 0.723 V |
| ss_hot | 12.01 | 76.1 | 67.0 | 5.56 | 0.977 V |
| ff_cold | 44.55 | 83.6 | 46.4 | 10.01 | 0.598 V |

At ff_cold in band 01 (0.598 V, near the window's bottom) the transistor loop's time constant
grew from 58.6 ns to 83.6 ns; the model's hardly moved (44.3 to 46.4 ns). Scratch reruns of that
run's own loop deck (its folder's deck and header, the capacitor's count changed in its netlist
copy, the bench's own cycle_errors and tau_1e on the waveforms): tau_tr 58.5 ns with no capacitor,
77.4 ns with 13 units (0.5 pF), 75.8 ns with 27 (1 pF), 83.6 ns with 53 (this design). In each the
transistor response falls from its 30 ps peak towards a floor of 8 to 9 ps that it keeps to the
run's end, so the 1/e point (11.1 ps) sits just above that floor and a change of 1 to 2 ps in
cycles 12 to 18 after the step moves it by several cycles. Cause not found: the bias pole (VBN,
52.6 MHz at ff_cold, 0.72 V) is far too fast to give a 25 ns longer decay by itself; the floor
points to a slow state outside the model. In band 11, where the logic locks at ff_cold, the
same design gives 11.0 % (the table above).

## The step taken where the logic locks (4356561)

The bench took its step in loop.sp's preset band 01 at every corner; at ff_cold that band locks
200 MHz at 0.597 V, near the window's bottom, where the line's gain changes fastest with VCTRL.
The logic does not lock there: with the search order of rtl/odtap_ctrl.sv's first pass (bands
parked at 1000 slowest first), run in cocotb against the model with the corner's blocks, it locks
200 MHz at ff_cold in band 11 at code 0 (0.847 V). The bench now asks the logic for its band and
trim in the same run (odtap/cosim.py, as for lock_time_us) and steps the transistor loop there.
`signoff sim signoff/odtap.toml agreement --corner ff_cold --out build/agree/ff_cold` at e759006
with that change to benches/model_bench.py uncommitted (committed unchanged as 4356561):
step_error_pct 16.5 (tau 33.6 ns in the transistor loop against 38.3 ns in the model, 14.0 %;
largest gap 16.5 % of the step), band 11, trim 0, the transistor loop at 0.850 V against the
model's 0.847 V, 67 loop cycles. Met at ff_cold; the earlier runs follow.

With every tap loaded as in odtap_core (the tap samplers and their dummies; the line bench, which
the model bench measures, loads the line so) and the trim table 5, 5, 3, 0: `signoff sim
signoff/odtap.toml agreement --corner C --out build/a/C` at 6451169:

| corner | step_error_pct | tau_tr_ns | tau_model_ns | gap_pct | VCTRL at the step |
|---|---|---|---|---|---|
| tt | 15.3 | 46.4 | 44.0 | 15.3 | 0.723 V |
| ss_hot | 14.7 | 79.2 | 67.5 | 6.4 | 0.976 V |
| ff_cold | 24.4 | 58.6 | 44.3 | 19.9 | 0.597 V |

Missed at ff_cold, now by the time constant: band 01 (loop.sp's preset band) locks 200 MHz there
at 0.597 V, near the window's bottom, where the line's gain changes fastest with VCTRL (band 01's
model bandwidth runs from 0.96 MHz at 0.51 V to 3.6 MHz at 0.59 V), so the lock-point offset
between the line bench's table and the running loop (10 mV at ff_cold, below) moves the model's
gain most. The earlier runs follow.

After the pump reference's redesign (merged from its branch before 122c409), `signoff sim
signoff/odtap.toml agreement --corner C` (ss_hot and ff_cold with `--out build/agree2/C`) at
122c409 (ss_hot and ff_cold: with an edit to tests/cases/make_model_cases.py uncommitted):

| corner | step_error_pct | tau_tr_ns | tau_model_ns | gap_pct |
|---|---|---|---|---|
| tt | 15.9 | 39.4 | 43.5 | 15.9 |
| ss_hot | 9.2 | 50.8 | 54.7 | 9.2 |
| ff_cold | 20.07 | 43.9 | 44.9 | 20.07 |

Met at tt and ss_hot; missed by 0.07 at ff_cold, where the gap is the first cycle after the step
(the model +31.8 ps, the transistors -28.4 ps). The table below is from the design before that
merge (the reference as first drawn): met at tt, missed at ss_hot and ff_cold.

| corner | run | step_error_pct | tau_tr_ns | tau_model_ns | gap_pct |
|---|---|---|---|---|---|
| tt | `signoff sim signoff/odtap.toml agreement --corner tt` at e3a6c51 | 16.3 | 39.5 | 41.7 | 16.3 |
| ss_hot | the same, `--corner ss_hot`, at 7ac7e3d (an edit to notes/ uncommitted) | 22.8 | 75.7 | 92.9 | 6.6 |
| ff_cold | the same, `--corner ff_cold`, at 06a211c | 21.2 | 43.5 | 38.4 | 21.2 |

At tt and ff_cold the gap is the first cycle after the step (tt: the model +34 ps, the
transistors -15 ps; ff_cold: +37 ps against -27 ps); at ss_hot the time constant, 23 % longer in
the model.

Seen: `signoff sim signoff/odtap.toml agreement --corner tt` at 613dcde (band 01, trim 5, a
300 ps reference step at cycle 31 of 61) gave step_error_pct = 50.8 with the time constants
taken from a fit of ln|response|: the transistor loop's response decays by 0.835 a cycle
(27.7 ns, fitted over the 19 cycles from its peak down to a floor of 1 ps), the model's by 0.887
(41.7 ns); the largest gap between the two responses is 16.2 % of the step, inside the row. At
b9e7d98 (the step at cycle 40, the loop settled to 0.02 ps before it, so a floor of 0.3 ps) the
same fit gave 67.2 %, on responses within 0.2 ps of the first run's: the fit reaches further
into a tail that falls faster than an exponential, so its time constant is the floor's, not the
loop's. The transistor response also starts later: -14.6 ps, then +22.9, +31.1,
+30.8 ps in the cycles after the step, against the model's +34.1, +30.3, +26.8 ps.

What the run shows (the loop's VCTRL sampled half a period after each P0 edge):
- The pump's charge per unit of phase error matches the model's: between cycles 34 and 44 the
  transistor's VCTRL steps change by 0.01309 mV per ps of error, the model's by 0.01304.
- The charge arrives over two cycles: a least-squares fit over cycles 12 to 58 gives
  dV[n] = 0.733 dV_model(e[n]) + 0.279 dV[n-1] - 0.077 mV (rms residue 0.017 mV, against
  0.128 mV without the dV[n-1] term). In sum that is 1.02 of the model's charge, so it delays the
  response and does not speed it up.
- The line answers a cycle late: the edge launched with the pump pulse crosses its first cells
  before the bias mirror has followed VCTRL (the line bench's bias lag of 1.1 to 1.5 ns).
- The tail falls faster than any exponential: about 1.1 ps a cycle from 9.8 ps down to 0, where
  it stops. Before the step the error also crept from 8.5 ps to 9.0 ps over 15 cycles. Both
  point to a slow state outside the model (the compensated pump's amplifier settling after a
  VCTRL move), whose charge adds to the loop's.
- The line bench's table puts the lock point 14 mV below the running loop's at tt (0.694 V against
  0.708 V; the pump bench's header records the same pair), i.e. the table's delay at 0.708 V is
  121 ps under the period; at ss_hot 40 mV (0.868 V against 0.908 V), at ff_cold 10 mV (0.577 V
  against 0.587 V). The model is stepped from its own lock point.

Attempts (the first three are the bench's own arithmetic on the same transistor run at 2899be5,
then the clean run at 613dcde; the fourth on the run at b9e7d98, then the runs in the table):
1. Decay fitted from the first cycle after the step: no figure, since the transistor response
   changes sign in that cycle (the fit needs three cycles of one sign).
2. Fitted from the transistor response's peak on, the model started from the transistor loop's
   VCTRL (0.708 V): 54.6 % (tau 27.7 ns against 42.8 ns; gap 15.8 %).
3. The same, the model started from its own lock point (0.694 V): 50.8 % (gap 16.2 %).
4. Each time constant as the time from the response's peak (after the step cycle) to 1/e of it,
   which does not depend on a floor and equals -T / ln(a) for an exponential: 16.3 % at tt on
   the b9e7d98 run (tau 39.5 ns against 41.7 ns, 5.4 %; the gap, 16.3 %, sets the figure). This
   is the bench as committed; the log fit is still printed (tau_fit_tr_ns, tau_fit_model_ns).
A trial model with the two lags above (a line that sees VCTRL one cycle late, and the charge
split 0.733 / 0.279 over two cycles, both taken from this transistor run, so not usable in the
bench) came to 30.9 % with the log fit and a 4.9 % gap: the lags account for the shape of the
first cycles, and the faster tail stays unexplained.

The gap (16 % at tt) is the model's answer in the first cycle after the step (+34 ps against the
transistors' -15 ps): a fix for it, and for the tail, needs the lag and the slow state measured on
the blocks (the pump with a free VCTRL node after one long DN pulse, for the charge's split and
the amplifier's settling; the line bench's bias lag, for the line's late answer), then one state
each in odtap.model.Loop.
