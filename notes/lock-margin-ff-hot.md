# Lock margin: at ff_hot no band locks inside the held window from 150 to 155 MHz

Seen: the model bench at ff_hot (`signoff sim signoff/odtap.toml model --corner ff_hot --out
/work/runs/margin/model-ff_hot` at 82989f7; blocks: schematic with the drawn line extracted; the
model) printed lock_margin_mv = -21.85 at lock_margin_ref_mhz = 150, band 11, to the held
window's bottom (lock_margin_edge_v = 0.5932, lock_margin_at_top = 0), with
lock_margin_unlocked_refs = 5 (150.0 to 154.4 MHz of the 36 references; the bisection puts the
change at 155.22 MHz) and the search taking band 11 at the other 31. The bench then failed at the
logic's lock at 150 MHz (search_fail after 729 cycles of the logic's clock), as the static search
says it must: at 150 MHz it starts band 11 (lock point 0.5713 V) and band 10 (0.4605 V), both under
the held window 0.5932..1.2000 V, then band 01 (pinned short of one period) and band 00 (short of
0.8 T), and locks none. The cross-check of the static search's band against the logic's did not
run there: the logic's run at 150 MHz fails first.

Cause: the line is too fast at ff_hot for the lowest references. Band 11's delay at the held
window's bottom is 6.441 ns, under the 6.667 ns of 150 MHz (its range 3.786 to 7.993 ns over the
table; at tt 4.786 to 12.763 ns, and 11.147 ns at tt's window bottom). LO's falling threshold is
higher too: 0.5932 V at ff_hot against 0.5615 V at tt (the same run's vwin deck and the tt run
below); under tt's threshold band 11 would lock at 150 MHz, 9.8 mV inside.

Fix: not in this change. The line's slowest band needs 6.67 ns or more at the held window's bottom
at ff_hot (or the window's bottom must come down by 22 mV or more there). lock_margin_mv is the
figure that shows it: it reaches 0 when the lowest reference locks at the window's bottom, and
the design aims for 20 mV or more at every corner.

For comparison, at tt (`signoff sim signoff/odtap.toml model --corner tt --out
/work/runs/margin/model-tt` at 82989f7): lock_margin_mv = 204.63 at 187.494 MHz, band 01, to the
bottom (0.5615 V), every reference locked, search_band_150/175/200 = 3 / 2 / 1, the logic's bands.
On the committed cases (tests/cases/blocks_<corner>.json, odtap.search.lock_margin over the model
bench's PERIODS, not a bench run): tt 204.63 mV, ss_hot 18.34 mV at 192.12 MHz (band 01, to the
top, 1.1445 V: under the 20 mV aim, just before band 00 takes over at 192.12 MHz; at the 36
periods alone 40.71 mV at 190.91 MHz), ff_cold 124.48 mV at 150 MHz (band 11, to the bottom).
Those figures measured the top margin to HI's falling threshold. The margin now counts to the edge at
which a taken lock is dropped, HI's rising threshold at the top (odtap.search.hold_window): on the
same cases ss_hot gives 28.03 mV at 192.12 MHz (50.41 at the 36 periods alone); tt and ff_cold are
unchanged (their least is at the bottom).
