* test input of tests/test_model_bench.py: the loop capacitor's subcircuit as a sign-off netlist has it
.subckt odtap_pfd VDD VSS EN REF FB UP UPB DN DNB
.ends odtap_pfd
.subckt odtap_cloop TOP VSS
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
.ends odtap_cloop
