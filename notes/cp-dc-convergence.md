# odtap_cp: DC sweeps need gmin stepping at every point

## What was seen
A `dc` sweep of VCTRL on odtap_cp with COMP = 1 starts dynamic gmin stepping at every point,
even with 1 mV steps; an `op` from scratch converges directly. With the pump bench's PFD-driven
copy in the same circuit every point cost about 1 s (the whole circuit goes through each gmin
step), and the first form of the bench ran for 8.5 minutes at tt.

## Cause
The error-amplifier loop (the amplifier's output X, a high-impedance node, and the replica node
VREP in one loop of about 70 dB). With an ideal amplifier in its place, or with X held by a
source, the same sweep converges without stepping. Options tried without effect: gmin, itl2,
reltol, abstol, vntol, rshunt, a resistor from X to the fallback bias (lower first-stage gain),
regular instead of lvt devices, longer amplifier devices, the PMOS pair's body on VDD.

## What the bench does about it
- Fewer points: trim code 4 at 11 points (70 mV steps, 0.85 V among them), codes 0 and 7 at
  VCTRL_LO, VCTRL_LOCK and VCTRL_HI.
- The PFD-driven copy runs from its own supply, held at 0 V (and its VCTRL source at 0 V)
  during the sweeps, so its devices converge at once.
- One PFD-driven copy serves both modes (COMP switched by a PWL level after 5 cycles).
A run now takes about 1.5 to 2.3 minutes on this machine (the transient is about two thirds).
