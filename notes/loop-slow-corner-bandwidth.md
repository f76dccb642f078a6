# Loop: at ss_hot the bandwidth falls under 1.5 MHz with one trim

Seen: with band 01 and trim code 5 the loop bench's phase error shrinks to 0.95 of itself a cycle at
ss_hot far from lock and 0.97 near it (1.6 to 1.0 MHz), against 0.884 at tt (3.9 MHz) and 0.87 at
ff_cold (4.4 MHz). The settling at ss_hot sets the bench's length (120 reference cycles).

Cause: at ss_hot band 01 locks at 0.9 V, where the line's gain has flattened (about 3.5 ns/V against
8.6 ns/V at tt), and the pump's current is the same at every corner.

Fix: not made yet. The bandwidth rows are the model's, with the trim that the logic gives each band;
holding them at every corner needs either a trim that follows the line's gain (the logic measuring
it) or a line whose gain at lock varies less over the corners. Listed in signoff/pending
(bandwidth_low).
