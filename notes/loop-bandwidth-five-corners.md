# Loop bandwidth over five corners: the redrawn line raised it over 5 MHz; a larger loop capacitor and band 10's trim at 1

Seen: the model bench at the five corners on the line with its floor current and 1.2 times
larger band capacitors, the loop capacitor at 2 x 20 x 20 um and the trims 7 3 2 0 (`signoff sim
signoff/odtap.toml model --corner C` at 93bff90, run folders model1-C): bw_min_mhz..bw_max_mhz
2.26..5.58 at tt, 1.91..3.86 at ss_hot, 2.17..5.90 at ff_cold, 2.55..4.16 at ss_cold, 3.91..7.25 at
ff_hot; bandwidth_high missed at tt, ff_cold and ff_hot.

Cause: the larger band capacitors raise the line's gain |dD/dV| at a band's lock points, and the
pump current Icp at a lock point depends on the line's current there, which a longer delay per
current raises; the loop gain per cycle g = Icp |dD/dV| / C rose with both. At the fast corners the
loop capacitor is also 11 % under its nominal (the kit's cap low).

Fix (9e86501): the loop capacitor's units at 22.35 x 22.35 um (1.25 times the area) and band 10's
trim code 1 (7 3 1 0). A scratch estimate from the runs above (each lock point's g scaled by the
capacitance and the trim, for scales 0.75 to 1.0 and every code, band by band, and for weaker
slopes of the pump reference above its knee) gave the widest margin against 1.5 and 5 MHz at a
scale of 0.8 with 7 3 1 0 (6 %); a weaker knee gave none better. Raising C rather than lowering
Icp keeps the static error that the pump's charge errors give (about q / Icp) where it was. The
model bench at 9e86501 (run folders model2-C): 1.84..3.97 MHz at tt, 1.55..3.11 at ss_hot,
1.77..4.32 at ff_cold, 2.06..3.38 at ss_cold, 2.87..4.76 at ff_hot. The least margin is at ss_hot's
bottom (band 00 at trim 7, the top code) and at ff_hot's top (band 10).
