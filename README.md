# odtap: a multiphase delay-locked clock multiplier on SKY130

odtap turns a 150-200 MHz reference into a 600-800 MHz fabric clock at 50% duty for a
network-on-chip router array, on SKY130 at 1.8 V +-5% from -40 to 125 C. The reference drives an
eight-tap current-starved delay line that a charge-pump loop locks to one reference period; an
edge combiner sets its output on taps P0 P2 P4 P6 and resets it on P1 P3 P5 P7, giving four times
the reference with no jitter accumulation. The loop's distinguishing part is its
mismatch-compensated charge pump: a replica pump and a small error amplifier force the DN current
onto the UP current at the present control voltage, so the locked line carries almost no static
phase error; a register bit selects a fallback, a plain pump with mirrored sources. This first
loop is transistor-level SPICE on the kit's devices, judged by the sign-off command at the typical,
slow-hot and fast-cold corners.

```
 REF 150-200 MHz
   |
   v
 +------------------------------------------------------------------------+
 | odtap_vcdl: input stage -> P0 -> [cell 1] -> P1 -> ... -> [cell 8] -> P8 |
 |   B1:B0 switch each cell's MIM load (4 bands); VCTRL starves every cell  |
 +---+---------------------+------------------------------------------+---+
     | P0                  | P0..P7                                   | P8
     v                     v                                          |
 +-----------+      +--------------+     +------------+               |
 | odtap_pfd |<-----| P8 (FB) -----|-----|------------|---------------+
 | REF=P0    |      | odtap_comb   |---->| odtap_obuf |----> CLKOUT (200 fF wire
 +--+-----+--+      | set P0,2,4,6 |OUTC +------------+      into a clkbuf_16)
  UP|     |DN       | reset P1,3,5,7
    v     v         +--------------+
 +-----------------+  IBCP, IBAMP  +------------+
 | odtap_cp        |<--------------| odtap_bias |  beta multiplier on res_high_po
 | replica + amp   |               +------------+
 | COMP TRIM2:0    |---- VCTRL ----+---- odtap_cloop (MIM, 1.62 pF) ---- VSS
 | VRST            |               +---- to every cell of odtap_vcdl
 +-----------------+
```

## Results

RESULTS_TABLE_PLACEHOLDER

## Tools the project needs

- **signoff**, the sign-off command installed on the machine (`signoff help`). It is the project's
  sign-off: it runs the benches at the three corners of the locked limits and holds each figure
  to the specification. Only its last line **SIGNOFF PASS** is a sign-off; SIGNOFF OPEN means that
  everything that fails is on the pending list (signoff/pending), which is not a sign-off.
- ngspice (45), the SKY130 kit under `$PDK_ROOT` (sky130A: sky130_fd_pr devices and the
  sky130_fd_sc_hd cells that the benches use as drivers and loads), GNU make, and Python 3 with
  numpy, scipy, pytest, cocotb and matplotlib (`.ci/run` installs the Python packages from PyPI).

## Two commands

    make loop      # the main job: the closed loop at the typical corner (signoff sim ... loop --corner tt)
    make check     # the tests: pytest, then `signoff run` on each configuration in signoff/;
                   # fails on SIGNOFF FAIL or ERROR, and prints signoff/pending

Other targets: `make BENCH-CORNER` (for example `make line-ss_hot`, `make pump-tt`,
`make loop-ff_cold`), `make plots` (the plots below, from fresh runs), `make results` (the table
above, from the last `make check`), `make cases` (the test inputs in tests/cases/).

## Layout of the project

| path | what |
|---|---|
| circuits/ | one block per file, hand-written SPICE subcircuits with their headers (topology, pins, sizes and why); odtap_core.spice is the top that the benches include |
| benches/ | the ngspice decks and their post scripts: loop, line and pump (signed off), and designers' decks for the bias, detector, combiner and output buffer |
| odtap/measure.py | waveform measurements (edges, static phase error, duty, tap spacing, lock, power, spur) |
| signoff/ | odtap.toml (cells, benches, simulator set-up), odtap.limits.toml (the locked limits, a byte copy), pending |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| notes/ | one short note for each design failure met, with its cause and its fix |
| docs/ | the plots |

## Plots

PLOTS_PLACEHOLDER
