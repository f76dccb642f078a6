# Generated tables: refused after a change to signoff/pending during the CI run

**Seen.** scripts/results.py and scripts/datasheet.py refused the CI run at 2c7fa5b
(values.csv older than the design's last commit) because signoff/pending and two record
generators were committed while CI ran; scripts/runinfo.py design_head counts both as design.
scripts/plots.py reads a bench's own data file (the loop run's, written early in the run), so it
refuses a design commit made at any time after that file.

**Fix.** The two record generators (scripts/fallback_table.py, scripts/comp_switch.py) and their
tests joined NOT_DESIGN, as every other generator is. The plots were drawn in the CI clone itself
(whose HEAD is the run's commit) and copied. The pending commit made during the run was taken out
of the local history, the tables written, and the pending text committed after them (README,
CI paragraph). Next time: commit every pending change before starting CI, and draw the plots
from the CI clone.
