# Logic: the harmonic-start case never started a band, and no case reached the tracking time-out

Seen: with the RTL's state logged each cycle (a copy of the logic bench at 5b977d0, on the measured
tests/cases/blocks_<corner>.json), the case harmonic_start put a band override at a reference where
the band's minimum delay lay between 1.1 T and 1.9 T. At every corner the band parked at 0100, the
start check (state REL) rejected it, PFDEN never rose and the tracking never saw 1010: the case
passed without testing the guard while tracking, and the planted fault (1010 taken as lock) was
caught by harmonic_jump alone. No case reached TRACK_CYC either: out_of_band_above ends every band
at the start check.

Cause: the case's reference was chosen for a line that grows to two periods, not for a band that
passes the start check; no case made the code move for long enough without holding one code.

Fix (tests/logic/cocotb_ctrl.py, tests/logic/scenarios.py):
- harmonic_start_check keeps the old reference and now asserts what it reaches: the parked code is
  none of the start codes and PFDEN never rises.
- harmonic_start (new) parks a band at 1100 with its minimum delay x T, x from 1.08 to 1.125
  (T < D_min < 8 T / 7), by override: band 11 at 228 MHz (tt), 167 MHz (ss_hot), 310 MHz (ff_cold),
  x = 1.09. It logs and asserts that the start check read 1100, PFDEN rose, the logic's own code
  (FLAGS, read every cycle) was 1010 while tracking (123 to 125 of 133 tracking cycles), the line
  reached 2 T, the band failed alone and locked never rose. With the planted fault applied it fails
  at every corner ("locked rose on a start towards two periods").
- track_timeout (new): band 00 by override, T0 its longest delay over 0.8, the reference's period
  stepped between T0 (1 + 2 %) and T0 (1 - 2 %) every ten cycles, so the pinned line's code moves
  between 1000 and 1100 (runs of 10 to 20 cycles). It asserts PFDEN high TRACK_CYC + 1 = 256
  cycles (the time-out and the step's end stage), runs of 1100 under LOCK_CYC and of other codes
  under SETTLE_CYC, the band failed, locked never rose.

Figures: `make logic` at 289605a (build/logic, the model on the measured blocks).

A start over T needs the first comparison's error (2 - x) T under T - t_rst: the first choice of
reference (band 00 at 333 MHz, tt, x = 1.07) slipped a period at once and was held at its minimum
delay, taken as lock (the note "Logic: a band parked just over one period slips a period at its
first comparison"); the scenario now keeps 3 % clear of that.
