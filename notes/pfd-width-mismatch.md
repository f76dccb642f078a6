# odtap_pfd: UP and DN widths over mismatch

## What was seen
At equal inputs the pump integrates the difference of the UP and DN widths, so the detector's own
mismatch is a static phase error. With the sizes before 174605e, tdn - tup over 20 mismatch samples
at tt was 6.37 ps sigma with REF and FB from one kit buffer (8.4 ps in the pump bench, where each
input has its own buffer), against the 2 ps aimed for.

## Cause
Each device that times one output's edge alone moves that output's width: the set edge (REF
rising: tap-load nfet, clock driver pfet, the slave's ck nfet, Q buffer pfet, inverter b nfet,
output pfet) and the reset edge (the slave's rstb pull-up, Q buffer nfet, inverter b pfet, output
nfet). Every one of them was at or near the least width. The reset gate, the reset-path delay, the
master and EN act on both outputs at once or off the edge and add nothing (under 0.1 ps each).

Shares of the tdn - tup sigma at tt, from samples in which only one group keeps its mismatch
(scratch decks: the pfd bench's loads, REF and FB from one kit buffer, 20 seeds, the second
reference cycle; the rest of the devices at mult = 1e6, which the kit's mismatch divides by):
- the tap-load inverters alone: 3.08 ps (before), 2.99 ps (after). The tap-load inverter's share
  grows with its load, the clock driver: 2.62, 3.08 and 3.93 ps with 1.26, 2.52 and 5.04 um of
  clock driver gate. It is about 2 ps with no load at all, which is the 2 ps aimed for by itself.
- the output chain (Q buffer, inverter b, gate, output inverters): 2.66 ps at twice the former
  widths, 1.91 ps at three times.
- the slave and the clock driver: 1.19 ps with twice the former widths.
- all devices: 6.37 ps before, 4.41 ps at twice the widths, 3.59 ps as built (174605e).
A single-device gate-offset run (20 mV, no mismatch) ranks the same devices; the root sum of
(sensitivity x vth0 sigma) is 3.0 ps, half of the whole draw, because the kit also draws voff
(nfet), nfactor (pfet) and toxe per device.

## Fix
174605e: the output chain three times its widths (Q buffer 2.52/5.04, inverter 1.95/3.9, gate n 1.26
/ p 3.9, output inverters 1.95/3.9), the slave's rstb pull-up 5.04 and its stack 2.6, the clock
driver skewed (n 0.42, p 2.1: its nfet acts only on the falling edge) and the reset NAND3 1.5 times
(nfets 2.52, 5.04; ndl's pfet 4.5) for the heavier rstb. tdn - tup: 3.59 ps sigma at tt (20 samples,
one driver; 5.26 ps at ss_hot, from 9.31); what is left is the tap-load inverter (2.99 ps) and the
output chain (1.91 ps).

Cost (pfd bench, tt / ss_hot / ff_cold, before at b4b4558 -> after at 174605e):
- t_rst_ps 211.5 / 284.2 / 161.7 -> 214.2 / 278.8 / 168.5
- gain_lin_pct 2.32 / 2.29 / 2.32 -> 1.20 / 1.21 / 0.88
- range_err_pct 0.46 / 0.83 / 0.38 -> 0.49 / 1.88 / 0.38 (range_ok 1 at all three)
- upb_skew_ps 2.19 / 5.91 / -4.76 -> -3.38 / -3.93 / -3.15
- power_uw 140.1 / 130.2 / 151.5 -> 216.9 / 202.6 / 233.7
- REF to UP (ref_up_ps) 231.5 at tt before (scratch deck) -> 198.5 / 263.9 / 151.5
- fdet_ok, en_hold_ok, en_first_ok 1 at all three, before and after.
- EN: x arms 17 to 19 ps later after EN rises (N9's gate is twice as wide) and REF reaches ck 2 to
  4 ps sooner, so both ends of EN's window after REF move about 20 ps earlier (scratch runs, no
  mismatch), against the 0.45 to 3.5 ns window of the logic's constraints.
- The closed loop at tt (`signoff sim signoff/odtap.toml loop --corner tt -j 1` at 174605e):
  locked 1, spe_ps 1.699 (2.281 before), duty_pct 50.032, power_mw 4.3543 (4.277), ref_spur_dbc
  -48.32 (-47.32). The agreement bench at tt (`... agreement --corner tt -j 1`): model_agreement
  4.78 % (19.12 in the CI run at 851ef11, before a91f488 and this change). ss_hot and ff_cold not
  re-run.

## Not done
The 2 ps needs the tap-load inverter to change, and its size is every tap consumer's input (the
combiner, the tap samplers, the dummies): changing it moves the line's tap loads, range and
spacing, which this change does not touch. With the tap-load inverter at four times its area (2.6/5.2,
the rest as built) its share is 1.73 ps (scratch), so the whole would be near 2.8 ps: the output
chain would have to grow as well.
The pfd bench over 20 samples at tt (`signoff sim signoff/odtap.toml pfd --corner tt --samples 20
-j 1` at 174605e; REF and FB from their own kit buffers, whose mismatch is in): updn_width_ps sigma
4.63 ps; not run at the sizes before.
The pump bench over 20 samples at tt (`signoff sim signoff/odtap.toml pump --corner tt --samples 20
-j 2` at 174605e): tdn_ps - tup_ps sigma 6.55 ps (8.37 in a run at an older commit); about 5.5 ps
of it, root-sum-square, is the two kit buffers that drive REF and FB there, which are not the
design's. Its samples do not print spe_comp_dyn_ps yet.
Not run on these sizes: the loop at ss_hot and ff_cold, the model's rows, the pump bench at ss_hot.
