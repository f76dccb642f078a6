# Logic: the second pass fastest first locked far below the pump's window, or on a pinned band

Seen: the logic bench was run (by hand, not committed) on Blocks built from the line bench's
per-band tables (line_table.csv of `signoff sim signoff/odtap.toml line` at tt, ss_hot and
ff_cold, VCTRL 0.5 to 1.2 V) with the pump at its nominal currents. At ff_cold and 150 MHz every
band parks at 0000 (minimum delays 0.31 T to 0.54 T), so the first pass starts none. The second
pass, then fastest first, started band 00 (longest delay 0.55 T: rejected after the settling count)
and then band 01, whose longest tabulated delay is 0.83 T: pinned there, the line showed the
one-period code and `lock_150` at ff_cold failed with the line 17 % short of one period. On the
same tables continued below 0.5 V (by extrapolation, for this check only) band 01 reaches one
period at about 0.3 V: that pass would lock far below the pump's window (0.5 to 1.2 V).

Cause: among bands parked at 0000 (minimum delay under 4 T / 7) the fastest that reaches one period
does so near the long-delay end of its range, and the faster bands started before it may end pinned
inside the one-period window (0.8 T to T), which four samples cannot tell from lock.

Fix: rtl/odtap_ctrl.sv's second pass goes slowest band first (11 down to 00) and starts only bands
parked at 0000. The slowest such band has the minimum delay nearest half a period (the start-up's
condition) and locks nearest the middle of its range: at ff_cold, 150 to 175 MHz, band 11 at 0.67
to 0.74 V. A slower band parked at 0000 has its minimum delay between 3.43 T and 4 T and grows to
4 T (1111), rejected. With the change the logic bench passes every case on the committed synthetic
tables and on the extrapolated line tables; on the line tables that stop at 0.5 V it fails two
cases at ss_hot (below).

What remains: at ss_hot the line's band 00 spans only 3.36 to 5.00 ns in the window, and near
200 MHz the first pass starts it (parked at 1000). On tables that stop at 0.5 V the model holds the
line there, pinned short of one period (0.87 T at 175 MHz), the search takes it, and `lock_175`
and `lock_200` at ss_hot fail. The model bench's tables are measured down to about 0.2 V, where
band 00 reaches one period just under 0.5 V. The four samples cannot tell a pinned line inside
0.8 T to T from a lock (rtl/odtap_ctrl.sv's header). A first pass slowest band first among the
bands parked at 1000 was weighed: on the same tables it moves that pinning from 175 to 182 MHz,
and its locks sit higher in VCTRL, where the line's gain is flatter and spreads more within a band
(on the extrapolated tables band 11 from 4.5 to 15 ns/V over the corners, so that no trim code
keeps its bandwidth inside 1.5 to 5 MHz); it was not taken.

Since then: the first pass was changed on the model bench's measured tables (the note "Logic: a
band pinned short of one period inside the lock code's window is taken as locked"): bands 11, 10,
01 parked at 1000 slowest first, then the bands at 1100 fastest first, then band 00 at 1000. The
bandwidth rows judge every band's lock points whatever the order; the locks that the new order
takes from 150 to 200 MHz lie at 2.33 to 4.26 MHz of the model's bandwidth at the three corners
(`python3 scripts/search_order.py` at e4d1d87).
