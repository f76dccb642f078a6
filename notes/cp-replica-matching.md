# odtap_cp: random mismatch between the main pump and its replica

## What was seen
Over 20 mismatch samples at tt (pump bench, `--samples 20`), the first sizing (PMOS units
pfet_01v8_lvt w=4 l=2, NMOS units nfet_01v8 w=2 l=2) gave a compensated mismatch at VCTRL_LOCK
of 3.7% sigma, no better than the fallback's 3.9%: spe_comp_ps 7.9 ps sigma.

## Cause
The amplifier makes the replica's sink equal the replica's source. The main pump's sink and
source are other devices, so their random mismatch against the replica's devices passes
straight through. A 12-sample scratch run split it about equally between the PMOS and the
NMOS units (4x the PMOS area alone: 3.3% -> 2.5%; 4x the NMOS area alone: 3.3% -> 2.6%).

## Fix taken
4x the unit area on both sides (pfet_01v8_lvt w=8 l=4, nfet_01v8 w=4 l=4, same w/l, so the same
bias levels): 1.6% sigma in the 12-sample scratch run. The larger NMOS gate load on NB needed a
larger Miller capacitor (30 x 30 um instead of 22 x 22 um) to keep the phase margin above 75
degrees. The pump bench's 20-sample figures are in the header of circuits/odtap_cp.spice.

## Not done
A further factor of 2 needs 4x the area again (and again a larger NB load). A different
arrangement would remove the term: let the main pump's own off-state currents, which flow into
VDUM for all but the reset pulse of each cycle, be the replica (the amplifier holding VDUM at
VCTRL through NB instead of a separate replica and follower). It changes the pump's behaviour
during acquisition (long unequal UP and DN pulses disturb NB) and has not been simulated.
