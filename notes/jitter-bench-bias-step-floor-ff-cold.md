# Jitter bench: at ff_cold the VCTRL-side bias step sat too close to the time step's floor

Seen: the CI run at 3e78275 stopped the jitter bench at ff_cold with "bias steps: a level's two
read launches differ by 12.8% of its change of D (at most 10%)". A rerun at the same corner
(`signoff sim signoff/odtap.toml jitter --corner ff_cold --out /work/runs/jit1-ff_cold`, main after
de26183) passed at 9.1 % (rj_ps 1.204). Its steps: VBN at +-5 uA moved VBN by 3.8 mV and D by
-37.0 / +39.3 ps; VBP at +-5 uA moved D by +68.9 / -64.1 ps. Each read launch's change of D, less
what its own VBN and VBP moves explain, scattered by about +-2 ps from launch to launch.

Cause: that scatter is the line delay's floor under the time step control (1 to 2.5 ps, the
bench's SPREAD_TOL comment). On the line with its floor current, VBN's node is stiffer at ff_cold
and 5 uA moves D by half of what the same current on VBP does, so the floor reached the 10 %
gate on VBN's levels.

Fix: VBN's step is 10 uA, VBP's stays 5 uA (STEP_I by line). The same steps deck at ff_cold with
10 uA into VBN, against the rerun's twin, gave -77.3 / +79.7 ps on VBN and 3.7 % as the worst
spread; dD/dVBN read -10.35 against -10.06 ps/mV at 5 uA, dD/dVBP 6.75 against 7.00 ps/mV. The
10 % gate is unchanged.
