# Loop with the fallback pump: its phase error does not settle

## What was seen
benches/loop.sp with COMP = 0 and nothing else changed (`signoff sim signoff/odtap.toml loop
--corner C --at comp=0 --out build/loop-fallback/C` at 8ae081a, the deck's counts of 79 / 105 / 66
cycles at tt / ss_hot / ff_cold; schematic blocks, the line extracted from its layout; the run
folders kept as build/loop-fallback-deckcount/C) printed locked = 1 at every corner, with
spe_ps 5.547 / 9.543 / 1.761, pp_error_ps 1.359 / 0.860 / 1.762 and dv_cycle_mv
0.0166 / 0.0155 / 0.0405. But the phase error was still moving when each run ended (from the
runs' loop.txt, P8 against the next P0 as benches/loop_post.py tracks them):
- tt: after the pull-in it reaches its least, 1.22 ps, at edge 35 and then rises for the rest of
  the run, 0.05 ps a cycle at the end (6.14 ps at the last edge, 77), each step about 0.975 of the
  one before (a time constant of about 39 cycles, some 2 ps still to come by that fit);
- ss_hot: least 4.59 ps at edge 42, then rising, 0.034 ps a cycle at the end (9.93 ps at edge 103;
  about 40 cycles, some 1.3 ps to come);
- ff_cold: an undershoot to -3.26 ps at edge 30, then rising, 0.027 ps a cycle at the end (2.27 ps
  at edge 64; about 17 cycles, some 0.45 ps to come).
By the loop bench's own settling definition (the phase error within 0.2 ps of the mean of the last
20 from edge k on) none of the three runs settles before its last edge; the compensated loop
settles from edge 54 / 80 / 41 on the same deck (benches/loop.sp's header), with tails of 7 / 11 /
3 cycles. `locked` is 1 only because its bounds (10 ps peak to peak, 1 mV a cycle) are wider than
this drift.

## Cause
Not measured: the loop run saves neither NB nor the fallback's diode node. The pull-in itself
decays as fast as the compensated loop's; what is slow is a second, slower rise of the error by a
few ps after it. The pump's header names a slow node of the fallback: NB, the common gate of the
main and replica sink units, is held by the NMOS diode MFN through a w = 1 um transmission gate,
and settles for about 12 reference cycles after COMP falls; in the loop the pump's reference
follows VCTRL through the line's IREF, so as VCTRL pulls in, the sink current follows the source
current only as fast as NB does, and the static error follows that.

## Fix tried: a fallback-only cycle count
The deck's `.param ncyc` set by `--at ncyc=N` for the fallback runs (make loop-fallback-C:
LOOP_FALLBACK_NCYC_C in the Makefile, 200 / 210 / 130 at tt / ss_hot / ff_cold, chosen from the fits
above so that the drift left would be under 0.2 ps some 25 edges before the end). The deck, its
start (VINIT, the 3 % start error) and the compensated bench are unchanged. It did not settle the
fallback loop (`make loop-fallback-C` at 9c9e8a4 / 21cca15, build/loop-fallback/C; docs/fallback_loop.md):
- ff_cold, 130 cycles: the rise does not decay, it grows, from 0.02 ps a cycle at edge 70 to
  0.09 ps a cycle at the last edge (4.51 ps at edge 128), with VCTRL falling and the core's current
  rising slowly; locked = 1 (pp_error_ps 1.145), spe_ps 3.850 (1.761 in the 66-cycle run);
- tt, 200 cycles: the error rises steadily to about 10 ps by edge 160 and then jumps from cycle
  to cycle (17.2, 4.6, 13.1 ps at edges 170, 180, 190): locked = 0 (pp_error_ps 10.55, dv_cycle_mv
  0.18), spe_ps 10.865; signoff sim exits 1 since lock_typical and lock_all are missed;
- ss_hot, 210 cycles: the error rises to 11.1 ps by edge 130, jumps from cycle to cycle (17.4,
  -8.7, -1.7, 10.2 ps at edges 140, 150, 160, 170), then falls 0.15 to 0.19 ps a cycle over the last
  edges: locked = 1 in the last 20 cycles (pp_error_ps 2.69), spe_ps 15.793 (9.543 in 105 cycles);
So the fallback loop's error is not a static phase error that a longer run would reach: it keeps
moving, faster the longer it runs, and at tt it leaves lock. The compensated loop (COMP = 1, the
default) is not affected.

## Open
The cause is not found: a fallback loop run that saves NB, the fallback diode's node NF, the
amplifier's output X (cut from NB by the COMP gate at COMP = 0) and VREP would show which node
moves. Until then the fallback loop's figures are the judged mean of a moving error.
