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

**Fix.** The bench's transients set `.option trtol=1000` (TRTOL in benches/jitter_bench.py): the
step stays at its 25 ps maximum but at breakpoints and Newton failures. A scratch run of that step
deck (its first 11 cycles, no steps, ff_cold) then had 225 to 227 points a cycle and D - T =
1.843, 1.930, 1.941, 1.942, 1.942, 1.942, 1.942 ps from launch 3 on (settled within 0.001 ps), and
CLKOUT's four periods repeating within 0.01 ps. The absolute edge times move (the lock point's D
by about 2 ps at ff_cold), which the search, run with the same option, takes up. Every corner
runs with it.
