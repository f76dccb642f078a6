# Model agreement at ff_cold: the agreement bench's 12.5 ps time step, not the detector

**Seen.** Once odtap_pfd retimed EN, model_agreement read 36.22 % at ff_cold (at most 20) in the
agreement bench (the CI run at d229147; 26.63 % when the retiming was first built), against 6.36 %
before. Its transistor loop's time constant after the 300 ps reference step was 27.1 ns against the
model's 37.0 ns, and the pump's net charge grew again 11 to 17 cycles after the step
(notes/agreement-ff-cold-retimed-detector.md).

**The reading tested first** (the enable clock's inverter pair on ck_u and ck_d moves the point of
zero charge by 4 to 5 ps and raises the slope above Icp). A deck of odtap_core at ff_cold (the loop
bench's header and cells of the run below, band 11, code 0, COMP = 1, VCTRL held at 0.867 V by a
source, 14 cycles at a 6.25 ps maximum step, the reference period set to D - e; the charge a cycle
from the source's current over cycles 6 to 12), once as drawn (a) and once with the four inverter
devices out and their outputs driven by one ideal edge that clocks EN in (b):

| e (ps) | -8.96 | -5.92 | -2.96 | +0.04 | +1.81 | +2.59 | +5.03 | +8.08 |
|---|---|---|---|---|---|---|---|---|
| (a) fC a cycle | -0.266 | -0.175 | -0.020 | +0.091 | +0.161 | +0.195 | +0.260 | +0.382 |
| (b) fC a cycle | -0.263 | -0.123 | -0.027 | +0.072 | +0.139 | +0.166 | +0.261 | +0.396 |

- The zero of the charge lies at -2.41 ps in (a) and -2.13 ps in (b): 0.28 ps apart, not 4 to 5.
- The slope from -9 to +8 ps is 0.038 fC/ps in (a) and 0.039 in (b), above Icp (0.028 fC/ps at
  code 0) in both. The slopes over 1 to 2 ps are good to about 0.01 fC/ps: at a 3.125 ps step two
  points moved by 0.01 fC.
- The inverters do delay UP's and DN's set edges by 3.84 ps and their reset edges by 3.69 ps, the
  two outputs alike (UP's width minus DN's equals e to 0.15 ps in both).

So that reading is refuted: with VCTRL held, the enable clock moves neither the zero nor the slope.

**The cause.** The agreement bench ran its own closed loop at a 12.5 ps maximum step (loop.sp's is
6.25 ps; it had taken the line decks' step, whose D(V) lies within 0.16 % of 6.25 ps's, for the
loop's). The same ff_cold deck, its blocks and its model in every run below (the loop bench's run
`signoff sim signoff/odtap.toml loop --corner ff_cold --out /work/runs/s1/ff_cold` at df99d8a's
circuits; the variants are copies of its run.sp with one line changed, scored by
odtap.agreement.compare on that run's blocks_step.json):

| run | maximum step | start, cycles before the step | step_error_pct | tau_tr_ns | tau_model_ns |
|---|---|---|---|---|---|
| the loop bench | 6.25 ps | the preset's (0.835 V), 63 | 12.81 | 32.78 | 36.98 |
| B | 6.25 ps | the model's lock point (0.8663 V), 88 | 9.51 | 33.77 | 36.98 |
| A | 12.5 ps | the preset's, 63 | 41.17 | 26.19 | 36.98 |
| C (the agreement bench's run) | 12.5 ps | the model's lock point, 88 | 41.16 | 26.20 | 36.98 |
| D | 3.125 ps | the preset's, 63 | 9.61 | 33.73 | 36.98 |

- A and C agree to 0.02 %: the start does not matter at 12.5 ps; the time step does.
- At 3.125 ps (D, 148,660 time points against the loop bench's 75,060; 17.3 CPU-minutes alone)
  the figure is 9.61 %, tau_tr 33.73 ns, and the lock before the step -1.94 ps against the loop
  bench's -1.78: 6.25 ps lies within 3.2 points of it, where the loop bench and B, alike but for
  their start, differ by 3.3. So the loop bench's figure carries about 3 points of the solver's
  spread at 6.25 ps; 12.5 ps is 31 points off. VCTRL's change a cycle at 3.125 ps falls every
  cycle as at 6.25 ps (-4.12, -1.03, +0.43, +0.70, +0.60, +0.50, +0.43, +0.37, +0.32, +0.27, +0.23,
  +0.20, +0.17, +0.15, +0.12, +0.10 ...).
- VCTRL's change a cycle after the step (mV, half a period after each P0 edge, from the step's own
  cycle on):
  - at 12.5 ps (A): -4.08, -0.91, +0.56, +0.73, +0.67, +0.54, +0.48, +0.44, +0.38, +0.23, +0.23,
    +0.25, +0.24, +0.18, +0.07, +0.01, -0.003 ... while the response falls 6.35, 4.78, 2.93,
    1.36, 0.35, -0.05 ps over cycles 11 to 16: near lock the charge a cycle stays at 0.23 to
    0.25 mV as the error falls from 8 to 3 ps, so the tail falls by a steady 1.5 ps a cycle, not
    in proportion to the error, and ends in a small undershoot. That is the solver's: at a 12.5
    ps step the few ps of UP-DN width near lock are not resolved.
  - at 6.25 ps (the loop bench): -4.17, -1.03, +0.46, +0.72, +0.62, +0.51, +0.44, +0.39, +0.32,
    +0.28, +0.25, +0.19, +0.16, +0.15, +0.14, +0.11, +0.09 ... falling every cycle. The second
    push is gone, so it was the 12.5 ps step too.
- Why ff_cold: its edges are the fastest, so a 12.5 ps step resolves the few ps of UP-DN width near
  lock the worst there. The retimed detector's 3.8 ps later pulses moved where the solver's steps
  fall against them; the circuit's own response did not move (the held-VCTRL deck above).

**Fix.** In the bench, not in the circuit or the model: the loop bench now carries the step in its
own run, at loop.sp's 6.25 ps, after its judged cycles (odtap/agreement.py), and the agreement
bench with its 12.5 ps loop is gone. At five corners (the loop bench's runs in /work/runs/s1 at
df99d8a): step_error_pct 8.60 / 7.43 / 12.81 / 4.57 / 18.05 % at tt / ss_hot / ff_cold / ss_cold /
ff_hot, every loop row the same as the CI run at d229147 to its printed digits.

**What is left.** The transistor loop's tail still decays faster than the model's at every corner:
tau_tr / tau_model 41.05 / 44.58, 54.87 / 58.94, 32.78 / 36.98, 48.07 / 49.68, 32.15 / 37.95 ns;
ff_hot's 18 % is its time constant's error. The held-VCTRL deck above shows a detector-and-pump
slope near lock about 1.36 times Icp; the model takes Icp. Two runs at 6.25 ps that differ only in
their start (the loop bench and B) differ by 3.3 points, the solver's spread at that step. A charge
against error measured about the lock point at the corner, in the model's step, is not built.
