# bandwidth_low at ss_hot after the pump's and the detector's resizing

Seen: the model bench at ss_hot gives bw_min_mhz 1.50851 MHz (band 00, its least lock point;
`signoff sim signoff/odtap.toml model --corner ss_hot --out /work/runs/s32/model_ss_hot` on the
tree of 978f052) against 1.55347 MHz at 9e86501 (/work/runs/model2-ss_hot), with the limit at
1.5 MHz: the margin fell from 3.6 % to 0.6 %. Band 00's other end and the other bands moved by
-1 to +0.2 % (b1 2.466..2.869, b2 1.903..2.399, b3 1.757..1.818 MHz).

Cause (read from the two runs' printed figures and blocks.json, not separated by runs of one
change at a time): the loop capacitance that the model bench measures on VCTRL grew, c_loop from
2.456 to 2.494 pF and c_loop_min_pf .. c_loop_max_pf from 2.439 .. 2.587 to 2.474 .. 2.656 pF:
odtap_cp's main PMOS switch at w = 8 (its drain on VCTRL) and the follower's input pairs at twice
their current (their gate capacitance on VCTRL; the pairs' sizes are unchanged) add to it. The
detector's reset time fell (t_rst 284.5 -> 279.0 ps at ss_hot), which the model's gain reads too.
At ff_hot the same tree gives 2.695 .. 4.669 MHz (bandwidth_high 4.669 against 5; 4.764 before).

Fix: none yet; the row is met. Any further capacitance on VCTRL, or a lower pump current at
band 00's top code, takes bandwidth_low at ss_hot under its limit: the follower's input pairs
were left at their size for this reason (odtap_cp's header).
