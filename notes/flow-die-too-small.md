# Flow: the logic with the host's register block did not fit the 117.3 um die

Seen (flow/run.sh, 3_1_place_gp_skip_io.log): [ERROR GPL-0301] Utilization 113.446 % exceeds 100%:
12,585 um2 of cells in a core of 11,272 um2. Synthesis gave 11,981 um2, 61 % of it flip-flops.

Cause: the register block on pclk brings its own copies and synchronisers: the host's registers,
CTRL and TRIM0..3 through two flip-flops and a stability stage each (64 flip-flops), the gray
counters of CMD, the 20-bit snapshot on both sides with its registered view, the watchdog. The
flip-flops went from 104 to about 290.

Fix (flow/config.mk): a 165.6 um die with the core 5.5 um inside it (flow/config.mk's floorplan).
The README's flow section gives the utilisation of the run that followed.
