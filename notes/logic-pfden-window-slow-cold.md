# Logic: pfd_en missed its window against REF at the slow cold library once the logic grew

**Seen.** With the register block on the host's clock (the merge of the logic's host-clock branch,
b9e03ff) and the detector's EN retiming held back, the SDC's window on pfd_en (latest arrival
3.5 ns after REF's edge) failed at ss_n40C_1v60: -0.302 ns (`NUM_CORES=1 signoff sim
signoff/odtap.toml flow --out build/run-flow-hold` at 83b21c9). The path: REF's port, the divider
flip-flop (0.86 ns clock to output), clkdiv_buf, three levels of clk's tree (about 1.0 ns, the
tree deeper for 300 flip-flops), pfd_en's flip-flop (0.82 ns) and its output buffer: 3.80 ns.

**Tried.** pfd_en from a flip-flop on REF, taking the clk-domain value on the next REF edge
(3857784): the window met by construction, but PFDEN then changed on a REF edge at which clk does
not rise, which the logic bench refuses (55 failures). Taking it only on the REF edges at which clk
rises (310f8b9) put PFDEN one clk cycle behind VRST and the other controls: 5 cases failed
(track_timeout at three corners, ref_divider, registers_restart), each on the relative timing it
checks.

**Fix (open).** The host-clock work was taken out again (2c7fa5b) and stays in the history. The fix
that ends the window is the detector's own retiming of EN on an edge from the line (built on that
branch, 914f5d4 and 76beef5), which needs its start checked at ss_hot (45 ps of margin in its
blank) and run at ff_cold before it lands, and then the fallback's loop runs made again on it.
