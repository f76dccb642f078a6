# Sampler bench: the two-period case missed D = 2T

**Seen.** At tt the two-period run, band 11 with VCTRL at 0 V and the reference period set to
half the line delay of the 200 MHz run at the same setting (12.708 ns, so T = 6.354 ns), gave
D = 13.037 ns, D/T = 2.05, not 2.

**Cause.** At the line's slowest setting the delay depends on the reference period: with a
longer period each cell's nodes settle further between edges, and the edges start from
different levels. A period from another run's D does not make D = 2T.

**Fix.** The bench repeats the two-period run once with T = half the D that it has just measured
when |D/T - 2| >= 0.01; at tt that gave T = 6.518 ns and D/T = 1.998. The case is taken at the
period that the line sets, not at 200 MHz, because at ff_cold no setting of the line reaches
D = 10 ns (its longest D in the window is about 9 ns, by the line bench); the code depends on
D/T alone.
