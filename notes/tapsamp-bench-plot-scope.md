# Sampler bench: figures of the first part lost

**Seen.** A tt run printed the codes and then `Error: RHS "1e12*flip_r" invalid` for every
setup, hold and clock-to-Q figure, each followed by the previous figure's number under the new
name (flip_rise_ps = 81.3871, the power figure). signoff voided the run on the errors.

**Cause.** In an ngspice control block a vector made after an analysis belongs to that
analysis's plot; flip_r, setup, hold, width and ckq were first made after the last setup-and-hold
run, and were gone once the line runs made new plots. echo then reused the last valid x.

**Fix.** Every vector that outlives one run is made before the first analysis (it then lives in
the constants plot, and later assignments update it there).
