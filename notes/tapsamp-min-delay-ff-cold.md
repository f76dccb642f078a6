# Start-up delay under half a period at ff_cold

**Seen.** The tapsamp bench's min-delay case (band 01, the loop's preset band, with VCTRL at VDD,
where the pump's VRST puts it at start-up; 200 MHz reference) gave D = 2.481 ns, 0.496 T, at
ff_cold (code 0000), 0.658 T at tt and 0.868 T at ss_hot (bench at a690c74).

**Cause.** The line's shortest delay in band 01 falls below T/2 at the fast corner once VCTRL
goes above the window to VDD. Operation Range and False Locking (DLL-based Fractional-N
Frequency Synthesizers, 2.3.4.3) and the start-up rule of the block list both need the minimum
delay of the chosen band between T/2 and T: a line that starts under T/2 locks to zero delay.

**Fix.** Not in the samplers, which read it correctly (0000, the model's code). Where the line,
the pump's VRST level or the band chosen at 200 MHz are set: for example VRST pulling VCTRL to
VCTRL_HI instead of VDD, or a longer minimum in band 01. The margin is 0.004 T (20 ps).
