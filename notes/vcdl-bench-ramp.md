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

## The ramp's reach after the bias decoupling (556569f)

**Seen.** With odtap_vcdl's 2 pF on VBN the bias follows VCTRL about 0.5 ns later (the line
bench's bias_lag_ps 1850 to 1945 against 1165 to 1465 before), and the lowest VCTRL at which every
hop of every band is sampled comes nearer the window's bottom: 13 / 5 / 28 mV under 0.50 V at tt /
ss_hot / ff_cold on the line bench's own waveforms at 556569f (36 / 41 / 49 mV before). In the CI
run at f0a6348 the model bench's line table at ss_hot reaches exactly 0.50 V (line_v_lo = 0.5 in
`signoff run signoff/odtap.toml`'s model and agreement runs at ss_hot; 0.49 V at tt, 0.47 V at
ff_cold), so the bench still holds the window there, with nothing to spare.

**Cause.** The run ends a fixed time after the ramp passes 0.50 V (line.sp: 0.50 V at 61.3 ns,
the run's end at 76 ns; the model bench's decks the same), and the last hop that counts is the
last that a full edge crosses before the end; a later bias, and band 11's long delay at the
window's bottom at ss_hot, pull that point up towards 0.50 V.

**Fix.** The line bench (line.sp, its four transients and line_post's RAMP_T1) and the model
bench's line decks now run to the ramp's end (80 ns in line.sp, 4 ns more; the model bench's
decks likewise end where the ramp does), so the edges launched at the window's bottom cross the
line before the run ends. The odtap_vcdl header had given the ramp's reach as one reason not to
go past 2 pF; that reason was the bench's, not the line's. `signoff sim signoff/odtap.toml model
--corner ss_hot` at b25eb00: line_v_lo 0.45 V (0.50 V before), bw_min_mhz 0.774 (0.757);
`signoff sim signoff/odtap.toml line --corner C` at tt and ss_hot at b25eb00: f_low_mhz 330.5 and 277.9,
band_overlap_pct 43.3 and 24.8 (330.7 / 278.1 and 43.3 / 24.7 before).
