# Model bench: the bias map's monotonic check failed at ss_hot on the drawn line

**Seen.** `signoff sim signoff/odtap.toml model --corner ss_hot` at d66b1be, the first run on the
extracted line, stopped: "VBP or VBN is not monotonic over the DC sweep 0.2 V..VDD". The sweep
(line_b0/line_dc.txt) moved the wrong way by up to 100 uV between 0.20 and 0.25 V, where VBP and
VBN are flat. Between 1.70 and 1.71 V, VBN fell by 0.4 mV.

**Cause.** Below about 0.3 V MNC is off and R0 alone sets the bias. VBP and VBN then do not
depend on VCTRL, and the DC solution of the bigger extracted netlist wanders within its
tolerance. Near VDD, MPM leaves saturation and VBN turns down. Neither range is used: the
mapping from the bias back to VCTRL serves the window (0.50 to 1.20 V) and the ramp's start
(1.30 V).

**Fix.** The check and the map take the sweep from 0.30 V to VDD - 0.10 V (DC_MAP_LO,
DC_MAP_TOP in benches/model_bench.py). Inside that range a non-monotonic bias still stops the
bench.
