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
Made in odtap_vcdl at 556569f: XDCN, a MOS capacitor of 53 units of nfet_01v8 5/1 (265 um2 of
gate, gate on VBN, drain, source and body at VSS), 1.95 to 2.12 pF over the window and the
corners; nothing on VBP. The block's header gives the reasons; in short:
- Open-loop scratch runs like those above (the loop deck at tt on the netlist of 9f7e2db, VCTRL
  held at 0.72236 V, 12 cycles, the last 4 edges followed), with units of the kit's MOS capacitors
  in place of ideal ones, n on VBN (38 fF each) and p on VBP (pfet_01v8_lvt at VDD, 33 fF each):
  end hops short by 3.98/4.16 ps with n = p = 1; 2.11/2.06 with n = 27 alone; 3.45/3.90 with p = 27
  alone; 1.69/1.68 with 27 on each; 1.67/1.63 with n = 53 alone; 1.48/1.45 with n = 80 alone;
  1.12/1.07 with 53 on each. VBN carries most of the effect, and a capacitor on VBN delays VBN
  alone, while one on VBP delays both lines (VBN follows VBP through MPM).
- The price is the bias's lag behind VCTRL. Scratch AC analysis of the block (REF held low):
  VBN's pole at tt, VCTRL 0.72 V, is 82.6 MHz without the capacitor and 41.7 MHz with it (26.2 MHz
  at the least, ss_hot at 0.50 V), 11.6 times the line bench's bandwidth estimate or more at every
  lock point. The earlier estimate of this note (about 100 MHz with 2 pF) was wrong: the diodes'
  transconductance is nearer 0.5 to 0.7 mS than 1.3 mS (the slope of the line bench's DC sweep), and the starving gates already put about
  0.7 pF on each line. With 2 pF on each line the AC lag would be 5.16 ns against 3.01 ns with
  2 pF on VBN alone (1.92 ns with none).
- The residue falls about as 1/(C0 + C), so more buys little; 2 pF on VBN is about the most that
  the line bench's VCTRL ramp still carries through the window's bottom at ss_hot (5 mV to spare
  there after the change, 41 mV before).

Runs at 556569f (clean), against the same benches without the capacitor:
- `signoff sim signoff/odtap.toml line --corner C --out build/line/C` (before: the same with
  `--out build/line_before/C` at 9f7e2db): f_low_mhz 327.74 -> 330.74 (tt), 276.27 -> 278.05
  (ss_hot), 433.28 -> 433.17 (ff_cold); f_high_mhz 1405.24 -> 1405.19, 1095.71 -> 1095.32,
  1788.69 -> 1788.42; band_overlap_pct 43.5 -> 43.3, 25.8 -> 24.7, 54.8 -> 54.8; the bias lag
  (b0..b3_bias_lag_ps) 1325-1365 -> 1850-1885 ps, 1395-1465 -> 1880-1945 ps, 1165-1180 ->
  1695-1715 ps; tap_spacing_dev_ps 2.84 -> 1.01, 1.22 -> 0.69, 6.12 -> 2.07.
- `signoff sim signoff/odtap.toml loop --corner C --out build/loop/C`, tt / ss_hot / ff_cold:
  locked 1 / 1 / 1, line_delay_periods 1.0010 / 1.0008 / 1.0006, spe_ps 5.179 / 3.866 / 3.118,
  period_dev_ps -7.24 / -4.05 / -6.84 (-12.64 at tt, about -14.3 and -14.8 before), duty_pct
  49.988 / 50.161 / 50.048, power_mw 2.8347 / 3.1793 / 2.8747, ref_spur_dbc -43.55 / -48.28 /
  -44.67 (-38.76 / -46.17 / -38.08 at f0b5697), hop01_dev_ps -1.69 / -0.54 / -2.24, tap_code
  12 / 12 / 12. The static phase error rose by 0.94 ps at ff_cold and fell slightly at tt and
  ss_hot.
- `signoff sim signoff/odtap.toml agreement --corner C --out build/agree/C`: step_error_pct 9.99
  (tt), 12.01 (ss_hot), 44.55 (ff_cold), against 15.32, 14.74, 24.41 at f0b5697; at ff_cold the
  transistor loop's time constant grew from 58.6 to 83.6 ns (the note "Model agreement: the
  transistor loop's step response is not the model's exponential" has the runs). Those runs
  step the loop in loop.sp's band 01; the bench now steps it in the band that the logic locks
  (band 11 at ff_cold), where it gives 11.0 % at ed14e90.

What is left of period_dev_ps at tt is mostly the static phase error (5.2 ps) and the end hops'
residue (1.7 ps each, the part that VBP's kicks and the rest of VBN's leave). Not run: the pump,
tap-sampler and model benches (the model's figures of the agreement runs are in the note named
above), and the mismatch and jitter benches, which do not exist yet.
