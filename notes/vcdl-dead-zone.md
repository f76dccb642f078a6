# Line: starved stage driven by a starved node

**Seen.** A cell of two current-starved inverters in series (the second driven straight from the
first one's slow node) had a delay spread of about 2.5 between ss_hot and ff_cold at the same
VCTRL, a delay that followed the starving current only weakly (2:1 in delay for 3:1 in current),
and at ss_hot, band 11, VCTRL 0.5 V the pulses narrowed from cell to cell until the line stopped
passing edges (P1 stuck high). A variant with the two starved stages in series followed by two
inverters showed the same collapse at ss_hot (high time 2.2 ns at P7, then lost).

**Cause.** When a starved inverter's input ramps slowly, both of its switching devices conduct
while the input crosses the middle, each limited to the same starving current, so the output
stalls until one switch turns off. The stall depends on the switch thresholds, and when the
ramps take about a half period the next transition starts from a partial swing and the pulse
shrinks every stage.

**Fix.** Every starved stage is driven by a plain inverter (each half of the cell is a starved
inverter and two inverters). With the final sizes the line bench at ss_hot passes every band over
the whole window, the longest delay being 14.2 ns (band 11, VCTRL 0.5 V), with every tap's duty
between 48.6 % and 51.4 %.
