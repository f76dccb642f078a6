# Pump: the fallback's sink drifts from its source at the top of the window

Seen: with the reference that follows the line, the pump bench gives the fallback (COMP = 0) a
worst sink-to-source mismatch over the window of +7.2 % at tt, +18.7 % at ss_hot and +3.2 % at
ff_cold at code 4 (+12.5 %, +28.1 %, +5.7 % at code 7), all at VCTRL_HI = 1.2 V, where the pump
carries 90 to 165 uA at code 4 (spe_fallback_worst_ps +15.5 / +53.2 / +5.4 ps). At the locked VCTRL
the fallback is within 0.5 % (spe_fallback_ps under 1.4 ps), and the compensated pump stays
within 0.2 % everywhere. The fixed 10 uA reference of the earlier design gave at most 3.6 %.

Cause: at those currents the PMOS source units (pfet_01v8_lvt 8/4 at up to about 21 uA each)
leave saturation when VCTRL is near VDD - 0.5 V, so the source current falls (Icp / I_ref -17 %
at ss_hot, code 4, 1.2 V); the fallback's sink is a plain mirror of the reference that does not
see the source's drain voltage, so it keeps its current. The compensated pump's replica sees the
same drain voltages and follows.

Fix: not made. The fallback is printed only (pump_spe_fallback rows); the compensated pump, the
default, is unaffected. Wider source units (a lower saturation voltage) would remove it and also
the droop of Icp at the top of the window, at the cost of the pump's gate load and area.
