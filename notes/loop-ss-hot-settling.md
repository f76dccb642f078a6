# Loop: at ss_hot the judged cycles are still settling

## What was seen
With the equal tap loads the loop bench at ss_hot prints spe_ps 12.615 (7.635 before), with
pp_error_ps 6.07 and dv_cycle_mv 0.19: locked = 1 by its definition, but the phase error is still
falling when the run ends (`signoff sim signoff/odtap.toml loop --corner ss_hot` at 098746a).

## Cause
Two more tap-load inverters on every tap slow the line, so band 01 locks 200 MHz at a higher
VCTRL at ss_hot (0.971 V against 0.91 V), where the line's gain is lower. The loop's error now
falls by 0.969 a cycle there (about 1 MHz), and the preset start error (+428 ps) has not died out
within the bench's 120 cycles: the judged mean holds the tail of the pull-in. A fit
e_inf + A r^n to the last 60 cycles of the same run gives a static phase error of +2.55 ps
(r = 0.969). tt (5.27 ps, pp 0.04 ps) and ff_cold (2.70 ps, pp 0.02 ps) are settled.

## Fix
Not made here: the run's length and preset are the loop bench's preset lines, and the bandwidth
at ss_hot is the trim's (the logic's and the model's, as odtap_cloop's header says). The printed
figure stays inside both static phase error rows (+-30 ps and the stretch +-15 ps). The line
bench loads its taps "as in the loop" and needs the same three tap-load inverters per tap for its
lock points and gains to stay those of the loop.
