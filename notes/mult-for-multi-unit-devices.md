# Multi-unit devices drawn as one unit in mismatch samples

Seen: the static phase error over mismatch, and the current and offset spreads quoted in the
pump's and the bias's headers, came from samples in which an instance such as
`XMMUF ... w=8 l=4 m=4` drew one mismatch value of one 8/4 unit.

Cause: the kit's device subcircuits scale each mismatch parameter by 1 / sqrt(l w mult)
(libs.ref/sky130_fd_pr/spice/*.pm3.spice, the vth0, voff and toxe lines), and an instance's m
only multiplies its current. An instance with m = 4 and no mult is drawn with the sigma of one
unit, twice the sigma of four units.

Fix: every instance with m > 1 carries mult equal to m, in every block (odtap_cp 30 instances,
odtap_obuf 4, odtap_bias 2, odtap_vcdl 2 more beside the 2 that had it, odtap_cloop had it) and
in the benches' own copies of the pump reference diode (line_harness_loads.sp, mismatch.sp,
tapsamp.sp). mult changes no nominal figure: the kit reads it only in the mismatch terms.
