# Line bench: run time, the first edges and lag of the bias

**Seen.** (1) A bench of one transient per band and VCTRL point (4 x 15 points, 30 ns each at
6.25 ps steps) needed about 15 minutes per corner. (2) Edges paired by count (the third P0 rise
with the third P8 rise) gave delays one period too long: the first reference pulse was lost
inside the line. (3) A slow VCTRL ramp, each hop timed against VCTRL at the hop's middle, read
the line 1-4 % slower (ramp up) or faster (ramp down) than single static runs.

**Cause.** (1) Some 300 transistors at a 6.25 ps step cost about 4 ms a step here. (2) A band
capacitor whose switch is off has a floating bottom plate; in the DC operating point it sits at
0 V, and the first fall of a node that starts high pulls it below ground until the off switch
conducts, which loads that one edge; a rising edge slowed more than the falling one swallows the
pulse. (3) The bias nodes VBP and VBN follow VCTRL 1.1 to 1.5 ns late (the starving devices' gate
capacitance against the bias diodes' transconductance), and more at low current.

**Fix.** (2) The reference starts high, so every node's first transition is a rise and no
bottom plate is pulled below ground; each edge is followed tap by tap (the first crossing of the
next tap), not counted. (3) The bench ramps VCTRL down once per band at 15 mV/ns and tags each hop
with the VCTRL that the cells see: VBP and VBN, averaged over one reference period, mapped back
through a DC sweep of the same deck. Against static runs at tt this reads within 0.2 % (band 00 at
0.5 and 0.85 V, band 01 at 1.2 V, band 10 at 0.85 V, band 11 at 0.5 V). (1) One corner then takes
about 3.5 minutes (ss_hot: 205 s) on this machine with other work running.
