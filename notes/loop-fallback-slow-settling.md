# Loop with the fallback pump: its phase error did not settle (fixed: the fallback parks the replica and the amplifier)

## What was seen
benches/loop.sp with COMP = 0 and nothing else changed (`signoff sim signoff/odtap.toml loop
--corner C --at comp=0`, the deck's counts of 79 / 105 / 66 cycles at tt / ss_hot / ff_cold, at
8ae081a; schematic blocks, the line extracted from its layout) printed locked = 1 at every corner,
but the phase error was still moving when each run ended: after the pull-in it reached its least
(1.22 ps at edge 35 at tt) and then rose for the rest of the run. Longer fallback-only runs
(`make loop-fallback` at 9c9e8a4 / 21cca15: 200 / 210 / 130 cycles) did not settle either: the
rise grew, the error jumped from cycle to cycle after 130 to 160 cycles (17.2, 4.6, 13.1 ps at tt),
and at tt the run ended out of lock (locked = 0, spe_ps 10.865). The compensated loop (COMP = 1)
was not affected.

## What flows into VCTRL (the probe)
scripts/vctrl_probe.py puts a 0 V source in series with every terminal on VCTRL (in odtap_cp each
device and wire load on it; in odtap_core the line's, the loop capacitor's and the window
detector's pins) of the deck that `signoff sim signoff/odtap.toml loop --corner tt --at comp=0
--at ncyc=4` wrote at 13a9654, and saves those currents and the pump's inner nodes. Run for 110
cycles (`python3 scripts/vctrl_probe.py RUN build/probe-fallback-tt-13a9654 110`, then `ngspice -b
run.sp` there; 63 minutes of wall time, 38 CPU-minutes, beside 10 other simulations). The charge
that each part takes from VCTRL in a reference cycle (from REF's edge at 1 ns + k T; positive into
the part), and the nodes half a period into the cycle; the error is t(P8_k) - t(P0_(k+1)):

| cycle | error (ps) | XMEP2 (fC) | XMEN2 (fC) | pump switches, net (fC) | ECP (V) | X (V) | VREP (V) | VCTRL (V) |
|---|---|---|---|---|---|---|---|---|
| 10 | 68.47 | -0.058 | -0.221 | -2.058 | 1.2283 | 0.1930 | 0.7323 | 0.8065 |
| 15 | 24.12 | -0.122 | -0.044 | -0.623 | 1.3934 | 1.2664 | 1.6460 | 0.8131 |
| 20 | 11.95 | -0.196 | -0.021 | -0.244 | 1.4619 | 1.3961 | 1.6439 | 0.8147 |
| 35 | 1.24 | -0.141 | -0.005 | +0.159 | 1.6756 | 1.6581 | 1.5947 | 0.8163 |
| 50 | 3.68 | -0.036 | +0.002 | +0.085 | 1.7486 | 1.7416 | 1.5220 | 0.8159 |
| 70 | 5.79 | +0.004 | +0.005 | +0.011 | 1.7617 | 1.7581 | 1.4359 | 0.8155 |
| 90 | 6.72 | +0.020 | +0.007 | -0.014 | 1.7448 | 1.7419 | 1.3572 | 0.8154 |
| 100 | 7.06 | +0.027 | +0.008 | -0.024 | 1.7295 | 1.7266 | 1.3174 | 0.8153 |
| 108 | 7.31 | +0.032 | +0.009 | -0.031 | 1.7140 | 1.7110 | 1.2843 | 0.8152 |

The VDUM follower's inputs, the VRST switch, CW_VCTRL and the window detector take under 0.002 fC a
cycle from cycle 35 on; the line's pin and the loop capacitor take what VCTRL's own movement asks.

## Cause
At COMP = 0 the replica and the error amplifier kept running with no loop around them. The
replica's sinks share NB, which the fallback's diode now sets, so VREP integrated the replica's
own source-to-sink difference (it ran to 1.65 V by cycle 15, then fell about 3.9 mV a cycle), and
the amplifier's output X and its PMOS pair's common source ECP followed it near the rail. The
amplifier's VCTRL-side PMOS input XMEP2 has its gate on VCTRL and sits in triode there (source ECP
0.86 to 0.90 V above VCTRL, drain X 3 to 17 mV below ECP), so its channel couples VCTRL to ECP: as
ECP rose and then fell, XMEP2 took -0.14 fC a cycle from VCTRL at cycle 35 and +0.03 fC at cycle
108, a change of 0.17 fC a cycle that the pump's switches had to balance (their net went from
+0.16 to -0.03 fC). The charge against ECP's change in the same cycles is 18 to 29 fF, about the
device's gate capacitance (W L Cox is about 17 fF, its overlaps add to it). At the pump's 18 to
20 uA (code 3 at this lock point) 0.17 fC is about 9 ps of phase error, the drift that was seen
(1.24 to 7.31 ps while still moving); once VREP crosses VCTRL, X must flip, which fits the jumps
late in the 200-cycle run. XMEN2, the NMOS input, adds 0.014 fC a cycle.

## Fix
odtap_cp parks the replica and the amplifier at COMP = 0 (its header, "Fallback"): the replica's
switches open, the amplifier's tails are cut from their bias and held off, its mirror gates are
held so that neither output device conducts, VREP is held at VDUM (VCTRL's copy) and X at the
fallback diode's node NF. Nothing then integrates, and XCC keeps the compensated mode's charge, so
that a change of COMP either way starts from the other mode's operating point. The compensated
mode's operating point is unchanged (a scratch deck of the pump alone at tt: every node within
0.1 mV after 1 us at COMP = 1).

## The probe again, with the fix
The same probe on the deck of 64fdc0a (the parked fallback), 60 cycles
(build/probe-fallback-tt-64fdc0a; 35 minutes of wall time, 22 CPU-minutes, beside 10 other
simulations):

| cycle | error (ps) | XMEP2 (fC) | XMEN2 (fC) | pump switches, net (fC) | ECP (V) | X (V) | VREP (V) | VCTRL (V) |
|---|---|---|---|---|---|---|---|---|
| 10 | 73.88 | +0.0012 | +0.0039 | -2.008 | 0.7403 | 0.7217 | 0.8005 | 0.8056 |
| 15 | 45.10 | +0.0005 | +0.0022 | -1.171 | 0.7438 | 0.7250 | 0.8061 | 0.8097 |
| 20 | 28.72 | +0.0001 | +0.0012 | -0.665 | 0.7460 | 0.7271 | 0.8099 | 0.8121 |
| 35 | 11.06 | -0.0000 | +0.0002 | -0.117 | 0.7487 | 0.7295 | 0.8147 | 0.8147 |
| 50 | 7.57 | -0.0000 | +0.0000 | -0.025 | 0.7494 | 0.7299 | 0.8159 | 0.8152 |
| 57 | 7.03 | -0.0000 | +0.0000 | -0.015 | 0.7495 | 0.7300 | 0.8162 | 0.8153 |

The amplifier's inputs take under 0.0005 fC a cycle from cycle 15 on; VREP follows VDUM, X sits
at NF, ECP and ECN stand still. The error now falls without turning back, more slowly than the
compensated loop's: the fallback's sink follows the reference through the diode NF, whose node
now also carries the compensation capacitor (X is held at NF): an estimate, not measured, puts
NB's gates and XCC at about 3 pF against the diode's transconductance of about 100 uS, some 30 ns.
X and NF settle by cycle 50 here.

## Result
`make loop-fallback` (ff_cold at 64fdc0a, 130 cycles; tt and ss_hot at a6d04e7, 200 and 210
cycles, through the Makefile's LONG_CONFIG: their first runs at 64fdc0a were cut off by the loop
bench's 90-minute time-out beside other work; a6d04e7 changes no loop source): the fallback loop
settles at every corner by the loop bench's own definition, from edge 79 / 113 / 54 at tt /
ss_hot / ff_cold, 100 / 76 / 55 edges before the judged 20, with locked = 1 and spe_ps 6.106 /
8.254 / 2.239 (pp_error_ps 0.002 / 0.003 / 0.000; docs/fallback_loop.md). The fallback settles
more slowly than the compensated loop (from edge 54 / 80 / 41 on the same deck), as the probe's
second table shows.

`make loop-comp-switch` (tt at a6d04e7; COMP to 0 after cycle 60, back to 1 after cycle 130, 200
cycles; docs/comp_switch.md): each change throws the phase error by about 22 ps at most and the
loop re-settles, within 0.2 ps of its new mean, 52 cycles after the change to the fallback and 37
after the change back; from the first change on every line delay stays within 0.08 T/16 of one period, and the run's last
20 cycles give locked = 1 and spe_ps 3.817 (the compensated loop bench: 3.881 in the CI run at
e0c42d9).
