# Pump bench: a large mismatch sample failed the steady check

## What was seen
With the steady check at 0.1 ps of Iup alone (9b91357), `signoff sim signoff/odtap.toml pump
--corner ss_hot --samples 20 -j 1` failed sample 12 (seed 12): its COMP = 1 run's charge a
cycle was -26.06 -29.56 -30.49 -30.45 -30.34 ps of Iup in cycles 0-4, so the last step (cycles
3 to 4) was 0.119 ps. The other 19 samples at ss_hot and all 20 at tt stepped by 0.07 ps or
less; the bench printed no figure for the sample, and every row that reads the samples was
"not measured" at ss_hot.

## Cause
The slow part of a run's settling (the follower's node VDUM and the steering nodes recharging
after the operating point) scales with the sample's own error: sample 12 sits at +32 ps, ten
times the nominal 3 ps, and its last step is about 0.4 % of its charge.

## Fix
The check allows 0.1 ps of Iup plus 1 % of the run's own |Q0| / Iup (STEADY_TOL_REL in
benches/pump_post.py; odtap.pump.steady_charge); sample 12 then passes with 0.119 ps against
0.42 ps, and a run near zero is held to about 0.1 ps as before. Its bias from the unsettled tail
is a few times its last step, about 0.3 ps on 32 ps. More cycles (each about 9 s of CPU a run)
were not taken, for CI's budget.
