# Detector: the enable flip-flop's clock load moved UP against DN by 0.55 ps

Seen (`signoff sim signoff/odtap.toml pfd --corner tt --out build/pfd-tt`, the working tree with
EN retimed on P0's edge, before the fix): updn_skew_ps -0.555 and updn_offset_ps 0.564, where the
detector had 0 and 0.

Cause: the enable flip-flop's clock buffer (two inverters) hung on ck_u, the UP half's clock, and
its copy on ck_d was the two inverters alone: eck carried the flip-flop's four clock gates and dck
nothing, so the second inverter's Miller load on the first differed between the halves, and ck_u
rose later than ck_d.

Fix (circuits/odtap_pfd.spice): a whole copy of the enable flip-flop on dck, its D tied high (the
state of the real one while EN is high, so that its nodes stand still as the real one's do), its
output into a copy of the EN inverter's input. The same run then gave updn_skew_ps 0 and
updn_offset_ps -0.00008 (the figures in the header's table).

Also met on the way: with EN retimed, the bench's first REF edge (at which EN is taken) is not
counted, so the first pair of edges that the linearity runs timed (their second cycle) became the
first counted one, and t_rst_ps read 214.66 instead of 211.54 (the first pulse after enabling
differs from the steady one). benches/pfd.sp now delays FB's train by one period and times the
second counted pair, one period later than before (runs 1 and 4 one period longer): the
measurement is the one made before, on the same cycle of the detector's history.
