# Jitter bench: the .noise deck stopped on its fourth run, and its op values were lost

**Seen.** The first run of the jitter bench's noise deck (`signoff sim signoff/odtap.toml jitter
--corner tt --out build/run-jitter-dev1`, the bench before the fix) wrote the tables of cell 3's
XA, cell 5's XB and tap P7, then ngspice stopped with "Internal Error: incomplete CKTunsetup()"
and "fatal error in ngspice, exit(1)" on the pump's run. Its op.param held `vbn = ` and `vbp = `
with no value, and the log "Error: &vn: no such variable" at the two `alter` lines that were to
hold the cells' VBN and VBP at the lock levels.

**Cause.** Two bench faults, no design fault. (1) The pump's sense CCVS drove a node named `ocp`
while the deck's .noise line asked for `v(opump)`: ngspice does not reject a .noise output on a
node that is not in the circuit, it crashes in its set-up. (2) A vector made by `let` after an
`op` lives in that op's plot; the next `op` makes a new current plot, and `$&vn` no longer finds
it. With the alter lines failing, the cells' VBN and VBP would have stayed at the deck's starting
guesses (0.6 and 0.9 V) in every later run.

**Fix.** The pump's CCVS drives `opump`, the name the .noise line reads. Every vector the control
section carries across analyses is made with `let` before the first `op` (in the constants plot,
as benches/mismatch.sp does), so `alter VHN dc = $&vn` gets the bias instance's VBN (0.9326 V at
tt, lock VCTRL 0.8196 V) and the cell's starved branch carries 142.5 uA (XA held at VDD/2).
Each .noise run's densities are read from the plot before the current one (`setplot previous`:
ngspice numbers op and noise plots from one counter, so `noise1`, `noise3`, ... is not where they
are once an op has run; a scratch deck showed `op1 op2 op3 noise3 noise4`). The rerun of that deck
(scratch copy of the run's noise/run.sp with the fixes) wrote all eleven tables, 61 rows each,
in 54 s of CPU.
