# Window detector: its thresholds move with the bias current, the nfet and the temperature

**Seen.** odtap_vwin's header gave fixed thresholds near 0.56 and 1.14 V at every corner. Over
process (tt, ss, ff, sf, fs), -40 / 27 / 125 C and 1.71 / 1.8 / 1.89 V (`make vwin-pvt`: the vwin
bench at 45 points, runs at 40c1115 and d78978f; the page "The window detector and the pump's
static window over process, temperature and supply" has every point and the commands) they span:

| figure | least | at | greatest | at |
|---|---|---|---|---|
| vlo_fall_v (the held window's bottom) | 0.5375 | sf, -40 C, 1.71 V | 0.5953 | fs, 125 C, 1.89 V |
| vlo_rise_v | 0.5476 | sf, -40 C, 1.71 V | 0.6080 | fs, 125 C, 1.89 V |
| vhi_fall_v (the held window's top) | 1.0936 | sf, -40 C, 1.8 V | 1.2066 | fs, 125 C, 1.89 V |
| vhi_rise_v | 1.1028 | sf, -40 C, 1.71 V | 1.2177 | fs, 125 C, 1.89 V |
| ibias_ua (odtap_bias's IBCP) | 6.93 | ss, -40 C, 1.71 V | 15.80 | ff, 125 C, 1.89 V |

At the five locked corners vlo_fall_v is 0.5615 / 0.5636 / 0.5635 / 0.5580 / 0.5932 V and
vhi_fall_v 1.1404 / 1.1445 / 1.1453 / 1.1345 / 1.2038 V (tt / ss_hot / ff_cold / ss_cold /
ff_hot): four corners within 6 mV (LO) and 11 mV (HI), ff_hot 32 and 63 mV above tt. The supply
moves a threshold by 3.1 mV or less from 1.71 to 1.89 V, except at ff and fs with 125 C (up to
8.2 mV).

**Cause.** The thresholds are taps of a VGS multiplier: fixed resistor ratios times VGS of the
nfet MS, which runs at IBCP / 2 less the string's 1.5 uA. Hand decks outside the project (the
reference's taps at DC, VCTRL at 0.85 V, with IBCP and with an ideal 10 uA on IBIAS, at every
point) split each move of LDN (LO's falling tap) into the nfet with the temperature at a fixed
current, and the bias current:

| point | IBCP (uA) | nfet and temperature at 10 uA (mV) | bias current (mV) | LDN against tt (mV) |
|---|---|---|---|---|
| ss, 125 C, 1.71 V (ss_hot) | 10.40 | -2.6 | +4.9 | +2.0 |
| ff, -40 C, 1.89 V (ff_cold) | 10.22 | +0.1 | +2.1 | +1.9 |
| ss, -40 C, 1.71 V (ss_cold) | 6.93 | +29.2 | -32.2 | -3.3 |
| ff, 125 C, 1.89 V (ff_hot) | 15.80 | -32.5 | +64.3 | +31.4 |
| sf, 27 C, 1.8 V | 10.03 | -20.2 | +0.3 | -20.3 |
| fs, 27 C, 1.8 V | 10.05 | +20.2 | +0.5 | +20.4 |
| sf, -40 C, 1.71 V | 8.19 | -5.3 | -17.8 | -23.4 |
| fs, 125 C, 1.89 V | 12.49 | +3.4 | +29.8 | +32.9 |
| tt, -40 C / 125 C, 1.8 V | 8.22 / 12.45 | +15.3 / -16.9 | -17.8 / +29.0 | -2.8 / +11.8 |

X, HI's rising tap, moves twice as much. Three things move them:
- the bias current: odtap_bias's beta multiplier gives 8.2 / 10.0 / 12.5 uA at -40 / 27 / 125 C
  (tt) and follows the resistors' corner (ss: high, ff: low); the taps move by 9 to 12 mV per uA
  at LDN and 18 to 25 mV per uA at X;
- the nfet's process at a fixed current: VGS(MS) is 0.749 / 0.710 / 0.704 / 0.756 V at ss / ff /
  sf / fs against 0.730 V at tt (27 C, 10 uA; the kit's nfet_01v8 vth0 shifts +15 / -15 / -27 /
  +27 mV there);
- the temperature at a fixed current and process: VGS(MS) falls 0.25 mV/K (0.750 / 0.730 /
  0.708 V at -40 / 27 / 125 C, tt, 10 uA): MS does not run at a zero-temperature-coefficient
  current, as the header said.
At the locked pairings (slow with 125 C, fast with -40 C) the nfet and the temperature cancel and
the bias current stays within 4 % of 10 uA, so the thresholds hold; at tt the bias current's rise
with temperature over-compensates VGS's fall (+11.8 mV at 125 C). Off the pairings nothing
cancels at ff with 125 C, where the bias current is 15.8 uA; at ss with -40 C the low current
(6.93 uA) and the slow, cold nfet happen to cancel. sf and fs move VGS by -26 / +26 mV at the same
current, which no pairing offsets.

**What it means.** The thresholds were set for fixed bounds of 0.53 .. 1.17 V (the sampled
model's lock-point bandwidth). Nominal, they hold these at four corners, not at ff_hot (vhi_rise
1.2150 V) and not over the range (vlo_fall 0.5375 V at sf, -40 C, 1.71 V; vhi_rise 1.2177 V at
fs, 125 C, 1.89 V). Against the pump's static window (a static reading: DC sweeps with VCTRL held by a
source, no switching, no loop; the compensated sink within 1 % of the source and Iup / I_ref within
10 % of its value at 0.85 V, for trim codes 0, 4 and 7, ends interpolated between points 70 mV
apart), the held window's bottom is inside at all 45 points (the matching holds to 0.50 V but for
code 0 at ff with 125 C, where it starts at 0.511 / 0.528 V at 1.8 / 1.89 V). Its top leaves the
window of code 7 at 15 points and of code 4 at 9; code 0's at three (ff and fs at 125 C, 1.71 V;
ff at 125 C, 1.8 V), and at ff_hot and fs with 125 C the top lies past the sweep's 1.20 V for the
codes that hold up to there. Of the locked corners: tt, ff_cold and ss_cold inside for all three
codes; ss_hot out of code 7's (which holds to 1.109 V, vhi_fall 1.145 V); ff_hot out of codes 4
and 7 (1.149 and 1.098 V, vhi_fall 1.204 V). Every point at 125 C and 1.71 V leaves code 7's.
What ends the pump's window at the top is Iup / I_ref, which falls away at high VCTRL, the more
with a larger code, heat and a lower supply; the window detector's top rises with heat (the bias
current), the other way. Code 7 is band 00's reset trim, so a band 00 lock point near the held
window's top at those points is held with the pump's current more than 10 % off its reference.

**Fix.** None made here: no netlist line changed. The headers of odtap_vwin and odtap_bias now give
the thresholds and the bias current over the range and what moves them. A reference that holds
over the range would need either a bias current that does not follow the resistors and the
temperature into the detector (a copy of a current that is not the beta multiplier's), or a
reference tap whose nfet and current terms cancel off the pairings as well; neither was tried.
