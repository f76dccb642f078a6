# Mismatch bench: at lock, P8's previous edge comes with P0's

Seen: in a scratch run of the mismatch bench's set-up at tt (a6bf636; band 01, VCTRL held at
0.7213 V, edges launched every 5 ns from 3 ns), D timed as P8's first rise after the P0 rise read
5002 and 5017 ps for the first two edges and 16.7 to 19.7 ps for every later one; a second run
that followed each edge tap by tap read 5019.3 to 5019.8 ps for those later edges.

Cause: near lock the line delays an edge by one reference period, so P8's rise from the previous
reference edge comes within some tens of picoseconds of P0's rise from this one. "P8's first rise after
P0" then takes the previous edge whenever that lands later, as it did here (D a little over 5 ns),
and mismatch can turn it either way from sample to sample.

Fix: benches/mismatch.sp follows the timed edge tap by tap, each P[k]'s first rise after
P[k-1]'s (a hop is about 625 ps, so the previous edge is 4.4 ns behind at every tap), and stops
the run with measure_failures if a hop is not positive or reaches half a period, which would mean
an edge was lost.
