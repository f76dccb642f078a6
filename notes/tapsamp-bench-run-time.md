# Sampler bench: run time

**Seen.** The first sampler bench (eighteen bisection runs a polarity with one sampler input
each, ten fixed line settings and two secant searches of 35 ns transients, 5 and 6.25 ps
maximum steps) had finished seven of its first 3 ns runs after three minutes at tt; the whole
corner would have taken over an hour.

**Cause.** The deck holds about 750 transistors (the line, fourteen tap loads, two samplers and
their eight synchroniser flip-flops), and every one is evaluated at every step, at rest or not:
about 33 ms a step on this machine with other work running. A 3 ns run at 5 ps steps cost 22 s,
a 22 ns line run at 6.25 ps steps 119 s (3636 steps).

**Fix.** (1) Four inputs of the second sampler in each setup-and-hold run, two a polarity, so a
run cuts each polarity's interval to a third (ten runs in all, 41 fs at the end). (2) A 20 ps
maximum step: the time-step control still refines every edge; the 22 ns run took 42 s (1218
steps) and read D = 5.0547 ns against 5.0409 ns at 6.25 ps (0.3 %), far inside what the codes
need (the nearest sampled edge at lock is T/8 = 625 ps away); the one-period search stops at
|D - T| < 25 ps. (3) Only the four cases that the codes are judged on, each run just long enough
for its D (two reads after every sampled tap carries the running reference). (4) The one-period
search starts at 0.70 V, takes one step with an assumed slope of 1/D against VCTRL, then secant
steps: at 1dbceed its first secant step came from the run at VDD, where the line saturates above
the window, and ss_hot needed six runs; at a690c74 it needs two (tt), four (ss_hot) and five
(ff_cold). At a690c74 a corner took about 5 minutes at tt, 6.5 at ss_hot and 3.5 at ff_cold,
with the machine's load near 11 on 8 cores.
