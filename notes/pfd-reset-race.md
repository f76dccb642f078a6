# odtap_pfd: the reset race at large phase errors

## What was seen
An earlier form of the detector (TSPC flip-flops whose master is cleared by the reset, a one-shot
reset pulse from UP AND DN, no direct reset of the slave) worked at tt out to +-0.9 T at 200 MHz,
but at ss_hot (a range run: FB 4.5 ns late at 200 MHz) it kept the +0.9 T reading for one
period only: from the second period on it gave UP pulses of 290 ps and DN pulses of 790 ps, that is
it read the error as -0.1 T, the wrong sign.

## Cause
The early input's next edge comes 0.1 T (500 ps at 200 MHz) after the late edge. In that form the
early flip-flop could take a new edge only after: the late input's clock path (75 ps at ss_hot),
clock to slave (50 ps), the reset gates (about 180 ps), the reset pulse itself (about 180 ps, long
enough to clear both masters and raise both slaves) and the re-precharge of the early master that
the reset had cleared (about 40 ps). That is about 530 ps at ss_hot, more than 0.1 T, so the edge
fell into the reset and was lost. This is the reset-path race of DLL-based Fractional-N Frequency
Synthesizers, section 5.4, seen here at the long-error end rather than as a missed latch.

A first attempt to shorten the pulse with a bare ndl-ended clear then left the late master only
partly cleared at ss_hot (0.79 V when the clear ended, its slave drooping to 1.3 V): the clear
ended before the master had fallen.

## Fix
- The master is cleared only while its own clock is high (the clear stack is rst, clock and ndl in
  series). The early flip-flop, whose clock is low at the reset when the error exceeds T/2, keeps
  its armed master and needs no precharge afterwards.
- The slave is reset directly by rstb (a pfet to VDD, and rstb in its pull-down stack), so the
  slave no longer waits for the master.
- The master clear ends when ndl, the delayed NAND of the two Q's, falls, and not when the whole
  pulse ends. An edge that comes after that but while rstb is still low is held and fires when rstb
  rises (late by at most the rest of the pulse), instead of being lost.
- A dedicated reset inverter (1.3/2.6), a wider clear stack (2.0 um) and a stronger NAND3 (1.68 um)
  bring the late master to 0.1 V before ndl ends the clear at ss_hot.
- EN low clears and holds the masters through their own devices (enb), so EN is no longer in the
  reset pulse's path.

Result: benches/pfd.sp reads +-0.9 T correctly at all three corners (range_err_pct 0.82% at
ss_hot). Range runs at ss_hot and 200 MHz beyond that: an early edge 0.91 T after the other is
held and fires 90 ps late, one at 0.92 T fires 330 ps late, and one at 0.94 T is lost.
