# Model bench: the pump's DC sweeps took five times too long

Seen: in the model bench at tt, each DC sweep of the pump's VCTRL (31 points, one trim code, one
direction) took about 30 s, and the 32 sweeps alone (COMP 1 and 0, eight codes, UP and DN) would
have taken 16 minutes, against a budget of 6 minutes for the whole bench at one corner. The log
showed a dynamic gmin stepping at nearly every point.

Cause: the deck was the pump bench's whole netlist, whose PFD-driven copy of the pump sits on a
supply held at 0 V during the static sweeps. An unpowered circuit has nodes that only off
transistors tie to anything, and Newton's iterations fail on them at each point. The same sweep of
the static instance alone took 6.4 s.

Fix: benches/model_bench.py cuts benches/pump.sp at its section markers and runs the static
instance alone in two decks (COMP 1 and COMP 0, 0.1 V steps from 0.3 V to VDD), and the
PFD-driven copy alone in a third deck for the detector's reset time. The loop capacitance and the
VRST level moved to decks of their own on odtap_core, each with one operating point.

Second cause, after the pump's reference moved to the line's bias current (the static instance
now holds a line too): the static instance alone still needed a dynamic gmin stepping at every
point (37 s for 16 points at tt under load), whatever the step (0.02 V or 0.1 V), the iteration
limit (itl2 = 1000), a shunt on every node (rshunt 1e9 to 1e12) or the line's band. Newton's plain
iteration never converges from the last point here, so each point paid for a failed iteration and
then for the stepping.

Fix: the static decks set `.option noopiter klu`: the operating point goes straight to gmin
stepping, and KLU solves each step faster. The same sweep took 6.0 s and gave the same currents
to 1e-8 relative (only the 5 nA value at VDD moved, by 7e-9 of itself). The capacitance and VRST
decks set the same options.
