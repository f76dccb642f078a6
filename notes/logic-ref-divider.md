# Logic: REF/2 existed nowhere; odtap_ctrl took its clock as an input

Seen: the logic's port table ("odtap: blocks and ports") has the port ref (REF) and a divide-by-two
inside giving REF/2, but rtl/odtap_ctrl.sv at 5b977d0 took clk as an input, and the cocotb harness,
odtap/cosim_lock.py and the reset test drove clk directly at REF/2: no simulation had the divider,
its reset, or the phase of the logic's clock against REF.

Cause: the logic was written clocked at REF/2 and the divider left to whoever instantiates it.

Fix (289605a): a toggle flip-flop on REF's rising edge, reset asynchronously by rst_n, clocks the
logic (its clock is low in reset and rises at REF edges 1, 3, 5, ... after rst_n's rise). The port
is the escaped identifier \ref, since SystemVerilog reserves `ref`; its name is ref in the netlist,
in cocotb (dut.ref) and for the flow's SDC. The harness, the cosim and the reset test drive ref at
the reference rate and step the model once a REF cycle; the harness keeps its own copy of the
divider and fails a run in which an output changes at a REF edge where the logic's clock does not
rise. The case ref_divider checks from the outside that the sequencer's intervals counted in REF
cycles are twice its counts (VRST's fall to PFDEN's rise 8, a rejected band's VRST low 10, HOLD and
BAND 40). The lock times of the lock cases moved by one cycle for each band rejected, from the new
pipeline stage (the note "Logic: the worst path ran 9.0 ns of the 10 ns at ss_100C_1v60"), not
from the divider.
