# Flow: OpenSTA's fanout violation count crashed the sign-off timing script

Seen: after ORFS's finish in `NUM_CORES=2 flow/run.sh build/flow-try` (the working tree of 971a21c
with the flow's files added), flow/sta.tcl crashed at the slow library with "Signal 11 received",
its stack in sta::CheckFanouts::check, called from `sta::max_fanout_violation_count`.

Cause: the SDC sets no fanout limit (the kit's Liberty sets none either), and this OpenROAD's
fanout count dereferences the missing limit instead of counting none.

Fix (64fa3ee): flow/sta.tcl counts slew and capacitance violations only (the Liberty's limits) and
its report_check_types leaves -max_fanout out; the bench fails on a slew or capacitance violation
or on any finding of check_setup. Rerun of flow/sta.tcl alone on the same results: both libraries
reported, no crash.
