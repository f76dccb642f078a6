# Pump reference: the line-following reference adds random spread to the pump current

Seen: the pump bench with the kit's mismatch models at tt (`signoff sim signoff/odtap.toml pump
--corner tt --samples 20 -j 2` at c006673; the first 9 samples, the run was cut short) gives
iup_ua 20.2 uA with a sigma of 1.16 uA (5.7 %), I_ref at the lock 25.1 uA with a sigma of 5.4 %,
and Icp / I_ref 0.807 with a sigma of 1.8 %. The loop bandwidth moves with Icp, so a 3-sigma
sample moves it by about 17 % from the nominal figures in odtap_vcdl's header, more than the
13 % margin of the worst lock point (1.70 MHz against 1.5 MHz).

Cause: the reference's mirror devices in odtap_vcdl are small (MNR 1.29/0.5 against MND 6/0.5,
MPK 1.25/0.5, MNK and MNKR 1/1), chosen for their ratios, not their matching; the line's own
bias devices are large and the earlier fixed reference came from odtap_bias's 8/4 devices.

Fix: not made (found at the end of the work). Larger reference devices at the same ratios (for
example MNR and MPK at four times the gate area, MNK and MNKR at l = 2 and w = 2) would cut the
spread about in half; the knee resistor RK and the trim table would need re-checking with the
line and pump benches afterwards. The bandwidth rows are judged on the nominal model.
