# make loop-pfden: its runs could not set PFDEN's release, and the start was a table of corners

**Seen.** `make loop-pfden` as it came back with the logic's host-clock interface (e73ea8c): every
run ended at once with `loop_bench: SIGNOFF_PFDEN_T: not a setting of benches/loop.sp`, and the
target took VCTRL's start from PFDEN_VDD_tt, PFDEN_VDD_ss_hot and PFDEN_VDD_ff_cold, a table keyed
by the corner's name with no row for ss_cold or ff_hot. A first mend, a deck setting vinit_vdd
whose .ic took the supply, broke the jitter bench and the presets' check, which both read loop.sp's
`.ic v(vctrl) = {vinit}` line as it is (tests/test_jitter_bench.py, tests/test_presets.py).

**Cause.** benches/loop_bench.py takes as settings only loop.sp's `.param NAME = NUMBER` lines, and
pfden_t was a brace expression, {1n+tref/2}; the supply table was the Makefile's own.

**Fix.** pfden_t = 3.5n (the same time at the bench's 200 MHz), the target passes it in seconds
(`--at pfden_t=11.0000e-9`), and it reads each corner's supply from the corner's own definition in
signoff/odtap.limits.toml (`--at vinit=VDD`), failing for a corner it does not find; loop.sp's .ic
line is as before. PFDEN_JOBS sets how many runs go at once (3 by default).
