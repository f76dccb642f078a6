# Jitter bench: at ff_cold the time step control made every cycle differ (open)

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
