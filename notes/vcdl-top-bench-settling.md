# The line at the window's top: the first edges of a static run are not settled

**Seen.** A first version of the drawn line's bench (benches/line_top.sp, VCTRL held at VCTRL_HI,
three reference edges a run, the second edge's delay taken and the third's required within 0.1 ps
of it) would have failed in band 01 at tt: the second edge's delay lay 0.19 ps under the third's.
Runs of six edges at VCTRL_HI (`signoff sim` of that deck with six edges, extracted line, run
folders build/run-explore-tt, build/run-explore2-tt and build/run-explore-ss, decks on the harness
of 541ebeb, not committed) gave, edge to edge, the delay's step:

| corner, band | 1->2 | 2->3 | 3->4 | 4->5 | 5->6 | ps |
|---|---|---|---|---|---|---|
| tt 00 | +1.93 | +0.06 | -0.07 | -0.09 | -0.09 | |
| tt 01 | +2.99 | +0.19 | -0.03 | -0.05 | -0.06 | |
| tt 10 | +2.13 | +0.42 | +0.04 | -0.01 | -0.02 | |
| tt 11 | +4.07 | +0.73 | +0.09 | +0.01 | +0.00 | |
| ss_hot 00 | +2.98 | +0.35 | -0.03 | -0.11 | -0.12 | |
| ss_hot 01 | +5.61 | +0.72 | +0.09 | -0.04 | -0.07 | |
| ss_hot 10 | +4.31 | +1.31 | +0.25 | +0.04 | -0.00 | |
| ss_hot 11 | +5.52 | +2.11 | +0.41 | +0.08 | +0.02 | |

**Cause.** With VCTRL static the run starts at the DC operating point, and the delay settles
from there over two to four reference periods: the step shrinks 3 to 6 times an edge (a time
constant of about 3 ns), slowest in the slow bands at ss_hot. That is near the bias's lag behind
VCTRL (the line bench's b<b>_bias_lag_ps, 1.9 ns or more), and the likely mechanism is the bias
nodes moving by the offset that the cells' switching adds to them (the line bench's bias-lag fit
takes the same offset as a free constant); the bias nodes were not recorded in these runs. In
band 00 (both band switches off) a slower drift of -0.07 to -0.12 ps an edge follows; it moves the
delay by about 0.003 % an edge and is not followed further here.

**Fix.** The runs at VCTRL_HI launch five edges and the post script takes the first edge after
the first whose next edge's delay lies within 0.1 ps of it (the second to the fourth here); a run
with none fails. The runs 50 mV lower launch three edges; their third edge serves only the check
that the delay there is longer (by 32 ps or more, against its 0.5 ps or less from settled).
