# Detector: the retimed enable's blank at l = 0.6 counted the loop bench's first P8 edge at ss_cold

**Seen.** With EN retimed on P0's edge and the history's blank (two inverters 0.42 / 0.42 at
l = 0.6 between the enable flip-flop and the EN inverter) on the present detector (the sizes of
174605e), the loop bench's own start at ss_cold (`signoff sim signoff/odtap.toml loop --corner
ss_cold --at ncyc=16`, the working tree before 778e052; VCTRL 0.86 V, band 00, trim 7, the line a
little over one period, PFDEN's source at 3.5 ns): the P0 edge at 6.85 ns took EN, P8's first edge
came 0.95 ns after it (the first edge through a line at rest is the slowest), after enb had
fallen, and was counted: DN rose at 8.20 ns and stayed high 4.2 ns, to the next P0 edge; the line
went from 1.05 to 1.11 periods and VCTRL from 0.860 to 0.807 V before the loop pulled it back. At
tt, ss_hot and ff_cold the same start put P8 0.26, 0.51 and 0.22 ns after P0, inside that blank
(0.62, 0.87 and 0.46 ns, the pfd bench's en_delay_ps); ss_cold's blank was not run at l = 0.6, and
at l = 0.9 it was 1.12 ns, 0.17 ns over the 0.95 ns edge.

**Cause.** The blank was sized in the history against ss_hot's start (0.83 ns then, 45 ps of
margin), not against ss_cold, where the cold line at rest is slowest; a P8 edge just after the
retiming P0 edge belongs to a line just over one period, and pairing it with the next P0 edge reads
an error of nearly a whole period, of the wrong sign.

**Fix.** The blanking inverters at l = 1.2 (circuits/odtap_pfd.spice, Enable): en_delay_ps 1202 /
1791 / 856 / 1474 / 1058 at tt / ss_hot / ff_cold / ss_cold / ff_hot, and en_arm_ps (P8 counted
after it) 1334 / 1950 / 966 / 1667 / 1150; the loop bench's start is then blanked at every corner
and the logic's starts keep 2.2 ns or more (the header's margins). The pfd bench's first-edge runs
now put FB T/2 behind REF (the least lag that the logic starts a band with), since the longest
blank (ss_hot, 1.95 ns to armed) would have taken FB's former 1.5 ns lag for a blanked edge, and a
run with FB 0.2 ns late checks the blank itself (en_blank_ok).
