# Model agreement missed at ff_cold once the detector retimed EN (held out of main)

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
