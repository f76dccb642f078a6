# The loop deck's loop.param lost its supply line

**Seen.** benches/loop.sp's control block was given `echo "vdd = $&vdd" >> loop.param`, so that a
loop run records its own supply beside tref and cycles (scripts/fallback_table.py and
scripts/comp_switch.py read it, now that the loop bench's run.sp includes the sign-off header
instead of holding its `.param vdd=` line). The 16-cycle run at tt (`signoff sim
signoff/odtap.toml loop --corner tt --at ncyc=16` at 4948b21) wrote loop.param with `tref` and
`cycles` only: the vdd line was missing, with no error in run.log.

**Cause.** In a control block `$&NAME` reads a vector, not a .param: tref and ncyc work because
the deck copies them with `.csparam`. `vdd` is no .csparam, and after the transient it names the
node vector v(vdd), every point of it: a 59-point transient of a five-line deck wrote `"vdd = 1.89
1.89 ...` (quoted, one number a point), and the loop run's vector of 13000 points wrote no line.

**Fix.** `.csparam vsupply = {vdd}` and `echo "vdd = $&vsupply" >> loop.param` (a five-line deck
with `.param vdd = 1.89` wrote `vdd = 1.89`). benches/loop_bench.py now reads loop.param after
the run and fails the bench unless its vdd is SIGNOFF_VDD and its cycles are the count it set, so
a missing or wrong line can no longer pass.
