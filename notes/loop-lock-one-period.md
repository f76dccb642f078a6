# Loop: the lock flag did not prove a one-period lock

## What was seen
The loop bench at tt, started from band 11 with VCTRL at 0.5 V, settled with a line delay of
10.008 ns on the 5 ns reference (CLKOUT at 400 MHz), and the post script printed locked = 1,
spe 7.9 ps and duty 49.6%.

## Cause
The post script paired each P8 rising edge with the P0 rising edge nearest to it. A line that
settles at two periods (a harmonic lock), or one pinned at the end of its range with a steady
error, still gives a steady error against the nearest P0 edge, and VCTRL stands still, so both
settling conditions held and the flag read 1. The static phase error was measured against the
wrong edge in the same way.

## Fix
odtap/measure.py tracks each reference edge through the line: the line starts at rest, so the
k-th P8 rising edge is the k-th P0 rising edge after it crossed the line (the first included).
The line delay of edge k is t(P8_k) - t(P0_k); the phase error is t(P8_k) - t(P0_(k+1)), P8
against the next P0 edge at the detector's inputs. A lost or extra edge on either tap breaks the
count and raises, so the bench fails instead of pairing other edges. `locked` now also needs
every line delay of the 20 judged cycles within T/16 of one period, and the bench prints
`line_delay_periods`. Tests: tests/test_measure.py (edge lists of a one-period line, a line at
2.0016 periods and a line pinned at 0.8 T) and tests/test_loop_post.py (the same three as
synthetic waveforms through benches/loop_post.py: locked = 1, 0 and 0).
