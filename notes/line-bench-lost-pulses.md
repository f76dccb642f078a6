# Line bench: pulses that the line loses at ss_cold, and what the bench made of them

**Seen.** At ss_cold the line bench stopped with "band 3: hop 2: samples span 0.502..1.284 V, not
the window 0.5..1.2 V", as if its ramp had not reached the window's bottom. The model bench's
line decks, which share its edge following, would have stopped alike. The same deck with the
edge following below (main's benches/line.sp at ffb9e12, `signoff sim signoff/odtap.toml line
--corner ss_cold`, run folder /work/runs/linebench/base-line-ss_cold) says what happened: in band
11 the line lost two pulses in cell 5 while the cells saw VCTRL 0.506 and 0.504 V. Held static at
the window's bottom (VCTRL 0.50 V from the DC operating point, REF at 200 MHz, the bench's static
run), band 11 passes no pulse past P1: every edge launched after the first dies in cell 2.

**Cause.** Two, one in the line and one in the bench.
- The line: at ss_cold, band 11's cells near the window's bottom are slower than half the
  reference period (2.5 ns), and a cell that slow swallows the pulse before its output has
  crossed. That is the line's to change (its current at the window's bottom against its band
  loads); the bench can only find it and say so.
- The bench: its edge following (odtap.blocks.follow) ended a path wherever the next tap had no
  later crossing, which it took for the end of the run. A pulse that dies inside the line looks
  just so, so the lost pulses were not named, and the hops after cell 2 simply had no samples
  under 0.502 V. The falling ramp also hid how far up the losses reach: under a falling VCTRL
  each edge is slower than the one before it, which widens every pulse on its way, so the ramp
  lost pulses only at 0.504 to 0.506 V where a static VCTRL loses them up to 0.55 V and beyond
  (scratch transients of the bench's netlist held at 0.55 and 0.60 V, band 11, run without the
  project's start-up file, which moved no edge in a check at tt: no pulse past
  cell 3 at 0.55 V; at 0.60 V the edge launched at 8 ns died in cell 8). And the bias follows VCTRL
  ever more slowly as the line's current falls: at ss_cold the cells saw 0.50 V only at about
  70 ns of the 80 ns run, 1 or 2 samples of each hop under the window's bottom.

**Fix.** In the bench (benches/line.sp, benches/line_post.py, odtap/blocks.py):
- follow records a lost pulse (the next tap's next crossing more than 0.8 of a period later, or
  none while the run goes on) with its cell; the bench tags it with the VCTRL that the cells saw
  and fails on any loss at 0.50 V or above, naming the band, that VCTRL and the reference period;
  losses below the window (the ramp goes on to 0.22 V) only end their paths, unless a cell passed
  its last pulse above the window's bottom, which is named likewise. The model bench's line
  decks do the same: on main's line at ss_cold they stop with "band 3 (B1:B0 = 11) lost its
  pulses near the window's bottom with a 5.00 ns reference period (200 MHz): the last pulse
  through cell 3 saw VCTRL 0.511 V ..." (their ramp comes from VDD, and hid the losses further:
  the first was tagged at 0.409 V), where they stopped with "hop 3: samples span 0.511..1.610
  V" before (the four line decks of `line_decks` run alone at ffb9e12 and on this branch,
  /work/runs/linebench/mdl-main-ss_cold and mdl-new-ss_cold).
- A static run of band 11 (the slowest band at every VCTRL, which the post script checks) at
  VCTRL 0.50 V: any pulse lost there fails the bench, and its last edge's delay must match the
  ramp's at the VCTRL that the cells saw within 3 % (0.27 to 0.75 % at tt, ss_hot, ff_cold and
  ff_hot in the runs of benches/line.sp's header).
- The runs go on for 5 ns after the ramp with VCTRL held, which gives every hop about one more
  sample under the window's bottom at ss_cold.
On main's line the bench now fails at ss_cold with "band 3 (B1:B0 = 11) lost a pulse at VCTRL
0.506 V with a 5.00 ns reference period (200 MHz) ..." and passes at the other four corners (the
runs are listed in benches/line.sp's header). The line itself is not changed here.
