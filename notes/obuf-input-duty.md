# odtap_obuf bench: the kit buffer that feeds the clock is not at 50% duty

**Seen.** With a 50% pulse (100 ps edges, 800 MHz) into sky130_fd_sc_hd__buf_2, the buffer's
input IN ran at 52.3% duty at tt, so the output duty mixed the kit buffer's distortion with the
design's own.

**Cause.** The kit buffer's rising and falling delays differ, which stretches the high time at IN
by about 29 ps at this load and edge rate.

**Fix.** The bench runs twice: a short first run measures IN's high time and corrects the
source's pulse width by the difference (the response is one to one), so the measured run has IN
at 50.0% duty; the deck prints duty_in_pct and the corrected width as src_pw_ps. In ngspice's
control language each `tran` starts a new plot and vectors of the first plot are not seen in the
second, so the values carried across (levels, the corrected width) are kept in shell variables
(`set name = $&vector`).

**Also seen.** The output's rise/fall delay balance depends on the input edge: at tt it is
+8.4 ps with 42 ps input edges, +1.4 ps with 80 ps and -4.2 ps with 118 ps, because stage 1's
switching threshold is 0.87 V, below VDD/2. The bench's 5 fF CIN_EDGE sets 80 ps edges, the
middle of the combiner's expected 60-100 ps.
