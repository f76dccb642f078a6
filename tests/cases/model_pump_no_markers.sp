test input of tests/test_model_bench.py: a pump deck without its section markers
* (the model bench cuts the pump deck at its two section marker comments, which this file lacks)
VSUP vdd 0 1.8
VCS vcs 0 0.71
XS vdd 0 ups upbs dns dnbs comps t0s t1s t2s rsts ibcps ibamps vcs odtap_cp
.control
.endc
.end
