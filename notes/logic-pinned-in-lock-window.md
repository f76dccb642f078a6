# Logic: a band pinned short of one period inside the lock code's window is taken as locked

Seen: `signoff sim signoff/odtap.toml logic --corner tt`, with the model's parameters measured by
the model bench at 38060e0 (tests/cases/blocks_<corner>.json, `make model-cases`), fails one case
of 34: ss_hot:lock_175. At ss_hot and 175 MHz (T = 5.71 ns) the first pass starts band 00, parked
at 1000 (minimum delay 0.63 T); its delay grows towards its longest (0.94 T at the bottom of the
line's table, 0.46 V) and the case's run ends at 5.18 ns = 0.907 T, with the pump still pulling. The tap code for 0.8 T < D < 8 T / 7 is 1100,
the one-period code, so the lock detector counts it as lock although the line is 0.53 ns short.

Cause: with P1 P3 P5 P7 sampled on P0's rise and a 50 % duty reference, the code changes only where
k D / 8 crosses a multiple of T / 2 (k = 1, 3, 5, 7); the nearest such delays around one period are
0.8 T and 8 T / 7, so no code tells 0.907 T from T. rtl/odtap_ctrl.sv's header says so ("What four
samples cannot tell"). The fastest-first first pass takes the fastest band parked at 1000 or 1100,
which is the band most likely to end at its longest delay short of T.

Not mended here; the case stays in the bench and is listed as a miss in signoff/pending. Ways on:
(1) a first pass that takes the slowest band parked at 1000 (its minimum delay under 0.8 T, so it
cannot pin at its shortest delay, and it has the most delay above T), then the bands parked at 1100
(here band 01, parked at 1000 with 0.797 T, reaches 1.49 T);
(2) a lock-window sampler: one sampler clocked by P0 delayed by a fixed fraction of a period
sampling P8, so that a line short of one period by more than that fraction reads apart from lock.
