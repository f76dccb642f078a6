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

What it moved (by reading which netlists each row simulates; the sampled runs after it also carry
the detector's and the pump's resizing, so no run separates mult's own share):
- The line's tap spacing (mismatch bench): the drawn line's extracted netlist lists every finger
  as a device of its own (build/signoff/vcdl/netlists/odtap_vcdl.spice has no m), so the line
  itself drew each unit already; only the bench's own copy of the pump's reference diode (XLR,
  m = 10) changed, and it sets the reference current that the line sees, not its tap timing.
- The pump's rows: the source and sink units (m = 2 and 4), the reference diode MPB (m = 10), the
  amplifier's and the follower's devices (m = 2 to 16) now draw as m units; the main-against-
  replica match, the follower's offset and the amplifier's offset are each drawn with a sigma of
  1 / sqrt(m) of what they had. The pump's sample figures (spe_comp_ps, spe_comp_dyn_ps) are in
  odtap_cp's header and benches/pump.sp's header with the commits that made them.
- The bias (odtap_bias: MK2 and MN2, m = 8): its header's mismatch figures are of before; not
  re-run.
- The output buffer's m = 2 to 12 stages: no sampled row reads them.
