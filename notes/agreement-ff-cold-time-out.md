# Agreement bench: the ff_cold run outlasts signoff's 60 minutes with one deck at a time

**Seen.** `MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml agreement --corner ff_cold --out
build/run-agree-ff_cold` at 5b977d0, started beside the same bench at tt and ss_hot (one deck at
a time each) while other work loaded the machine (load average about 10 on 8 cores), stopped
with "the command of bench agreement had not finished after 60 minutes" and no figure. Its block
decks took 47 minutes one after the other (line 533, 186, 143, 202 s; the pump's static sweeps
887 s at COMP = 1 and 732 s at COMP = 0, against 235 and 221 s at tt in the same conditions),
so the transistor loop had run 13 minutes when the time-out came. The tt and ss_hot runs beside it
finished in 56:48 and 55:47 (their loop runs 1874 and 2006 s).

**Cause.** With MODEL_BENCH_JOBS=1 the nine block decks run one after the other, and at ff_cold
the pump's sweeps (gmin stepping at every point) are three to four times as long as at tt; the
loop run (79 cycles at 12.5 ps) comes only after them.

**Fix (for the run, not the bench).** Three decks at a time at ff_cold:
`MODEL_BENCH_JOBS=3 signoff sim signoff/odtap.toml agreement --corner ff_cold --out
build/run-agree2-ff_cold` at 3f4beba finished in 40:16 (blocks 17 minutes: pump 679 and 567 s;
the loop run 1410 s; 54 CPU-minutes in all). The bench's default stays 2 decks at a time; on a
loaded machine a corner's run wants at least 2.
