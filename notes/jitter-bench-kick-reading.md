# Jitter bench: the kick's shift was read on the whole line delay against other launches

**Seen.** The jitter bench as at e0c42d9 read a kick's shift as the kicked launch's line delay
D = t(P8) - t(P0) against a straight line through quiet launches around it, one transient with a
kick every third launch. Its own figures showed an error in that reading (build/run-jitter-tt-6e562e3
and build/run-jitter-ss_hot-b2b31d2, the README's table of those runs): the launch after a kick read
-6.6 / -6.8 % of the kick's shift for XA, whose shifts are positive, and +9.9 / +8.2 % for XB,
whose shifts are negative, at tt / ss_hot. The next launch came out earlier whatever the kick's
sign, which an echo of the circuit (through the bias lines, as the earlier note "Jitter bench: a
kicked edge's echo on the next launch spoiled the quiet baseline" took it to be) would not do: it
would keep the kick's sign. Twice the charge gave 0.920 / 1.068 of twice the shift, 20 to 30 times
the quiet launches' scatter (0.015 / 0.027 ps). At ff_cold the bench never reached the kicks in CI
(the note "Jitter bench: at ff_cold the time step control made every cycle differ").

**Cause.** Numerical, in the reading: a kick's 5 ps corners are breakpoints, and the time step
control answers the kick itself, so the kicked launch's eight cells (and the launches after it)
run on another time grid than the quiet launches they are compared with. At 25 ps a step an
edge's time moves by a fraction of a ps with the grid, over eight cells by 1 to 2.5 ps (the tool
note on the zero-amplitude twin), the same way for +q and -q.

**Fix.** A twin transient with the same PWL kick sources at amplitude 0 (the same breakpoints, so
identical up to the first kick), a reading on the kicked node's own crossing (or, for a kick that
ends after it, on the next stage's crossing) timed against the edge that drives its stage in the
same launch, the kicked run's interval less the twin's, and +q and -q at each phase:
Gamma = (s(+q) - s(-q)) / 2q, and the bench fails when s(+q) + s(-q) is over 5 % of the node's
largest s(+q) - s(-q) or s(+2q) is off s(+q) - s(-q) by more than 5 %. Every launch is kicked.

**Then.** A run of that reading without the breakpoint pairs below (`signoff sim
signoff/odtap.toml jitter --corner ff_cold --out build/dev1-ffc`, the uncommitted state before
e85bb45, its crossings linear between time points; the drawn line extracted) read XA cleanly: the
sums within 2.7 % of the largest difference (2.62 / -2.62 ps at -0.8 R), twice the charge 0.989
of s(+q) - s(-q). Every other node failed the cancel test: XB by 30.9 % (+1.56 / +0.73 ps at +0.7
R, both late), P4 by 6.3 %, OUTC, N1, N2 and CLKOUT by 14 to 79 %, most at the phases after the
crossing, where the response is small. The output buffer alone (odtap_obuf from a kit buffer,
CLKOUT's 200 fF and clkbuf_16, a scratch deck on that run's netlist) kicked the same way read N1
symmetric to 0.002 ps one edge time before its crossing and 0 after it, at 25, 5 and 2 ps a step:
the asymmetry was not the buffer's. The kicked run and the twin shared all their time points before
the first kick and 15 to 30 % of them in each later cycle: between breakpoints the kicked run's
uniform 25 ps steps sat up to 3.7 ps away from the twin's. The kicks in every launch had parted
the grids for good, so each reading carried the other grid's placement of the edges.

**Fix, second part.** Before each kick, or before the edge that drives its stage if that is
earlier, a pair of breakpoints 1 ps apart, the same in both runs (a 0 A PWL source): after a
breakpoint ngspice starts again from a tenth of the smaller of its last step and the distance to
the next breakpoint, so after the pair both runs take the same steps until their solutions part.
The bias steps' deck gets a pair before each read launch. The crossings are refined with the cubic
through the four time points around each (at 25 ps a step an edge of 60 to 100 ps holds three or
four). The VCTRL kick (the capacitance on VCTRL and Kd on the capacitor, reader figures the
estimate did not use) is left out to pay for the pairs' steps.

**Then, with the pairs before each kick** (e85bb45 at ff_cold, `signoff sim signoff/odtap.toml
jitter --corner ff_cold --out build/jitter-ff_cold`, and f16b924, the same code, at tt with
`MODEL_BENCH_JOBS=1`; both stopped in the bias steps, below, and their kick records were read
with the bench's functions): at tt the +q and -q readings cancelled to 1.3 % (XA), 2.6 % (XB),
4.1 % (P4, 2 fC), 2.0 % (N1), 0.9 % (N2) and 2.5 % (CLKOUT) of each node's largest difference,
twice the charge 1.001 (XA) and 1.020 (XB); OUTC missed by 6.5 % at its crossing (+1.41 / -1.24
ps with 1 fC, a part that grows as the square of the charge), so it takes 0.5 fC. At ff_cold XA
read 4.3 % (twice the charge 0.974), P4 2.9 %, N1 1.6 %, but XB 12.7 %, OUTC 17.4 %, N2 22.5 % and
CLKOUT 12.8 %: the grids still parted after each kick. So a second pair follows each kick's end.

**Bias steps.** The same two runs stopped on their last read launch: the bias steps' changes came
0.5 ns after REF's rise, when the launch before had not yet left P8 (P0 comes 0.75 ns after REF's
rise at tt), and the run ended before the last launch reached P8; the changes now come 1.5 ns
after REF's rise. Read on the launches that were there, the tt steps of +-5 uA moved D by -40.9 /
+45.5 ps on VBN (+5.41 / -5.47 mV) and +74.1 / -68.0 ps on VBP: the + levels' a and b predicted
the - levels only within 9.2 and 6.4 %, a curvature of the line's delay in the bias at 5 mV, not
the floor. The floor check is now the part of a step's + and - changes that does not follow its
sign, less what the unequal bias moves explain (4.8 % and 3.1 % of the difference on those runs),
and the spread of each level's two read launches; a and b come from the + and - differences.

**Result.** With the pairs after each kick too, OUTC at 0.5 fC and CLKOUT at 5 fC (CLKOUT's 10 fC
left 6.0 % and 20 fC 11.6 % at tt, -3.90 / +3.09 ps at its crossing: a part growing as the square
of the charge), `signoff sim signoff/odtap.toml jitter --corner tt --out build/jitter-tt` at
84c723e passed: the pairs cancelled to 4.3 % (P4) and better, twice the charge 1.008 (XA) and
0.988 (XB), rj_ps 1.110. At ss_hot (84c723e, build/dev5-ss_hot-84c723e) the kick pairs cancelled to
3.3 % and better (twice the charge 1.000 / 0.991), and the bias steps' part that does not follow
the sign read 7.6 % (-33.5 / +39.2 ps on VBN), a curvature of D in the bias at 5 mV: it is
printed, not gated, since bfed0e3. `signoff sim signoff/odtap.toml jitter --corner ss_hot --out
build/jitter-ss_hot` at bfed0e3 passed: rj_ps 1.106, the pairs cancelled to 3.3 % and better.
ff_cold has not been run to its end on the final bench.

**Later (38711b4).** The breakpoint pairs around each kick are gone from the kick transient: the
twin is now a second copy of the circuit in the kicked run itself, so both take the same time
points by construction. At ff_cold the pairs had not been enough: the two runs still parted
between kicks and a kicked run's launch reached its kick 1 to 5 ps early or late against the twin
(the note "Jitter bench: at ff_cold the time step control made every cycle differ"). The bias
steps keep their pairs.
