* The line bench's harness, part 1 of 2: the tap-load subcircuits, the band bits and the supplies.
* benches/line.sp (the line bench) and benches/line_top.sp (the line at the window's top) include it,
* then place their own VCTRL source VC (node vc), then include part 2 (benches/line_harness_loads.sp:
* the reference, the line and its loads). odtap/blocks.py reads line.sp's netlist with both parts in
* place for the model bench's line decks. Needs .param vdd (the sign-off header's) and sets
* .param bit0 bit1 (B0, B1: the band, changed by alterparam).
* tap-load inverter (the combiner's and the detector's input), its output loaded by the input of a
* similar inverter, here the capacitance that input presents: CTLI, the charge a full swing draws
* into a tap-load inverter's input over VDD, 2.48 fF at tt and 2.49 fF at ss_hot (as in
* benches/mismatch.sp, whose header gives the runs). The tap itself still drives three tap-load
* inverters of transistors (their gates and Miller capacitance), as in the loop. Against the
* second inverter of transistors, scratch runs of the model bench's band-01 line deck at tt (40 ns,
* the deck of the CI run at cedcbec) gave every line delay 0.28 to 0.33 ps (under 0.01 %) shorter
* at 10 % less CPU (51.4 against 57.1 s).
.param ctli = 2.48f
.subckt tli VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tli
.subckt tapload VDD VSS A
X1 VDD VSS A Y tli
CY Y VSS {ctli}
.ends tapload

.param bit0=0 bit1=0
* the line's own supply (its current is the line's power) and the loads' supply
VDDL vddl 0 {vdd}
VDDX vddx 0 {vdd}
VB0 b0 0 {bit0*vdd}
VB1 b1 0 {bit1*vdd}
