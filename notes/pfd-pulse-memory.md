# odtap_pfd: gain error from the pulse's own history

## What was seen
With a short reset path (about 126 ps from the slave falling to the reset at tt, UP width 190 ps)
the UP-DN width difference was 6% larger than the phase error at 20 ps (gain 1.06); with the slave
reset pulling straight up from the top of its stack the gain was 1.17.

## Cause
At the reset both outputs fall from the same reset edge, but each falling edge starts from the
state its own rising edge left: nodes that are still settling (the slave's stack, the Q buffers)
make the output that rose later fall sooner. The difference decays with the time between the
output's rise and the reset (about a 30 ps time constant at tt), so a short reset path gives a
gain above one near zero error, a mild nonlinearity, not a dead zone.

## Fix
Two inverters (0.65/1.3) between each Q buffer and the reset gates give about 165 ps from the
slave's fall to the reset at tt; the slave's pull-down stack has the clock at the top (its inner
nodes are discharged before the edge). gain_lin_pct of benches/pfd.sp is now 2.3% at tt, 2.3% at
ss_hot and 2.4% at ff_cold, at the cost of a reset time of 212 ps at tt, inside the 150 to 250 ps
aimed for at tt.
