# Logic: a band parked just over one period slips a period at its first comparison

Seen: while choosing the harmonic_start case's reference on the measured blocks at tt
(tests/cases/blocks_tt.json, at c414f09), band 00 at 333 MHz (minimum delay 1.07 T) was started by
override. The model alone did not grow the line to 2 T: it stayed at 1.07 T with the code 1100 and
the logic locked, inside the one-period window but with the line held at its minimum delay.

Cause: with PFDEN released so that P8's edge comes first, the detector compares P8 with the P0 edge
two periods on: the error is (2 - x) T, nearly a whole period. When it reaches T - t_rst (t_rst the
detector's reset time, 165 to 285 ps on the measured blocks) the comparison runs into the next P0
edge and the detector slips a period (odtap/model.py's cycle slip): it then pairs P8 with the next
P0 edge, UP acts and holds the line at its minimum delay. This happens for minimum delays between
T and T + t_rst. Four tap samples cannot tell that line from a lock.

Fix: none in the logic (rtl/odtap_ctrl.sv's header, Search order, says it and where): on the
measured tables it concerns band 11 at ss_hot from 153 to 159 MHz and band 10 there from 175 to
183 MHz (`python3 scripts/search_order.py` at a13cad3), which the search's order never starts at
those references (band 01 locks first); a band override can. The harmonic_start case keeps its
first comparison 3 % under T - t_rst (tests/logic/scenarios.py). The README's Limitations section
says it.
