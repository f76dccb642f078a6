# Window detector bench: a threshold near a slow window's end is refused

**Seen.** In `make vwin-pvt`'s first vwin sweep (`signoff sim scripts/vwin_pvt.toml vwin --corner
pvt_tt,pvt_ss,pvt_ff,pvt_sf,pvt_fs --at temp=-40,27,125 --at vdd=1.71,1.8,1.89 --samples 0 -j 2`,
at 40c1115) 44 of the 45 points passed; at fs, 125 C, 1.89 V the post script stopped with
`vhi_rise_v: VCTRL moves 1.46 mV/us at the crossing, over 0.60 (outside the slow windows)` and
printed no figure, and signoff sim exited 1.

**Cause.** The bench reads a threshold only inside its slow windows (0.50 .. 0.62 and 1.06 ..
1.22 V, where VCTRL moves at 0.5 mV/us), and its post script takes VCTRL's slope over +-5 us
around each crossing. There HI's rising threshold lies at 1.2177 V, 2.3 mV under the window's
top (measured below), so the slope's span reached the fast ramp above 1.22 V. The threshold itself
was inside the window; the check cannot tell a crossing near a window's end from one outside it.

**Fix.** No bench line changed. The deck's ramp levels are times `.param kr` (1 in its ramp run):
the sweep runs a second time with `--at kr=1.02` (`make vwin-pvt-wide-sim`), which moves the slow
windows to 0.51 .. 0.632 and 1.081 .. 1.244 V, and the page "The window detector and the pump's
static window over process, temperature and supply" takes that point from the second sweep,
marked, with the refusal quoted. All 45 points passed there (at d78978f); at the 44
points that both sweeps measured the thresholds differ by 0.77 mV at most (vhi_fall_v at ss,
-40 C, 1.89 V) and the hysteresis by 0.77 mV, so the 2 % faster ramp does not move the reading.
HI's rising threshold reaches 1.2177 V at that point: a slow window that ends at 1.22 V is too
narrow for the range that the detector covers, and a bench that sweeps the whole range needs
its top window to end above about 1.23 V.
