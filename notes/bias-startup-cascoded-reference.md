# odtap_bias: a start-up that sensed VN stayed off once MN1 was cascoded

**Seen.** The core's diode MN1 was cascoded (MK1 over MN1, MN1's gate taken from MK1's drain VN) so
that it could serve as the output mirror's reference. With the start-up unchanged (MSD sensing VN,
MS injecting from VP into VN) the 1 us VDD ramp left the block at zero current (startup_ok = 0 in
benches/bias.sp at tt). Sensing VNC but still injecting into VN started it, but only 3.2 us after
the ramp began, and the ENB restart check failed.

**Cause.** The cascodes' gate VNC comes from the core current (MP4 into MCB), so in the zero-current
state the cascodes are off and MN1 carries nothing. Current that MS injected into VN had nowhere to
go and only charged VN. Sensing VN, the circuit settled with VN at about 0.63 V, where MSD held XS
near 1 V and MS, its source on VN, had too little VGS to inject: an equilibrium with the core off
(VNC stayed under 0.2 V). Sensing VNC, XS stayed high, but VN rose to about 1.1 V, so MS's VGS
collapsed and its injection was weak and slow.

**Fix.** Sense VNC, which is high only when the core carries current (MSD and MSU2 gates on VNC),
and let MS pull VP to VSS, which sends its current through MP2 and so into every PMOS copy,
including MP4 and hence VNC. Now every corner starts on a 10 ns, 1 us and 100 us ramp, and a copy
with MS removed stays at zero current, which the bench reports as startup_ok = 0.
