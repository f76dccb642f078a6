# Edge combiner: OUT floats when the taps stop

## What was seen
With the reference stopped low, every tap settles low, no set or reset window is open and no driver
holds OUT. In a scratch run at ss_hot with the taps stopped after two cycles, OUT (held low by the
last reset window) drifted from -26 mV at 20 ns to 106 mV at 100 ns and 811 mV at 900 ns; the
output buffer's first inverter would then sit with its input between the rails.

## Cause
The windows tile the period only while the taps are running; all taps at one level open none.

## Fix
A weak keeper on OUT: a minimum inverter to outb and a feedback inverter of 0.42 / 2.0 devices back
to OUT. In the same run OUT stayed at 1.25 mV at 900 ns. The feedback devices carry a few percent of
a driver's current, so they barely slow OUT's edges.
