# Model agreement missed at ff_cold once the detector retimed EN (held out of main)

**Found later** (notes/agreement-ff-cold-time-step.md): the agreement bench ran its closed loop at
a 12.5 ps maximum step, which does not resolve the few ps of UP-DN width near lock at ff_cold; the
same deck at loop.sp's 6.25 ps meets the row (12.81 %), and its second push is gone. The scratch
runs below took their decks from the agreement bench's folders, whose loop and step-kernel
decks ran at 12.5 ps.

**Seen.** The CI run of the host-clock logic with the detector's EN retiming (the reverts of
2c7fa5b, 310f8b9, 3857784 and 83b21c9, on branch land20) together with the jitter bench's in-run
twin (branch jitff), merged at 25be9c4 (branch ci-25be9c4): `.ci/run` on a clean clone, shared/
beside it, an empty HOME, CI=true. Its spec group ended `FAIL spec 21 of 22 items passed, 4929 s`:
model_agreement read 26.63 % at ff_cold (at most 20), with tt 19.31 % and ss_hot 8.28 %
(build/signoff/odtap/spec/agreement/C/command.log in that clone). The model's time constants were
the same as at c7a4196 to its printed digits (43.75 / 64.23 / 42.57 ns at tt / ss_hot / ff_cold; 64.22 there at ss_hot); the transistor loop's
were 36.67 / 59.32 / 33.62 ns against 37.27 / 60.62 / 47.89 ns at c7a4196 (the note "Model
agreement: the step", its table). So the change is in the transistor loop's step response at
ff_cold, by 30 %, where tt and ss_hot moved 1.6 and 2.1 %.

The run ended `SIGNOFF FAIL odtap` (its faults 3 of 3 caught) and `SIGNOFF PASS vcdl`, and
took longer than CI's budget (notes/ci-run-time.md, the run at 25be9c4).

**What else that run showed** (read from its folders): every other row met. The loop bench:
locked at every corner, static phase error 4.101 / 5.686 / 2.029 ps (3.881 / 5.637 / 1.285 in the
CI run at 2c7fa5b). The jitter bench printed rj_ps 1.102 / 1.107 / 0.981 ps at tt / ss_hot /
ff_cold, its kicks cancelling to 3.2 / 2.7 / 4.2 %. The flow at the four libraries gave setup
0.185 / 2.964 ns and hold 0.158 / 0.119 ns (worst slow / worst fast), 0 route and 0 antenna
violations: the same as `signoff sim flow` at f030945. The logic bench: 63 cases, 0 failures.
The loop bench's waveforms at tt (loop.txt, read with a short script of crossings at VDD/2): VCTRL
0.8028 / 0.8147 / 0.8157 / 0.8157 V at cycles 10 / 30 / 50 / 70 and 0.8157 V at the end; 79 P0
and 78 P8 rising edges, the k-th P8 edge 1.0769, 1.0383, 1.0393 T after the k-th P0 edge at the
start and 1.00081 to 1.00084 T over the last 20 (one period, not two); over the last 20
reference cycles 80 CLKOUT rises (four a cycle), periods 1249.99 ps on average, repeating
1252.7 / 1243.5 / 1252.9 / 1250.8 ps in each cycle (9.4 ps peak to peak), high time 625.06 ps
on average (6.8 ps peak to peak), duty 50.005 %.

**The response, read from that run's step.json at ff_cold** (ps after the 300 ps step, cycle 0 the
step's own; transistor loop above, model below):

| cycle | 1 | 2 | 3 | 5 | 8 | 11 | 15 | 18 | 20 | 22 | 24 | 28 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 3.48 | 24.23 | 29.27 | 24.23 | 14.83 | 9.72 | 5.52 | 2.29 | 0.88 | 0.31 | 0.13 | 0.04 |
| model | 5.26 | 24.99 | 30.36 | 26.78 | 18.16 | 11.97 | 6.84 | 4.49 | 3.39 | 2.56 | 1.94 | 1.10 |

The two agree to about 1.3 ps up to the peak; after it the transistor loop decays faster, and
from cycle 15 on it falls by about 1 ps a cycle to nearly nothing, faster than one exponential
(the fit from cycle 3 over 20 cycles reads 33.6 ns; a fit of the decay, tau_fit_tr_ns, 23.2 ns).
The tail's shape, not only its rate, moved. VCTRL's change from one REF edge to the next in
that run's loop_step (loop.txt, read at each REF edge from cycle 86 on, mV): 0, 0, -4.185, -0.600,
+0.435, +0.579, +0.540, +0.505, +0.367, +0.342, +0.336, +0.244, +0.148, +0.125, +0.133, +0.148,
+0.168, +0.187, +0.179, +0.142, +0.098, +0.061, +0.035, +0.020, +0.011: after falling to
0.125 mV a cycle 11 cycles after the step, the pump's net charge grows again for five cycles
(to 0.187 mV at cycle 17) before it dies away. The model's response falls smoothly over the same cycles;
what brings the second push was not found (the run saved UP and DN only on a 12.5 ps grid).

**Not found yet.** Why the retimed detector changes the ff_cold loop's step time constant. Not
run: the agreement bench at ff_cold on land20 alone (without the jitter change, which does not
enter the agreement bench), the loop's step deck with the detector's enable path held (EN retimed
but the blank's inverters out), and a check that the step's fit at ff_cold reads one exponential
(its first cycles and its tail against the fit). These come first when the work is brought back.

**Fix (open).** Main was set back to 42d65e0, whose tree the CI run at 2c7fa5b passed; the work
is on land20 (the landing of the host-clock logic, with make loop-pfden, make loop-fallback and
make loop-comp-switch run again on it at bc4f7f7) and jitff (the in-run twin), and the merge of
both is ci-25be9c4.

**Scratch runs after the CI run at 926e059** (outside the project; decks taken from the agreement
folders of the CI runs at 25be9c4 (retimed detector) and 926e059 (main's detector). Their
includes point at copies of each run's header and cells, and only saves were added. All at
ff_cold unless named.)

1. *The pump alone after a DN error, 52 cycles.* These are the agreement run's pump charge-split decks
   (pump_base and pump_err), run for 52 cycles in place of 6. Saved: VREP, X, NB and VDUM. VCTRL
   falls by 5.23 mV by the second cycle after the 300 ps error, then comes back by +0.058,
   +0.026, +0.011 and +0.008 mV a cycle, and from the 15th cycle on by a steady +0.0022 mV a cycle.
   NB settles 2.6 mV lower within four cycles. So the compensated pump has no slow mode of its own
   of the size that the closed loop shows (below).
2. *The detector and pump's charge against a held phase error.* These use the same deck with
   VCTRL held at 0.85862 V and REF and FB from kit buffers, FB late by e, 14 cycles; the charge is
   the mean over cycles 6 to 12 of i(VCTRL's source). In fC a cycle, for e from -10 to +30 ps:

   | e (ps) | -10 | -5 | -2 | 0 | 2 | 5 | 10 | 20 | 30 |
   |---|---|---|---|---|---|---|---|---|---|
   | main's detector | -0.270 | -0.118 | -0.042 | 0.046 | 0.079 | 0.169 | 0.309 | 0.607 | 0.880 |
   | retimed detector | -0.246 | -0.100 | -0.029 | 0.010 | 0.059 | 0.187 | 0.300 | 0.588 | 0.853 |

   Above 10 ps the slope is 0.028 fC/ps, which is Icp (27.4 uA at code 0). Within 5 ps of zero the
   local slope goes from 0.017 to 0.044 fC/ps with main's detector, and from 0.020 to 0.043 with
   the retimed one. So the charge is not linear in the error near lock, by up to 1.6 times. The
   model takes it as linear (Icp times the widths' difference).
3. *The agreement's closed step deck with the pump's nodes saved* (118 cycles, the step at cycle
   88; main's and the retimed detector at ff_cold, the retimed at tt; about 25 minutes each, three
   side by side on an idle machine, alike to within a minute).
   - Before the step, the retimed detector's loop holds VCTRL 0.858613 V, with phase error
     +3.78 ps and UP - DN +4.20 ps. Main's holds 0.859357 V, with -0.85 and -0.84 ps. The same
     band and code (11, 0) start from the same VCTRL. So at this operating point the retiming moves
     the lock by 0.74 mV and the error by 4.6 ps. The pfd bench's updn_skew moved by 0.74 ps
     (1.32 to 2.06).
   - In the closed loop, the charge a cycle (C dV, C = 1.596 pF) for each ps of UP - DN above its
     value before the step is:
     - 0.019 mV/ps (0.030 fC/ps) while that excess is over 10 ps (the pump's slope, item 2);
     - 0.013 mV/ps at 10 ps, 11 cycles after the step;
     - 0.05 to 0.06 mV/ps at 1 to 4 ps, 15 to 20 cycles after the step. That is 2.6 times
       item 2's local slope, or about 0.17 fC a cycle more than the pump gives for that error
       with VCTRL held.
   - The retimed detector's loop at tt shows the same (0.018 mV/ps, then 0.013, then 0.05 at
     1 ps). Main's loop at ff_cold dips to 0.0074 mV/ps 16 cycles after the step, then rises to
     0.028 by 27 cycles, while VCTRL creeps in at about 0.07 mV a cycle. So in every run the
     transistor loop's charge has a part that changes sign over 10 to 30 cycles. Its phase is
     not the same in the two detectors. That phase sets the fitted time constant: 33.6 against
     47.9 ns, where the model reads 42.6 in both.
   - Through that tail the sink's gate NB lies 0.3 to 0.8 mV under the value it holds at the same
     VCTRL when settled. The pump's source gate (IREF) lies 0.4 mV over its own. Both come back over
     about 20 cycles. Taken alone, as current times pulse width, they account for about a tenth
     of the extra charge. The rest was not found. What is left to probe: the line's bias and its
     charge back into VCTRL as the line switches, and the VDUM follower (VDUM - VCTRL moved from
     1.86 to 2.10 mV through the tail).

**What follows for the fix (not done).**
- The retimed detector moves the loop's lock by 4.6 ps at ff_cold in the loop, against 0.74 ps in
  the pfd bench. Its REF and FB paths should be balanced as the loop drives them, from P0 and P8,
  before the loop's timing is judged again.
- The model's pump is linear near lock, and item 2 shows that the circuit's is not. A measured
  charge against error about the step's operating point would bring that into the model. It costs
  a block deck of about 30 cycles a corner. It would not bring in the slow part of item 3, which
  no block deck has shown yet.

**Where the lock shift comes from** (more scratch runs of the same closed deck at ff_cold, 60 cycles
with no step). Between main's detector and the retimed one, odtap_pfd's netlist differs only in
the enable path: the retiming flip-flop, its clock inverters on ck_u, the D-side copy on ck_d, the
blanking inverters and the EN inverter's input. The rest of cells.spice and the deck are the same.
- *The clock inverters' inputs cut* (XMNECK1/XMPECK1 on ck_u and XMNDCK1/XMPDCK1 on ck_d taken out;
  eckb and dckb driven by one ideal falling edge at 5 ns, which clocks EN = 1 in once): the loop
  locks at VCTRL 0.859363 V with error -0.80 ps and UP - DN -0.88 ps. Main's detector gives
  0.859357 V, -0.85 and -0.84 ps. So the whole 4.6 ps comes from the two clock inverters on ck_u
  and ck_d, even though they are a matched pair.
- Both the REF-to-UP and the FB-to-DN delays grow by the same 4.7 ps with them (195.4 and 195.7 ps,
  against 190.7 and 190.75 ps with main's detector). So the detector's two paths stay balanced to
  0.3 ps, and the shift is in the charge that the pump needs for balance with the pulses 4.7 ps
  later. It is not a skew between the paths. What in the pump or the line makes the balance
  depend on that timing was not found.
- The enable nodes, once locked: eqb, a dynamic node of the TSPC flip-flop, swings from -0.20 V to 0
  each cycle as eck falls and rises, with eqbd of the D-side copy alike. enr stays within 10 mV of
  VDD. enb, which clears both masters, stays within 11 mV of ground, with glitches from 0.05 to
  0.4 ns after P0. So the enable stays on and does not toggle the detector.

**Attempt: the enable clock at the detector's inputs (branch land20b, 7ccf23f and 5154ff9).** This
is land20 merged with main at 926e059. odtap_pfd's enable clock inverter now sits on REF itself and
its copy on FB, with neither on ck_u nor ck_d. The blanking inverters went from l = 0.6 to 0.67 to
keep the blank. The runs are `signoff sim signoff/odtap.toml BENCH --corner C --out build/v-...`
at 5154ff9 (the loop at tt and ff_cold, and the agreement, ran at 7ccf23f, whose blank was
shorter; neither starts inside the blank), side by side on an otherwise idle machine:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfd: en_delay_ps (before: 629.6 / 875.3 / 466.3) | 622.66 | 879.67 | 455.93 |
| pfd: t_rst_ps, updn_skew_ps | 211.54, 0 | 284.16, 0 | 161.69, 0 |
| loop: locked, spe_ps | 1, 4.057 | 1, 5.674 | 1, 0.649 |
| loop: ref_spur_dbc | -50.08 | -51.15 | -56.06 |
| loop: updn_skew_ps | | | 0.65 |
| agreement: step_error_pct (at most 20) | **23.52** | 7.13 | 17.61 |
| agreement: tau_tr / tau_model (ns) | 35.42 / 43.75 | 59.96 / 64.23 | 50.60 / 42.57 |

For comparison, CI at 926e059 (main's detector) read spe 3.881 / 5.637 / 1.285 ps, spur -45.1 /
-44.49 / -48.05 dBc and agreement 17.39 / 5.941 / 11.11 %. CI at 25be9c4 (the enable clock on
ck_u and ck_d) read spe 4.101 / 5.686 / 2.029 ps and agreement 19.31 / 8.28 / 26.63 %.

So the lock point at ff_cold comes back, and ff_cold meets its agreement with room. tt then misses
at 23.52 %. The transistor loop's time constant at tt has read 37.27, 36.67 and 35.42 ns across the
three detectors, and at ff_cold 47.89, 33.62 and 50.60 ns. The model's has stayed at 43.75 and
42.57. A change of a few ps in the detector's timing moves the figure by 6 to 15 points. The model
is 17 % slow at tt even with main's detector. So the row stands on a state of the transistor loop
that the model does not hold (item 3 above; "The transistor loop's slower state" in the note "Model
agreement: the step"), and no detector change alone will keep it met at every corner. What comes
next is that state, found in the circuit and taken into the model or out of the circuit, with the
enable clock kept at the inputs (land20b). Started at 5154ff9 on that branch and not finished by
this commit: `make loop-fallback`, `make loop-comp-switch` and `make loop-pfden`.

**Two more scratch runs at tt (main's detector, CI at 926e059's folders):**
- *The line alone.* These are the agreement's kernel decks (kern_base and kern_vstep: band 01, VCTRL
  held, stepped by -4 mV at 18.7 ns in the second), run to 220 ns in place of 55 ns. The step's
  change of D reaches 24.59 ps by the third edge after it and 24.72 by the sixth. It then creeps
  by +0.03 ps over the next 30 edges. So the line's answer to a VCTRL step has no slow part, to
  0.1 %.
- The unstepped line's own delay drifts with VCTRL held: 5012.56 ps at the fourth edge, 5011.39
  at the 42nd. That is -1.2 ps over 200 ns, about 0.03 ps a cycle and slowing. It is a state of the line
  from its start, outside any step. It fits the closed loop's drift before the step at tt. There
  VCTRL fell by 0.09 mV over cycles 12 to 84, about 0.5 ps of delay at the line's gain.
- *The closed step deck* (120 cycles, the step at cycle 88) with the line's VBN and VBP and the
  pump's nodes saved. VCTRL reached 0.59 mV under its value before the step 16 cycles after the step.
  It was still 0.27 mV under it 29 cycles after, creeping back at 0.02 to 0.01 mV a cycle. That
  tail is slower than the loop's own decay (about 7.5 cycles).
- VBN and VBP follow VCTRL as they do when settled, to within 0.03 mV from 16 cycles on. NB lags
  by up to 0.5 mV and IREF by 0.4 mV 16 cycles after the step. Both are within 0.06 mV of their
  settled relation by 24 cycles after it.
- So the slow tail after the step is not the line's answer, and not its bias lines. What is left
  is the pump's slow side (NB and IREF) or a pairing of the line's start-up drift with the step.
  This was not separated.

`make loop-pfden` on land20b at 5154ff9 (16 cycles from the minimum delay, PFDEN released at 0,
0.25, 0.5 and 0.75 T; benches/pfden_release.py on each run): DN first in all twelve runs, and
towards one period in each. P8's first edge after the release came 4.33 / 3.08 / 1.83 / 0.58 ns
after it at tt, 4.83 / 3.58 / 2.33 / 1.08 at ss_hot and 4.08 / 2.83 / 1.58 / 0.33 at ff_cold. The
line's delay at the end was 0.790 / 0.781 / 0.781 / 0.781, 0.843 / 0.841 / 0.841 / 0.841 and
0.781 / 0.761 / 0.761 / 0.761 periods. These match the runs at bc4f7f7 (the clock on ck_u) to the
README's digits, within 0.001 of a period and 0.01 ns. At the end of this stop, `make loop-fallback` and `make
loop-comp-switch` were still running on that branch.

## Second time: the retiming on the resized detector

**Seen.** With the detector resized for UP/DN width matching (174605e) and EN retimed again on
P0's edge (778e052, the enable clock's two inverters on ck_u and ck_d), the CI run of 5ed5db3
read model_agreement 16.36 / 9.49 / 36.22 % at tt / ss_hot / ff_cold (at most 20), against
4.08 / 3.02 / 6.36 % in the CI run at bb06a42 (the resized detector without the retiming). At
ff_cold tau_tr_ns 27.14 (the decay's fit, tau_fit_tr_ns, 16.79) against tau_model_ns 36.98. Main
keeps the retiming; signoff/pending names the row.

**Read from that run's folders (no simulation).** The agreement's closed deck at ff_cold
(loop_step: band 3, trim 0, 115 cycles, the step at cycle 88) saves P0, P8, VCTRL, ck_u, ck_d, UP,
DN, P1 to P7, REF and enb; crossings at VDD/2 were read with short scripts outside the project.
- *The start and the blank.* PFDEN rises at 3.5 ns. The P0 edge that takes EN is the one at
  6.760 ns; P8's first edge, through the line at rest, came 7.6 ps before it and was not counted;
  enb fell 0.868 ns after that P0 edge. The first counted pair is the next one (P0 11.763 ns, P8
  2.8 ps after it, UP first), and the error was 11.8 ps at most after that. So the start does not
  touch the blank.
- *Before the step.* Settled: over the last 10 cycles 3.4e-5 ps peak to peak, and -3.8e-6 ps a
  cycle. The loop holds P8 2.644 ps after P0, UP 2.88 ps wider than DN, and VCTRL 867.70 mV (the
  model starts from its own lock point, 866.25 mV). REF to UP and FB to DN are 169.81 and
  170.01 ps, P0 to ck_u and P8 to ck_d 60.69 and 60.56 ps.
- *The response* (ps after the 300 ps step, cycle 0 the step's own):

  | cycle | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 13 | 14 | 15 | 16 | 20 | 24 |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
  | transistors | 4.18 | 28.81 | 33.55 | 30.21 | 20.94 | 13.75 | 8.68 | 4.72 | 3.59 | 1.55 | 0.53 | 0.21 | 0.11 | 0.08 |
  | model | 6.03 | 28.66 | 33.99 | 32.11 | 24.70 | 18.17 | 13.27 | 9.68 | 8.27 | 7.06 | 6.03 | 5.14 | 2.73 | 1.45 |

  The two agree to 1.9 ps up to the peak (cycle 3). From cycle 4 the transistor loop falls by
  about 0.80 to 0.83 a cycle, against the model's 0.86. From cycle 13 it drops by 0.34 to 0.43 a
  cycle to 0.2 ps, then by about 0.01 ps a cycle. The first time (the table above) showed the same
  shape, less sharp.
- *Where it departs.* The detector follows the error: UP - DN moves by 0.97 to 1.03 ps for each
  ps of error above 5 ps, and by 1.14 to 1.16 within 4 ps of the lock. The line follows VCTRL:
  its nine hops (REF to P0, then P0 to P8) all shorten together, with no hop apart. What departs
  is the charge: VCTRL's change from one P0 edge to the next, for each ps of UP - DN above its
  value before the step, is 0.020 to 0.026 mV/ps while that excess is over 10 ps (cycles 2 to 9).
  It then rises to 0.031, 0.040 and 0.047 mV/ps at 8.4, 6.9 and 5.0 ps (cycles 10 to 12), and
  falls to 0.022 and 0.010 at 1.8 and 0.6 ps. The same run at tt, and the resized detector's
  agreement run at tt without the retiming (/work/runs/pfdmatch/agree_tt, whose step.json names
  cb20ab9 with uncommitted changes: 4.78 %, the lock at +0.30 ps), keep 0.018 to 0.030 mV/ps from
  cycle 3 down to an excess of about 1 ps. So at ff_cold the pump puts in about twice its charge per ps for 4 to 8 ps of
  excess width, just above the lock. The run saved none of the pump's nodes, so this does not
  show why.

**Changed (268dc25).** The enable clock's first inverter (eckb) takes REF itself and its copy
(dckb) takes FB, so ck_u and ck_d carry none of the enable path. The blanking inverters went from
l = 1.2 to 1.26, for the clock driver's delay that the enable clock no longer has. Run with
`nice -n 10 signoff sim signoff/odtap.toml BENCH --corner C -j 1 --out /work/runs/agree/...` at
268dc25, one process at a time, beside CI on the same machine:
- pfd at ff_cold and tt (against 778e052's figures in odtap_pfd's header): en_first_ok,
  en_blank_ok, en_hold_ok, fdet_ok and range_ok 1; updn_skew_ps 0 and 0; updn_offset_ps 0 and
  -0.0001; t_rst_ps 168.53 and 214.23; en_delay_ps 855.17 and 1214.6 (855.8 and 1202.1);
  en_arm_ps 965.81 and 1346.7 (966.0 and 1333.5); ref_up_ps 153.23 and 200.66 (155.21 and
  202.67; 151.47 and 198.47 before the retiming); power_uw 244.01 and 226.34. At ss_cold (the
  least margin of the loop bench's own start, 0.54 ns): en_delay_ps 1476.7 and en_arm_ps 1671.7
  (1473.5 and 1667.3), en_first_ok and en_blank_ok 1, updn_skew_ps 0.
- agreement at ff_cold: **step_error_pct 13.96** (at most 20): tau_tr_ns 37.55, tau_model_ns
  36.95 (tau_err_pct 1.58), so the figure is the gap part (gap_pct 13.96); tau_fit_tr_ns 60.90
  against tau_fit_model_ns 32.18. The model's block figures moved only in their last digits
  (t_rst_ps 171.10 against 171.20, kern_H0 0.4815 against 0.4833).

  | cycle | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 13 | 14 | 15 | 16 | 20 | 24 |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
  | transistors | 3.99 | 28.87 | 35.62 | 32.68 | 24.25 | 17.89 | 14.32 | 10.35 | 8.54 | 7.74 | 7.44 | 7.28 | 6.73 | 6.29 |
  | model | 5.94 | 28.63 | 34.03 | 32.14 | 24.72 | 18.18 | 13.27 | 9.68 | 8.27 | 7.06 | 6.02 | 5.14 | 2.73 | 1.45 |

  The response now agrees to 2 ps up to cycle 13, and then stalls: from cycle 14 it falls by
  only 0.13 to 0.15 ps a cycle. The row is met, but on a tail that the model does not have.
- *The lock moved to the other side.* Before the step the loop holds P8 4.218 ps before P0 (DN
  3.55 ps wider than UP), VCTRL 869.11 mV (settled: 2e-4 ps peak to peak). The detector's REF to UP
  and FB to DN read 166.65 and 166.8 ps, and P0 to ck_u and P8 to ck_d 58.74 and 58.8 ps. So this
  circuit's lock lies 6.9 ps from the CI run's, on the other side of zero.
- *How it gets there.* The fast part of both responses ends at the same place. From the deck's
  start, the error falls to 3.63 ps by cycle 10. It then moves on by 0.09 to 0.32 ps a cycle,
  faster as it goes: 2.06, 0.79, -0.51, -2.23 and -3.51 ps at cycles 20, 32, 40, 48 and 52. It
  comes back to -3.34 at 56 and settles at -4.218 by cycle 68. After the step it falls to 3.52 ps
  by cycle 14 of the response. From there it follows the start's path to within 0.1 ps (3.223,
  3.063, 2.918 ps at cycles 15 to 17, against 3.121, 2.942, 2.795 at cycles 12 to 14 of the
  start). In that part VCTRL rises by 0.02 mV a cycle, 0.003 mV per ps of excess width. In
  the CI run the fast part ended at +2.9 ps, and its lock (+2.64 ps) lay just under it. So in both
  circuits the loop first settles fast to an error near +3 ps. A slow state then takes it to the
  lock, 0.3 ps away in the CI run and 7.7 ps away here. The step restarts that state, since the
  path after it repeats the start's. The model has one time constant; it reads a fast decay where
  the lock lies near +3 ps (the CI run, 36.22 %) and a stalled tail where it lies far from it
  (this run, 13.96 %).
- *The tap loads.* At the lock, the line's last hop (P7 to P8) is about 1.8 ps longer than the
  hops before it in this run, and REF to P0 about 1.6 ps longer, against the CI run at nearly the
  same VCTRL. That is the extra minimum inverter's gate on P0 and P8, which P1 to P7 do not carry.
  The mismatch bench's tap_spacing_err_ps has not been run on it. A dummy of the same inverter on
  P1 to P7 in odtap_core would put the taps back alike.

- *tt, a scratch run (not the bench).* The CI run's closed step deck at tt (band 2, trim 1, 119
  cycles, its includes pointed at 268dc25's cells.spice; `nice -n 10 ngspice -b run.sp` in
  /work/runs/agree/scratch/tt_step) was read with odtap.model's step_error_pct and tau_1e and
  model_bench's cycle pairing, against the model response in the CI run's step.json. That model
  was built on 778e052's detector, but at ff_cold the model's figures moved only in their last
  digits with this change. The same reader gives 16.356 % on the CI run's own tt deck and 13.958 %
  on the ff_cold run above, as the bench printed. At tt on 268dc25: the loop locks with P8
  1.265 ps before P0 (1.359 ps after it in the CI run, 0.304 ps after it on the resized
  detector without the retiming), settled to 0.006 ps peak to peak. The estimate is 5.13 % (tau_tr 44.41 ns against
  the model's 44.58). The response is 3.73, 24.60, 30.51, 29.81, 23.35, 18.36, 14.00, 11.07,
  9.10, 6.13 and 3.67 ps at cycles 1, 2, 3, 4, 6, 8, 10, 12, 14, 18 and 24, against the model's
  4.93, 23.94, 29.07, 28.34, 23.11, 17.91, 13.77, 10.57, 8.11, 4.78 and 2.16. So tt's tail is
  also slower than the model's, by 1.5 ps at cycle 24. Before the step the error crept from +2.9
  to -1.26 ps over cycles 16 to 80.

(268dc25 and the header commits after it stand on the branch agree; main's circuit keeps the enable clock on ck_u and ck_d, and signoff/pending holds the row.)

**What this does not show.** Which state moves the lock after the fast part. It is not the line
(its hops follow VCTRL) and not the detector's widths (they follow the error). It lies in the
charge that the pump puts in for a given UP - DN, and it depends on the detector's timing around
the pulses. The same change of timing moved both the lock and where the slow state ends. The
candidates are the pump's slow nodes (NB, IREF, VDUM, the steering nodes) and the enable
flip-flops' dynamic nodes (eqb and its copy's), none of which the agreement deck saves. The next
probe is the agreement's closed deck at ff_cold with those nodes saved, for 268dc25 and for
5ed5db3.

**Not run.** The agreement bench at tt (only the scratch estimate above) and ss_hot on 268dc25, the loop bench, the pump bench, the
mismatch bench, `make loop-pfden` and the pfd bench at ss_hot and ff_hot. `python3 -m pytest -q
tests` on 334a937 with this note: 676 passed.
