# odtap_cp: switching error of the steering pump (dynamic static phase error)

## What was seen
With current steering at the drains (source and sink units always on, a switch pair steering each
current into VCTRL or into the dummy node VDUM) the static current match was within 0.1% with
COMP = 1, yet the PFD-driven run (pump bench, dynamic part; coincident REF and FB edges at
200 MHz, VCTRL held at 0.85 V) gave a net charge of -0.4 to -0.8 fC per cycle at tt, i.e. a
static phase error of +18 to +38 ps, depending on the switch type:
- regular pfet_01v8 switches (|Vt| near 1 V) with UPB/DN driving the main switches directly;
- lvt switches (pfet_01v8_lvt w=1 l=0.35, nfet_01v8_lvt w=0.5), also driven directly;
- transmission gates: no better (the NMOS and PMOS thresholds together leave a dead band near
  mid-rail at 1.8 V).
Run separately, the UP side delivered about 25% less charge than I*t(UP) and the DN side
about 8% less.

## Causes
1. A drain switch conducts only while its gate is beyond a threshold that sits near VCTRL
   (PMOS: UPB < V(MA) - |Vtp|; NMOS: DN > V(MB) + Vtn). The effective on-time is the width of
   the gate pulse at that level, not at VDD/2, and the PMOS and NMOS levels differ.
2. The detector's UP and DN outputs saw different loads (PMOS switch gate against NMOS switch
   gate), so UP and DN themselves came out with different widths (206 ps against 217 ps).
3. The VDUM follower had a systematic offset of +15 mV at VCTRL_LO and -8 mV at VCTRL_HI
   (two 5-transistor halves with short devices, unequal drain voltages on the two sides of each
   pair); the steering nodes MA and MB then share charge (MA and MB together, about 20 fF) with
   VCTRL at every switching, about 0.2 fC per cycle at the window's ends.

## Fix
- Local drivers inside the pump: each of UP, UPB, DN, DNB drives one equal inverter (nfet
  w=0.84, pfet w=1.68, l=0.15), so the detector sees four equal loads (3.2 fF each at tt) and
  UP and DN widths match (213.8 ps both at tt). The main PMOS gate is inverted UP, the dummy
  PMOS gate inverted UPB; the NMOS gates come through two inverters from DN and DNB.
- Wider switches: pfet_01v8_lvt w=4 l=0.35 and nfet_01v8_lvt w=2 l=0.15 (the sweep of sizes at
  tt gave -0.4 ps at w=4/2 with the drivers, against +18.7 ps at w=1/0.5 without them).
- VDUM follower with l=2 pairs (w=8, m=4) and l=2 loads: offset 5.5 / 1.2 / -2.4 mV at
  0.50 / 0.85 / 1.20 V (tt).
Result with the final units (pfet w=8 l=4, nfet w=4 l=4; scratch runs with ideal 10 uA
references): spe_comp_dyn = +0.7 / +1.1 / +4.2 ps at VCTRL = 0.50 / 0.85 / 1.20 V at tt;
+2.3 ps at ss_hot and -2.4 ps at ff_cold (0.85 V). The pump bench (with odtap_bias) gives
+1.4 ps (tt), +2.7 ps (ss_hot) and -3.3 ps (ff_cold) at VCTRL_LOCK.

## Also tried
A cascode after each switch (switch sources held at a fixed voltage, so the thresholds no
longer follow VCTRL): the node between switch and cascode collapses while the switch is off and
needs several fC to recharge, so the pulse charge moved into a tail of more than 1 ns and the
steering became history-dependent (+1 fC per cycle on the UP side). Not kept.

Later correction: the "about 20 fF" of MA and MB above is the wire estimate and the switches'
sources only. Planted-offset runs on the pump bench (benches/pump.sp's header, "Planted checks":
-2.16 ps a mV of follower offset at Iup = 24.8 uA) and scratch decks with ideal references
(notes/cp-mismatch-steering-charge.md: about 2.6 ps a mV at 20.5 uA) give an effective 53 to
105 fF, the unit drains included; the sizes of 12d74d7 and after were chosen with that figure.
