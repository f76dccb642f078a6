# Edge combiner: series stacks on the shared output node

## What was seen
The first form of odtap_comb put eight two-transistor stacks straight on OUT: for each set window a
PMOS stack gated by the window's tap (next to OUT) and by the next tap's other phase (at the rail),
and for each reset window the NMOS counterpart. On the comb bench at tt:
- OUT's edges moved by up to 19 ps when the taps' high time changed from 50% to 65%
  (tap_duty_sens_ps 19.1), every set edge by the same amount;
- adding a never-enabled copy of each stack on the unused phase, so that OUT always saw one on
  channel per tap, brought that to 6 to 8 ps but no lower;
- OUT's edges took about 400 ps, and OUT did not reach the rail before the next window (1.65 V at
  the end of a 625 ps high time), so each edge started from a level that depended on what came
  before.

## Cause
- Each stack's OUT-side transistor is on whenever its tap is high, so the channel and the stack's
  middle node hang on OUT for as long as the tap is high. The number of such stacks, and so OUT's
  capacitance at each edge, follows the taps' high time.
- The dummy copies' middle nodes float and keep whatever OUT was when they were cut off (0.75 to
  0.93 V), and share that charge onto OUT when they reconnect, at a moment set by the tap's falling
  edge.
- Sixteen drains on one node, each behind a two-high stack: the node's own capacitance grows with the
  stacks' width, so widening them does not speed it up.

## Fix
Decode each window in its own NAND2 (set) or NOR2 (reset) of the tap and the next tap's other phase,
and drive OUT with one transistor per window. Only one driver is on at a time whatever the taps'
high time, OUT carries eight single drains and no stack node, and the gates' own stack nodes settle
at least 0.17 of a period before their window opens. On the same bench at tt, the first version of
this form gave tap_duty_sens_ps 0.02, OUT edges of 87 ps rise and 66 ps fall, and duty 50.03%.
