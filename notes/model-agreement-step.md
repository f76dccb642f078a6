# Model agreement: the transistor loop's step response is not the model's exponential

Row: model_agreement (agreement.step_error_pct, at most 20 %).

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
