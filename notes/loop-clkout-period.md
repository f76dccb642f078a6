# Loop: one of CLKOUT's four periods is short

## What was seen
At tt CLKOUT's periods repeat 1255, 1252, 1257, 1236 ps (a quarter period is 1250 ps).

## Cause
The output buffer inverts, so CLKOUT rises on the combiner's reset edges, the rising edges of P1,
P3, P5 and P7, and its periods are P1->P3, P3->P5, P5->P7 and P7->P1' (P1' of the next reference
edge). Followed edge by edge in the loop bench (reader figures hop01_dev_ps, hop_dev_max_ps,
chan_spread_ps; `signoff sim signoff/odtap.toml loop --corner tt` at 098746a, equal tap loads):
- the four combiner-and-buffer channels (odd tap rise to CLKOUT rise) agree within 0.02 ps
  (431.05 ps each), so neither the combiner nor the buffer is the cause;
- the line's eight hops are 621.5, 627.3, 627.2, 625.9, 626.2, 628.2, 627.8, 621.2 ps: the first
  (P0->P1) and the last (P7->P8) are 4.2 and 4.5 ps short of the mean (625.7 ps). The same two
  were short before the tap loads were made equal (3.1 and 5.0 ps), so the loads are not the
  cause;
- the wrap period P7->P1' holds both short hops and the static phase error with a minus sign:
  P7->P1' - T/4 = (h1 - h) + (h8 - h) + (2h - T/4) - spe = -4.2 - 4.5 + 1.3 - 5.3 = -12.6 ps,
  the printed period_dev_ps (-12.64 ps). At ff_cold the end hops are 6.0 and 6.8 ps short and
  period_dev_ps is -14.8; at ss_hot they are 1.0 and 1.2 ps short and the rest of its -14.3 ps is
  the phase error, still settling at the end of that run.
The two end hops are the two cells whose rising edge crosses the line together with another
cell's: cell 1 switches with the dummy cell 9 (P8 and P0 of the next edge coincide at lock) and
cell 8 with the input stage, cell 0 (REF -> P0 takes 614 ps against the cells' 625.7 ps). All
ten cells hang on the same bias lines VBP and VBN, whose only capacitance is their wiring (20 fF
each) and the starving devices' gates, so each switching cell kicks them, and two at once kick
them twice. Open-loop scratch runs of the loop deck at tt (a copy of the signoff run folder on the
netlist of aa0be64, VCTRL held at 0.72236 V by a source, 12 cycles, the last 4 edges followed):
- VCTRL held, nothing else changed: hops 621.5, 627.5, 627.3, 626.0, 626.4, 628.4, 627.9,
  621.3 ps, the closed loop's to 0.2 ps, so the pump's pulses on VCTRL are not the cause;
- VCTRL held and 2 pF from VBP to VDD and from VBN to VSS: the first and last hops are 1.2 and
  1.1 ps short of the mean, and no hop is more than 0.62 ps long;
- VCTRL held and 0.5 pF on each: 2.5 and 2.45 ps short;
- VCTRL held and the dummy cell 9 replaced by its input gates (so nothing switches with cell 1):
  the first hop is 0.7 ps long of the mean, the last still 5.4 ps short (cell 0 still switches
  with cell 8).

## Fix
Made at 556569f: odtap_vcdl decouples VBN to VSS with a MOS capacitor of about 2 pF (nfet_01v8
5/1, m = 53; its header gives the sizing runs: VBN carries most of the effect, and a capacitor on
VBP would delay both bias lines). The line's answer to VCTRL lags more (the line bench's
b1_bias_lag_ps 1870 against 1365 at tt) and its range is unchanged to 1 %:
`signoff sim signoff/odtap.toml line --corner C` at 556569f gave f_low_mhz 330.7 / 278.1 / 433.2,
f_high_mhz 1405.2 / 1095.3 / 1788.4 and band_overlap_pct 43.3 / 24.7 / 54.8 at tt / ss_hot /
ff_cold (at 9f7e2db: 327.7 / 276.3 / 433.3, 1405.2 / 1095.7 / 1788.7, 43.5 / 25.8 / 54.8).
The loop bench, `signoff sim signoff/odtap.toml loop --corner C` at 556569f:

| corner | period_dev_ps | before (f0b5697) | spe_ps | ref_spur_dbc | locked, line_delay_periods, tap_code |
|---|---|---|---|---|---|
| tt | -7.24 | -12.7 | 5.18 | -43.6 | 1, 1.0010, 12 |
| ss_hot | -4.05 | -14.3 | 3.87 | -48.3 | 1, 1.0008, 12 |
| ff_cold | -6.84 | -14.8 | 3.12 | -44.7 | 1, 1.0006, 12 |

The end hops are still 1.7 (tt), 0.5 (ss_hot) and 2.2 ps (ff_cold) short of the mean
(hop01_dev_ps); the rest of period_dev_ps is the static phase error. The combiner's channels
are equal, so nothing there is to be mended.

## Before the fix
Not made here: the bias lines are inside odtap_vcdl, which this work did not change. Decoupling
VBP to VDD and VBN to VSS (2 pF each in the run above) takes about 3 ps out of each end hop, so
about 6.5 ps out of period_dev_ps. The bias diodes' transconductance (about 1.3 mS, estimated as
2 I / Vov at about 130 uA) against 2 pF puts that pole near 100 MHz, far above the loop's 4 MHz.
A closed-loop scratch run at tt (the signoff run folder of the loop bench at 098746a, 120 cycles,
with 2 pF from VBP to VDD and from VBN to VSS added) gave locked 1, line_delay_periods 1.0010,
spe_ps 4.99, period_dev_ps -5.86 (from -12.64), duty_pct 49.99, ref_spur_dbc -44.81 (from
-38.85), hops 624.6, 626.1, 626.1, 625.7, 625.6, 626.1, 626.2, 624.5 ps. Only tt was run so. The
combiner's channels are equal, so nothing there is to be mended.
