# Window detector bench: DC sweeps did not follow the hysteresis

**Seen.** Two DC sweeps of VCTRL (0.3 to 1.5 V and back, 0.5 mV steps, the detector's first
schematic with an ideal 10 uA bias) gave LO's threshold at LUP both ways and HI's rising threshold
at HDN, its falling one at X: no hysteresis at LO and the taps swapped at HI, while a slow
transient ramp of the same netlist gave each threshold at its own tap. With odtap_bias as the
bias each DC point also took about 40 ms (gmin stepping), 2 minutes for the two sweeps.

**Cause.** Inside the hysteresis band both states solve the circuit. ngspice's DC sweep took the
other state as soon as VCTRL entered the band, not the one the previous point held, so a DC sweep
cannot measure a bistable circuit's thresholds.

**Fix.** The bench ramps VCTRL in a transient (benches/vwin.sp, run 1): 20 mV/us between the
thresholds and 0.5 mV/us through two slow windows, which holds each comparator's lag under
0.4 mV (scratch runs at tt: a threshold moved by under 0.4 mV from 2 mV/us to 0.5 mV/us), and the
post script refuses a crossing outside the slow windows.
