# Loop: the first edge through a line at rest is slow

Seen: in the loop bench at tt the first P8 edge came 5.02 ns after its P0 edge, the next ones
4.43 ns, so the printed initial phase error (+101 ps, 2% of the period) said the preset VCTRL was
almost at lock while the loop then pulled in from -571 ps.

Cause: the run starts from the DC operating point, where every node of the line has been at rest;
the first edge crosses cells whose internal and band-capacitor nodes have not yet been cycled, and is
slower than every edge after it.

Fix: benches/loop_post.py prints init_error_ps from the second P8 edge, the first one that crosses
a line in its running state. The preset VCTRL was moved to 0.82 V so that this error is over 5% of
the period at every corner: at 0.83 V the whole sign-off run gave -748 ps at tt, -1631 ps at
ff_cold and only +253 ps (5.07%) at ss_hot, too near the 5% line.
