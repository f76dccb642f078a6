# Window detector bench: the kick charge read 51 fC

**Seen.** The first post script read kick_fc = 51.5 fC at tt (about 30 mV on the 1.7 pF node)
for HI's falling edge, while the other three edges read 0.1 to 0.2 fC (`signoff sim
signoff/odtap.toml vwin --corner tt` at 28ee579, before the fix).

**Cause.** After each output edge the gate current through the meter rings from one time point
to the next (+-0.56 uA at HI's falling edge), the trapezoidal rule's point-to-point ringing of a
capacitor's current. The rule moves no charge between its own points, but the script integrated
from window ends interpolated between points, which adds up to half a ringing step's charge:
0.56 uA over a 1 us step is far more than the kick.

**Fix.** The kick windows start and end on the simulator's own time points (kick_charge in
benches/vwin_post.py): the same run reads 0.10 to 0.23 fC for the four edges. The test
`test_kick_charge_exact_through_ringing` holds a ringing current to its exact charge and shows
that interpolated ends do not.
