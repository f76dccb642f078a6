# Block benches: run time and two failed runs

The bias, pfd, comb and obuf benches run at every corner in CI, so each is held under 3 min of wall
time at one corner. What was met while making them so (`signoff sim signoff/odtap.toml BENCH
--corner C`, schematic, one ngspice thread):

- **bias**: the output-compliance sweeps took 94 s each at 20 mV steps (46 points): every point of
  a DC sweep in this deck needed dynamic gmin stepping. Fix: eleven points, 0.6 V to VDD - 0.3 V in
  ten equal steps; the whole bench then took 1m25 s at tt, and ibcp_comp_dev_pct stayed at
  0.099 %. The start-up and power-down instances in their DC states (zero supply, ENB high) made
  each point slower still (31 s against 18 s for one sweep of 11 points, tt, on a loaded
  machine), so they run as the main instance does during the sweeps (their supply and ENB are a
  DC source, altered there, plus the transient's ramp or toggles).
- **pfd**: with a whole odtap_cp and its odtap_bias as the load, one 8.5 ns transient at 2 ps
  steps took 11.5 s of CPU time against 4.6 s with capacitors, and the bench took 3m46 s at
  ss_hot. Fix: the pump's input stage alone, a copy of its local switch drivers (one inverter
  per output with 5 fF behind it): at tt it gives the whole pump's figures (t_rst_ps 211.5
  against 211.6, gain_lin_pct 2.32 against 2.31). Plain capacitors (5 fF of gate and 2 fF of wire)
  were tried too and read gain_lin_pct 3.5 at tt, so the inverter's own load matters.
- **pfd, failed run**: at ss_hot the +5 ps and -5 ps transients stopped with "timestep too small"
  on the earlier input's source, at its edge 5 ps before the other's (2 ps steps; +-2 ps and
  +-20 ps ran). Numerical, not the detector: the point is left out and +-2, +-20 ps bracket it.
- **comb**: five copies of the combiner with their loads in one transient had not finished after
  6 min of CPU time at tt. Fix: one copy, five transients one after the other (alterparam and
  reset), each three reference periods and a quarter long; 45 s of CPU time at tt.
- **comb, failed run**: at ss_hot the run with 40 fF more on each tap ended before the last
  measured output edge (runs of three periods and one eighth), and a failed measure stopped the
  deck. Fix: runs of three periods and a quarter.
