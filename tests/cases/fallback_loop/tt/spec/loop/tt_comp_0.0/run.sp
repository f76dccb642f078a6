* the lines of the run's deck that set vdd, comp and ncyc
.param comp=0.0
.param vdd=1.8
