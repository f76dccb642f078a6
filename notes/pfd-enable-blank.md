# Detector: the retimed enable counted a P8 edge 0.41 ns after P0 and kicked the loop bench

Seen (`signoff sim signoff/odtap.toml loop --corner tt --at ncyc=16 --out build/loopstart-tt` on
914f5d4's detector, the loop bench's own start: VCTRL 0.03 V under the lock point, the line a
little over one period, PFDEN half a period after REF's first edge): the P0 edge at 6.79 ns took
EN, and P8's first edge, 0.41 ns after it (the first edge through a line at rest is the slowest),
came after enb had fallen (the retiming delay was 0.25 ns at tt): DN rose first and stayed high
4.6 ns until the next P0 edge, so the line went from 1.046 to 1.126 periods before the loop pulled
it back. The bench had been set for a first comparison of P8's edge against the P0 edge just
before it (UP first, 180 ps). At ff_cold the same start gave P8 0.18 ns after P0 against a 0.19 ns
retiming delay: no kick, by 10 ps.

Cause: a P8 edge just after the retiming P0 edge belongs to a line just over one period; pairing it
with the next P0 edge reads an error of nearly a whole period, of the wrong sign.

Fix (circuits/odtap_pfd.spice): two long-channel inverters between the enable flip-flop and the EN
inverter make the retiming delay a blanking time of 0.63 ns at tt, 0.88 ns at ss_hot and
0.48 ns at ff_cold (the pfd bench's en_delay_ps): a P8 edge inside it is not counted, and the next
P0 edge is, which pairs it rightly with the P8 edge after it. The detector then starts right for
any line delay from the blanking time to one period plus it; the logic's starts have a minimum
delay of 3.5 ns at least (far over the blanking time). The pfd bench's range points with FB
leading by 0.9 T (FB 0.5 ns after a REF edge) can no longer be started from EN's rise, so those
runs leave REF's second pulse out (skip = 1) and start FB's train two periods late; the figures
are the same as before to 0.01 %.

Later (the retiming re-applied on the detector of 174605e): this blank, l = 0.6, was too short for
ss_cold's start, whose first P8 edge came 0.95 ns after P0 and was counted; the blanking inverters
are now at l = 1.2 (notes/pfd-enable-blank-ss-cold.md), and the pfd bench's first-edge runs put FB
T/2 behind REF rather than 1.5 ns.
