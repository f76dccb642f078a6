# Jitter bench: a kicked edge's echo on the next launch spoiled the quiet baseline

**Seen.** The first kick transient of the jitter bench (a kick every other launch, the launch
between taken as quiet; a scratch run of the bench's kick and step decks at 971a21c+changes, tt,
VCTRL 0.819608 V from `signoff sim signoff/odtap.toml jitter --corner tt --out
build/run-jitter-dev1`, the drawn line extracted) gave quiet launches that scattered by 0.23 ps
rms in D and 0.39 ps rms at CLKOUT, against 0.05 and 0.02 ps where the kicks were small. After
each kick on cell 4's XA (shifts of +4.5 to +7.6 ps) the next launch's D read +0.2 to +0.5 ps,
after each kick on XB (-7 to -9 ps) -0.6 to -0.9 ps; and the CLKOUT rise after P1 of the launch
after a line kick moved by -0.5 to -0.8 ps. The combiner's kicks failed the bench's response test
(0.69 ps against 5 times the 0.39 ps floor). The outermost ramp phase (-1.25 R before XA's
crossing) still read 5.5 ps/fC, nearly the ramp's value: the phases did not reach back to where
the kick stops mattering.

**Cause.** The kicked launch's later cells switch a few ps away from their usual time, and the
bias lines' answer to that switching (VBN's pole is near 40 MHz, about 4 ns) is still there when
the next launch crosses: the next launch takes 5 to 8 % of the kick's shift, with its sign. At
CLKOUT the combiner and the output buffer carry a memory of the pulse before (the rise after P1
follows the fall on P0, which follows the rise on P7 of the launch before). The "quiet" launches
were each the launch after a kick. And XA is held high before the input's edge through the
P-starved path, which does not remove a kick's charge at once.

**Fix.** A kick every third launch (KICK_SPACING = 3): the launch after a kick is read as its echo
(printed as echo_xa_pct, echo_xb_pct; not added to Gamma), and only launches with no kick in
them or the launch before them form the baseline. The ramp phases now reach from -3 R to +0.6 R
(R the ramp from the rail's 90 % to the crossing), the fast nodes' from -1 to +1 edge times
with Gamma taken as 0 at +-2; the bench names a node whose outermost phase keeps more than a
quarter of its peak. The kick transient grows from 73 to 106 cycles (112 with the 8 ramp phases that followed).

**Then.** The run with that fix (`signoff sim signoff/odtap.toml jitter --corner tt --out
build/run-jitter-tt1`, the bench of 971a21c+changes; it stopped on the last kick's baseline, a
fault of the quiet set near the VCTRL kick, fixed in b2b31d2; its records read again offline)
gave quiet floors of 0.029 ps (D) and 0.031 ps (CLKOUT) and echoes of 0.8 and 2.2 % (XA, XB), but
XA's last phase (+0.6 R) still read 3.9 ps/fC, half its peak, and twice the charge (2 fC against
1 fC at -0.8 R) 1.089 of twice the shift. So the ramp phases reach to +1.4 R (eight a node) and
XA and XB take 0.5 fC; at b2b31d2 the outermost phases read 0.17 (XA) and 0.08 (XB) of the peak at
ss_hot.

**Later (the cause was the reading, not the bias lines).** The "echo" had the same sign whatever
the kick's (-6.6 % of XA's positive shifts and +9.9 % of XB's negative ones at tt): an echo
through the bias lines would keep the kick's sign. It was the time step control's answer to the
kick, read as a change of the whole line delay against other launches; the note "Jitter bench:
the kick's shift was read on the whole line delay against other launches" has the reading that
replaced it (a zero-amplitude twin, the kicked node's own crossing, +q and -q at each phase).
The fix above (a kick every third launch) is gone with it: every launch is kicked.
