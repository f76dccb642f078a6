# Pump bench: the fallback's dynamic charge was not settled after the switch

## What was seen
The pump bench's PFD-driven copy ran COMP = 1 for 5 cycles and COMP = 0 from 3 ns into cycle 5
on, and took q0_fallback_fc and spe_fallback_dyn_ps from cycles 17-19, as the note "odtap_cp:
settling after COMP is switched to 0" had found them settled. At tt on the present circuits
(a91f488, nominal devices) the charge a cycle, in ps of 20 uA, was still moving there: -2.845,
-3.116, -3.300 in cycles 17, 18 and 19 (0.004 to 0.005 fC a cycle), and spe_fallback_dyn_ps read
2.49 ps. The same copy run with COMP = 0 from its own operating point gave -5.08, -5.04, -5.02,
-5.01, -5.01 ... -5.00 in cycles 2 to 11, that is 4.05 ps: the switched run was about 1.6 ps
short of its steady value, and would have needed many more cycles to reach it.

## Cause
After the switch the fallback's nodes (NB through its diode, and the amplifier's nodes that
the parking leaves to off devices) start from the compensated mode's values and settle over
tens of cycles; a run that switches modes part way measures that settling, not the steady state.

## Fix
The bench runs the copy twice, each run from its own mode's operating point: COMP = 1 for 5
cycles and COMP = 0 for 5 cycles, in nominal runs and in mismatch samples, and takes each run's
charge from its cycles 3-4. benches/pump_post.py fails the run unless the last two cycles'
charges agree within 0.1 ps of Iup. In 12-cycle runs at tt (nominal and seed 3) cycles 3-4
lie within 0.03 ps of the nominal run's cycle 11 with COMP = 1 and within 0.06 ps with COMP = 0,
whose charge still drifts by about 0.01 ps a cycle in the seed 3 run; both are far inside the
spread over mismatch (13 ps sigma).
