# odtap_bias bench: trapezoidal ringing after the ENB step

**Seen.** After ENB fell, the load current in benches/bias.sp settled to 10 uA but kept a sawtooth
of about 0.017 uA peak to peak (0.2 %) alternating at every time point, for as long as the run went
on; before the step it was absent. A small current kick into VN in steady state decayed cleanly, so
the core loop is stable.

**Cause.** Numerical: the trapezoidal rule's point-to-point ringing, excited by the step and left
undamped. The same run with method=gear shows none.

**Fix.** The bench keeps method=trap and sets xmu=0.45, which damps trapezoidal ringing; the
sawtooth is gone and the settled values agree with the DC operating point.
