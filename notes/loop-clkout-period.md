# Loop: one of CLKOUT's four periods is short

## What was seen
At tt CLKOUT's periods repeat 1255, 1252, 1257, 1236 ps (a quarter period is 1250 ps).

## Cause
The output buffer inverts, so CLKOUT rises on the combiner's reset edges, the rising edges of P1,
P3, P5 and P7, and its periods are P1->P3, P3->P5, P5->P7 and P7->P1' (P1' of the next reference
edge). Followed edge by edge in the loop bench at tt (reader figures hop01_dev_ps, hop_dev_max_ps,
chan_spread_ps), with equal tap loads:
- the four combiner-and-buffer channels (odd tap rise to CLKOUT rise) agree within 0.03 ps
  (431.5 ps each), so neither the combiner nor the P0 path of the buffer is the cause;
- the line's eight hops are 621.3, 627.3, 627.1, 625.8, 626.2, 628.2, 627.7, 621.1 ps: the first
  (P0->P1) and the last (P7->P8) are 4.3 and 4.5 ps short of the mean (625.6 ps). The same two were
  short before the tap loads were made equal (3.1 and 5.0 ps), so the loads are not the cause;
- the wrap period P7->P1' holds both short hops and the static phase error with a minus sign:
  P7->P1' - T/4 = (h1 - h) + (h8 - h) + (2h - T/4) - spe = -4.3 - 4.5 + 1.2 - 4.6 = -12.3 ps,
  the printed period_dev_ps (-12.27 ps; -13.85 ps before the loads were made equal, when the phase
  error was 7.75 ps).
The two end hops are the two cells whose rising edge crosses the line together with another
cell's: cell 1 switches with the dummy cell 9 (P8 and P0 of the next edge coincide at lock) and
cell 8 with the input stage, cell 0. All ten cells hang on the same bias lines VBP and VBN, so a
guess is that the bias kicks of two cells switching at once speed those two hops; the input stage
itself (REF -> P0) takes 613.5 ps against the cells' 625.6 ps. This was not confirmed by a run.

## Fix
Not made: the short hops are inside odtap_vcdl, whose bias and cells this work did not change.
The static phase error's share went down with the equal tap loads (-4.6 ps, from -7.75 ps), and
period_dev_ps went from -13.85 to -12.27 ps. The combiner's channels are equal, so nothing there
is to be mended. The bias-kick guess is tested by open-loop runs of the loop deck with VCTRL held
by a source: as it is, with 2 pF on each of VBP and VBN, and with the dummy cell 9 replaced by its
input gates (odtap_vcdl's header takes the result).
