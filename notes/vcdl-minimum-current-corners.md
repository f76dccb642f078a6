# Line: the resistor minimum current spread the longest delay over the corners; a threshold-referenced floor

Seen (ffb9e12, the drawn line extracted; runs outside the project with the line bench's harness):
- At ss_cold (ss, 1.71 V, -40 C) band 11 lost its pulses at a 200 MHz reference with VCTRL held at
  0.50 and 0.55 V (P2 had no edge left) and some at 0.60 V, inside the pump's window. At 150 MHz
  the same band passed at 0.55 V, with a line delay of 22.0 ns. The line bench's ramp stopped
  there with "hop 2: samples span 0.502..1.284 V".
- At ff_hot (ff, 1.89 V, 125 C) band 11 gave 6.37 ns at 0.60 V and 5.91 ns at 0.65 V: a 150 MHz
  period (6.67 ns) lay at about 0.57 V, under the window detector's falling threshold (0.593 V
  there), so the logic held no band at the low references.

Cause: the line's current at the bottom of the window is the minimum-current branch, a resistor
R0 from VBP to ground: (VDD - VSG(MPD)) / R0. The lvt PMOS diode's VSG and the resistor both move
with the process's speed and the temperature the same way, so the current at VCTRL = 0.5 V ran
from 42 uA at ss_cold to 108 uA at ff_hot (scratch DC sweeps of odtap_vcdl): the longest delay of a
band spread 2.6 times between the two corners. A cell whose delay exceeds about half the
reference period swallows the pulse (its starved node's full swing no longer fits in the pulse).

Fix (e62d188):
- The minimum current is now a threshold-referenced floor: an NMOS's VGS across a res_high_po
  resistor, copied into VBP (odtap_vcdl's header, "Floor"). An NMOS's VGS falls with the
  temperature and the process's speed, as the resistor does with the process, so the floor is
  63.8 uA at ss_cold and 63.5 uA at ff_hot (65.3 at tt).
- Its first cut (the output device's gate on the reference's resistor node) ran a relaxation
  oscillation of about 25 ns at ss_cold: the output's gate capacitance made that node slow. The
  output now takes a PMOS copy into its own diode, and a MOS capacitor on the reference's high
  node makes that node the loop's dominant pole.
- The band capacitors are 1.2 times larger, so that band 11 reaches 6.67 ns well above the
  window's bottom at ff_hot. The switching pair is wider (4/0.15 and 2/0.15), which keeps the
  starvers in control at the top of the window.
- The extracted line with the floor added to its netlist, the capacitors and the switches scaled
  (scratch static runs at 200 MHz): band 11 at ss_cold 17.82 ns at 0.50 V with no edge lost; at
  ff_hot 7.06 ns at 0.613 V and 6.57 ns at 0.65 V; band 00's delay at 1.14 V 4.08 / 3.94 / 3.13 ns
  at ss_cold / ss_hot / tt. The figures of the drawn line are in odtap_vcdl's header.
