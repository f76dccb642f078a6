# range_low at ff_hot over the held window: 621 MHz, over the 600 MHz that the row allows

**Seen.** With range_low, range_high and band_overlap counted over the window that the logic
holds (the line bench measures the window detector's thresholds in its own run), the line bench
at ff_hot (ff, 1.89 V, 125 C) gives f_low_mhz 621.46 MHz: the row range_low (at most 600 MHz)
is missed there. Over the pump's window 0.50..1.20 V the same run gives 539.86 MHz
(f_low_pump_mhz), which would meet it. range_high (1422.05 MHz) and band_overlap (51.8 %) are met
at ff_hot, and all three rows at tt, ss_hot and ff_cold (`signoff sim signoff/odtap.toml line
--corner C` on this branch, run folders /work/runs/linebench/fin-line-<corner>).

**Cause.** The held window's bottom is odtap_vwin's LO falling threshold, and at ff_hot it lies
at 0.593 V (0.5616 V at tt, 0.5635 at ss_hot, 0.5635 at ff_cold, in the same runs): about 30 mV
higher. The line is fastest at ff_hot, and band 11's delay at 0.593 V is 6.44 ns (4 / 621.46 MHz),
short of the 6.67 ns that 600 MHz needs; the band reaches it only between 0.50 and 0.571 V (its line_table.csv there),
which the logic does not hold at ff_hot.

**Fix.** Not made here: the bench counts what the logic holds, as the specification's range row
asks. Either LO's threshold at ff_hot comes down to where band 11 reaches 6.67 ns (under about
0.57 V; circuits/odtap_vwin.spice), or the line reaches 600 MHz higher in the window at ff_hot
(more band capacitance, which the line's redesign adds).
