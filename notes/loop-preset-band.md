# Loop: a preset band must lock at every corner

Seen: band B1:B0 = 10 locks a 200 MHz reference at 0.89 V at tt, near the middle of the VCTRL
window, but the line bench at ss_hot shows that band never reaches 5 ns there (its shortest delay
is 5.6 ns), so a loop preset to it can't lock at ss_hot.

Cause: the bands are spread for range over all corners; the band whose lock point is central at tt
sits past the window's end at the slow corner.

Fix: the loop bench presets band 01, which reaches 5 ns at all three corners (lock at 0.69 V at tt,
0.87 V at ss_hot, 0.58 V at ff_cold by the line bench). Choosing the band at start-up is the band
search's work in the logic, which is not built yet.
