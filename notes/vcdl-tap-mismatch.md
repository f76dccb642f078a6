# Line: random tap spacing set by the inverter after each starved node

**Seen.** Monte Carlo with the kit's mismatch models (6 seeds, tt, line locked near 5 ns) gave a
sigma of 9.9 ps for one cell's delay and a largest tap-spacing deviation of up to 28 ps in one
sample, with I1 (the inverter after each starved node) at 1.3/0.65, l = 0.15. Doubling the
width of the starving devices left the relative spread unchanged.

**Cause.** The starved node ramps slowly (about 4.5 V/ns near lock), so I1's threshold mismatch
(tens of millivolts for a minimum-length inverter) becomes a time error; the starving currents'
mismatch is smaller.

**Fix.** I1 at 2.6/1.3, l = 0.3 (four times the gate area): sigma of one cell 4.9 ps, largest
deviation per sample 6.0 to 9.5 ps (6 seeds, tt, band 10 at 0.893 V). I1's larger gate now
supplies the starved node's fixed capacitance, so the separate base MIM capacitor was removed.
These are design runs; the project's mismatch bench gives the figure of record.
