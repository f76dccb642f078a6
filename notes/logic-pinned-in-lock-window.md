# Logic: a band pinned short of one period inside the lock code's window is taken as locked

Seen: `signoff sim signoff/odtap.toml logic --corner tt`, with the model's parameters measured by
the model bench at 38060e0 (tests/cases/blocks_<corner>.json, `make model-cases`), fails one case
of 34: ss_hot:lock_175. At ss_hot and 175 MHz (T = 5.71 ns) the first pass starts band 00, parked
at 1000 (minimum delay 0.63 T); its delay grows towards its longest (0.94 T at the bottom of the
line's table, 0.46 V) and the case's run ends at 5.18 ns = 0.907 T, with the pump still pulling.
The tap code for 0.8 T < D < 8 T / 7 is 1100, the one-period code, so the lock detector counts it
as lock although the line is 0.53 ns short.

Cause: with P1 P3 P5 P7 sampled on P0's rise and a 50 % duty reference, the code changes only where
k D / 8 crosses a multiple of T / 2 (k = 1, 3, 5, 7); the nearest such delays around one period are
0.8 T and 8 T / 7, so no code tells 0.907 T from T. rtl/odtap_ctrl.sv's header says so ("What four
samples cannot tell"). The fastest-first first pass takes the fastest band parked at 1000 or 1100,
which is the band most likely to end at its longest delay short of T. Band 00 is the one that
does: its longest delay is only 1.50 (ss_hot), 1.71 (tt) and 1.83 (ff_cold) times its minimum,
against 1.87 to 2.69 for bands 01 to 11, and a start from 1000 may need 1.75 (from 4 T / 7).

Weighed (`python3 scripts/search_order.py` at e4d1d87, a static walk of each order on the same
measured tables from 150 to 200 MHz in 1 MHz steps):
- the first pass fastest first (as it was): at ss_hot band 00 from 160 to 200 MHz, pinned inside
  the one-period window from 160 to 186 MHz and locked under 0.5 V from 187 to 190 MHz (31 of 51
  references at fault);
- the first pass slowest first at 1000 with band 00 among them, then 1100 (this note's earlier
  way on): it mends 175 MHz only by 0.4 % (band 01 parks at 0.797 T, just under 1100's 0.8 T); from
  176 to 186 MHz band 01 parks at 1100 and band 00, the slowest band at 1000, ends pinned again
  (15 of 51 at fault);
- the bands at 1100 before those at 1000: band 10 locks above 1.2 V at ss_hot from 169 to 175 MHz
  (7 of 51 at fault).

Fix (rtl/odtap_ctrl.sv at 4bd076b): the first pass takes bands 11, 10, 01 parked at 1000 (slowest
first), then the bands parked at 1100 (fastest first), then band 00 parked at 1000; the second
pass (0000, slowest first) stays. The search is twelve steps of a band and a code; each band's
first start check records its code and a step whose band showed another code is passed over, so
each band is still started once at most and the worst count from reset stays 610 cycles plus the
slew. The header argues the order. On the measured tables from 150 to 200 MHz it takes band 11, 10
or 01 at tt (VCTRL at lock 0.69 to 0.91 V), band 01 at ss_hot (0.64 to 0.98 V) and band 11 at
ff_cold (0.68 to 0.85 V): none pinned, every lock inside the pump's window, at 2.33 to 4.26 MHz of
the model's loop bandwidth (the fastest-first pass's locks at ss_hot reach down to 0.78 MHz). The
logic bench's oracle (tests/logic/scenarios.py, expected_band) follows the same steps.

Run: `signoff sim signoff/odtap.toml logic --corner tt --out build/logic/tt` at 4bd076b:
failures = 0, cases = 34, reset_unknown_outputs = 0 (measured Blocks). Lock from reset release in
the lock cases: tt 0.84, 0.98, 1.10 us at 150, 175, 200 MHz (bands 11, 10, 01); ss_hot 1.48,
1.23, 1.52 us (band 01 at each); ff_cold 2.12, 0.72, 0.63 us (band 11 at each). The model bench,
`signoff sim signoff/odtap.toml model --corner tt --out build/model/tt` at c0ee083: lock_time_us
= 1.13 (200 MHz, band 01, 113 clk cycles; 0.89 with the first pass fastest first, in the results
table's run at f0b5697) and lock_time_150_us = 0.88 (band 11), against a limit of 10 us.

What remains: four samples still cannot tell a line pinned inside 0.8 T to 8 T / 7 from lock.
Band 00 at 1000 is still started when no other step locks, and a band with less span than the
measured ones could pin from 1000; a band at 1100 with its minimum delay just under T locks above
1.2 V (at ss_hot from 213 to 219 MHz on these tables, with a start from over one period from 220
to 223 MHz), above the specification's 200 MHz. A lock-window sampler (one sampler clocked by P0
delayed by a fixed fraction of a period, sampling P8) would read a line short of one period by
more than that fraction apart from lock; it is not built.
