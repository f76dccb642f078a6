# odtap_obuf: a p/n ratio of 2 gives a slow rising edge at the load

**Seen.** A first three-stage buffer with p/n = 2 in every stage (stage 2 nfet 3.5 / pfet 7 um,
stage 3 nfet 12 / pfet 24 um, l = 0.15) gave a 10-90% rising edge of 116 ps at the 200 fF +
clkbuf_16 load at tt, against 81 ps falling, and its rise delay was 11 ps longer than its fall
delay (scratch run of the buffer bench, tt, 42 ps input edges).

**Cause.** In SKY130 the pfet_01v8 gives well under half the nfet_01v8's current per um of width,
so a 2:1 output stage pulls up more slowly than it pulls down, and the rise/fall delay gap moves
the output duty (11 ps is 0.9% of an 800 MHz period).

**Fix.** Stage 3 at p/n = 3 (nfet 6 x 2.0 um, pfet 12 x 3.0 um) brings the edges to 90.6 ps
rising and 83.5 ps falling at tt. Stage 2's ratio then trims the delay balance: at p/n = 2.5 the
rise-minus-fall delay was -17 / -5 / 0 ps at ss_hot / tt / ff_cold; at 2.7 it is -9.6 / +1.4 /
+5.4 ps (benches/obuf.sp at each corner), inside 10 ps at tt and 20 ps at the other corners.
Stage 1 stays at the combiner's specified load (nfet 1.0 / pfet 2.0 um).
