# odtap: the make targets. Every simulation runs through the sign-off command `signoff`
# (installed on the machine; only its last line SIGNOFF PASS is a sign-off).
#   make loop           the main job: the closed loop at the typical corner, its lock and, on a
#                       reference phase step after the judged cycles, the model's agreement
#                       (the blocks measured in the same run)
#   make check          the test command: pytest and `signoff run` on each configuration, side by side
#   make BENCH-CORNER   one bench at one corner, e.g. make line-ss_hot, make pump-tt, make loop-ff_cold
#   make plots          the datasheet's plots from fresh runs (lock transient, tuning curves)
#   make cases          remakes the loop post script's and the agreement metric's cases in tests/cases/
#                       from their generators
#   make logic          the logic: Verilator lint and Yosys read of rtl/odtap_ctrl.sv (no warning
#                       allowed), then the logic bench (cocotb on the model, Icarus reset test)
#   make logic-cases    remakes the logic bench's synthetic Blocks (tests/cases/make_logic_cases.py)
#   make model          the model bench at the typical corner (block benches, then the sampled model);
#                       make model-CORNER runs one corner (the agreement: make loop-CORNER)
#   make model-plots    the model's plots (docs/step_tt.png, docs/lock_model_tt.png) from fresh runs at tt
#   make model-cases    tests/cases/blocks_<corner>.json from fresh runs of the model bench at each corner
#   make layout         the drawn delay line: Magic runs layout/odtap_vcdl.tcl in batch and writes
#                       build/layout/odtap_vcdl.gds (never committed), which signoff/vcdl.toml and
#                       signoff/odtap.toml read
#   make layout-plot    docs/layout_vcdl.png from the built GDS (scripts/layout_plot.py, KLayout)
#   make datasheet      docs/datasheet.md from the last `make check` (scripts/datasheet.py)
#   make power-blocks   docs/power_blocks.md: each block's supply power in the locked loop at every
#                       corner (the power bench, benches/power_bench.py; scripts/power_table.py)
#   make flow           the control logic through the stock OpenROAD flow (flow/run.sh into build/flow:
#                       ORFS for sky130hd from rtl/odtap_ctrl.sv to a routed, filled layout, then
#                       flow/sta.tcl with the slow and the fast library alone); the bench `flow`
#                       (benches/flow_bench.py) runs the same script under signoff
#   make flow-plot      docs/layout_ctrl.png from build/flow's 6_final.gds (scripts/layout_ctrl_plot.py, KLayout)
#   make jitter-plot    docs/phase_noise_tt.png: the jitter bench at tt into JITTER_RUN (run when it holds
#                       no result yet), then scripts/phase_noise_plot.py on that run folder
#   Every target that simulates (loop, BENCH-CORNER, model, plots, model-plots, model-cases)
#   builds the drawn line first (make layout), since every bench simulates its extracted netlist.
#   make loop-fallback  the closed loop with COMP = 0 (the fallback pump) at every corner, side by
#                       side (make loop-fallback-CORNER: one corner), each in build/loop-fallback/CORNER;
#                       then make fallback-table writes docs/fallback_loop.md from those runs
#   make loop-comp-switch  the loop at tt with COMP switched from 1 to 0 and back while locked
#                       (build/loop-comp-switch/tt), then docs/comp_switch.md (scripts/comp_switch.py):
#                       the cycles each change takes to settle
#   make pump-ac        odtap_cp's compensation and follower loops broken, their margins at every
#                       corner (scripts/pump_ac.toml), then docs/pump_ac.md (scripts/pump_ac_table.py)
#   make pump-mismatch-plot  the pump bench at every corner (build/pump-mismatch/CORNER), then
#                       docs/pump_mismatch.png (scripts/pump_mismatch_plot.py)
#   make vwin-pvt       the window detector's bench and the pump bench over process (tt ss ff sf fs),
#                       -40 / 27 / 125 C and 1.71 / 1.8 / 1.89 V (scripts/vwin_pvt.toml), then
#                       docs/vwin_pvt.md (scripts/vwin_pvt.py): the thresholds beside the pump's
#                       static window (the section at the end)
#   make setup          installs what the targets above need and this machine lacks: the Python
#                       packages of requirements.txt (pip) and the Debian packages in APT_PACKAGES
SHELL := /bin/bash
comma := ,
empty :=
space := $(empty) $(empty)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/odtap.toml
BENCHES := loop line pump tapsamp bias pfd comb obuf vwin model power jitter
CORNERS := tt ss_hot ff_cold ss_cold ff_hot

.PHONY: loop check test signoff pending plots cases clean setup model model-plots model-cases layout layout-plot flow flow-plot jitter-plot
loop: loop-tt

# Set-up on a fresh machine: a Python package or a Debian tool that is missing is installed here,
# so `make loop` and `make check` work in a new clone. The kit, ngspice, Icarus, Verilator, Yosys and
# `signoff` are the machine's (README: Tools the project needs); a missing one stops the target.
PY_IMPORTS := numpy scipy pytest cocotb matplotlib klayout.db klayout.lay
APT_PACKAGES :=
MACHINE_TOOLS := signoff ngspice iverilog verilator yosys magic netgen klayout openroad
setup:
	@for t in $(MACHINE_TOOLS); do command -v $$t >/dev/null 2>&1 || { echo "setup: the machine has no '$$t' (README: Tools the project needs)" >&2; exit 1; }; done
	@[ -n "$${PDK_ROOT:-}" ] && [ -d "$$PDK_ROOT/sky130A" ] || { echo "setup: no sky130A kit under PDK_ROOT" >&2; exit 1; }
	@if [ -n "$(APT_PACKAGES)" ]; then missing=""; for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	  if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi; fi
	@$(PYTHON) -c "import $(subst $(space),$(comma),$(PY_IMPORTS))" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import $(subst $(space),$(comma),$(PY_IMPORTS))"

define bench_corner
.PHONY: $(1)-$(2)
$(1)-$(2): setup layout
	signoff sim $(CONFIG) $(1) --corner $(2)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call bench_corner,$(b),$(c)))))

test: setup
	$(PYTHON) -m pytest -q tests

# The drawn line: Magic in batch, from the kit's rc file (the script fails on any Tcl error).
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/odtap_vcdl.gds
build/layout/odtap_vcdl.gds: layout/odtap_vcdl.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/odtap_vcdl.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep -q '^layout: wrote' build/layout/magic.log && test -s $@ || { cat build/layout/magic.log; echo "layout: no GDS" >&2; exit 1; }

layout-plot: setup layout
	$(PYTHON) scripts/layout_plot.py

# The control logic's flow (OpenROAD-flow-scripts at $$FLOW_HOME; NUM_CORES from nproc unless set).
flow: setup
	flow/run.sh build/flow

flow-plot: setup
	$(PYTHON) scripts/layout_ctrl_plot.py

JITTER_RUN ?= build/run-jitter-tt
jitter-plot: setup layout
	@test -f $(JITTER_RUN)/spec/jitter/tt/psd.csv || signoff sim $(CONFIG) jitter --corner tt --out $(JITTER_RUN)
	$(PYTHON) scripts/phase_noise_plot.py $(JITTER_RUN)

# The whole sign-off of every configuration, the configurations side by side (signoff/vcdl.toml's
# few short runs then take cores that signoff/odtap.toml's last benches and faults leave idle, in
# place of running after it). Each run writes its own log, build/signoff-NAME.log, printed whole in
# the configurations' order once every run has ended. Fails on SIGNOFF FAIL or ERROR, on a nonzero
# exit, or on a run with no exit status (OPEN: all that fails is on signoff/pending, which
# `make check` prints).
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# Starts every configuration's run in the background; each leaves its exit status in build/rc-NAME.
define start_signoff_runs
for cfg in $(SIGNOFF_CONFIGS); do n=$$(basename $$cfg .toml); rm -f build/rc-$$n; \
  ( signoff run $$cfg > build/signoff-$$n.log 2>&1; echo $$? > build/rc-$$n ) & \
done
endef
# Prints each run's log and judges it by its exit status and its last line.
define judge_signoff_runs
for cfg in $(SIGNOFF_CONFIGS); do n=$$(basename $$cfg .toml); \
  echo "== signoff run $$cfg"; cat build/signoff-$$n.log; \
  [ "$$(cat build/rc-$$n 2>/dev/null)" = 0 ] || status=1; \
  last=$$(tail -n 1 build/signoff-$$n.log); \
  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
done
endef

signoff: layout
	@mkdir -p build; status=0; $(start_signoff_runs); wait; $(judge_signoff_runs); exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# The test command: pytest beside the sign-off runs (its output into build/test.log, printed first).
check: setup layout
	@mkdir -p build; status=0; rm -f build/rc-test; \
	( $(PYTHON) -m pytest -q tests > build/test.log 2>&1; echo $$? > build/rc-test ) & \
	$(start_signoff_runs); wait; \
	echo "== $(PYTHON) -m pytest -q tests"; cat build/test.log; [ "$$(cat build/rc-test 2>/dev/null)" = 0 ] || status=1; \
	$(judge_signoff_runs); \
	$(MAKE) --no-print-directory pending; exit $$status

plots: setup layout
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) line --corner tt
	$(PYTHON) scripts/plots.py

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_step_cases.py

# The model bench prints no lock_time_us while rtl/odtap_ctrl.sv is missing (its row then fails);
# the plots need the records that the model and loop runs at tt write (the loop bench's step.json).
model: model-tt

model-plots: setup layout
	signoff sim $(CONFIG) model --corner tt
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/model_plots.py

# tests/cases/blocks_<corner>.json: the model bench at each corner, each in its own folder under
# MODEL_CASES_RUN, then the generator reads the Blocks record that each run wrote. A run's status
# is printed, not taken: a row of the model may fail while its Blocks were measured; a run whose
# block measurements failed wrote no record, and the generator stops on it. The logic bench drives
# these records at any trim code and COMP, so the runs measure all eight codes at both COMPs
# (MODEL_BENCH_ALL_CODES=1; the bench's default is the reset table's codes).
MODEL_CASES_RUN ?= build/model-cases
model-cases: setup layout
	rm -rf $(MODEL_CASES_RUN)
	for c in $(CORNERS); do ( MODEL_BENCH_ALL_CODES=1 signoff sim $(CONFIG) model --corner $$c --out $(MODEL_CASES_RUN)/$$c \
	  > $(MODEL_CASES_RUN)-$$c.log 2>&1; echo "model-cases: signoff sim model at $$c exited $$? (log $(MODEL_CASES_RUN)-$$c.log)" ) & done; wait
	$(PYTHON) tests/cases/make_model_cases.py $(MODEL_CASES_RUN)

clean:
	rm -rf build

# The logic: lint and synthesis read must give no warning (Yosys's own "Warning:" lines; the
# messages that ABC prints about its internal passes begin "ABC:" and are not Yosys warnings),
# then the logic bench by hand (it works in build/logic).
RTL := rtl/odtap_ctrl.sv
.PHONY: logic logic-lint logic-synth logic-cases
logic: setup logic-lint logic-synth
	$(PYTHON) benches/logic_bench.py

logic-lint:
	verilator --lint-only -Wall $(RTL)

logic-synth:
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -p "read_slang $(RTL); synth -top odtap_ctrl" > build/logic/yosys.log 2>&1 || { tail -n 20 build/logic/yosys.log; exit 1; }
	@if grep -E "^Warning:|^Warnings: [1-9]" build/logic/yosys.log; then echo "logic-synth: Yosys warned (build/logic/yosys.log)" >&2; exit 1; fi
	@grep -E "^Build succeeded|Found and reported" build/logic/yosys.log

logic-cases:
	$(PYTHON) tests/cases/make_logic_cases.py

# docs/power_blocks.md: the power bench (each block's supply power in the locked loop) at every
# corner, each in its own folder under POWER_RUN, then scripts/power_table.py records them
POWER_RUN ?= build/power
.PHONY: power-blocks
power-blocks: setup layout
	rm -rf $(POWER_RUN)
	for c in $(CORNERS); do ( signoff sim $(CONFIG) power --corner $$c --out $(POWER_RUN)/$$c > $(POWER_RUN)-$$c.log 2>&1; \
	  echo "power-blocks: signoff sim power at $$c exited $$? (log $(POWER_RUN)-$$c.log)" ) & done; wait
	$(PYTHON) scripts/power_table.py $(POWER_RUN)

.PHONY: results datasheet
results:
	$(PYTHON) scripts/results.py

# docs/datasheet.md from the last `make check` (scripts/datasheet.py; it refuses a dirty tree or a
# run older than HEAD)
datasheet:
	$(PYTHON) scripts/datasheet.py

# A recorded loop run: benches/loop.sp at one corner with --at settings, in its own folder, with signoff's
# output in FOLDER.log beside it. After the run, RECORD in the folder records the commit that was
# checked out when the run started, whether tracked files had uncommitted changes then, the start
# and end (UTC), signoff's exit status and the run's wall and CPU seconds (bash's time: the whole
# signoff sim and its children). Arguments: target, corner, the --at settings, folder, record name.
# These runs last two to three times the loop bench's own cycles, and beside other work they outlast
# the loop bench's time-out (90 minutes cut off runs of 200 to 230 cycles at 64fdc0a): they run the
# configuration LONG_CONFIG, which includes signoff/odtap.toml and triples every time-out
# (signoff's patience = 3), and changes nothing else.
LONG_CONFIG := build/odtap-patient.toml
$(LONG_CONFIG):
	@mkdir -p $(dir $@)
	@printf '# generated by the Makefile: signoff/odtap.toml with every time-out tripled, for loop runs longer than the loop bench\ninclude = "signoff/odtap.toml"\npatience = 3\n' > $@
define recorded_loop
.PHONY: $(1)
$(1): setup layout $(LONG_CONFIG)
	@mkdir -p $$(dir $(4))
	@set -o pipefail; out=$(4); commit=$$$$(git rev-parse HEAD); \
	dirty=$$$$(git status --porcelain --untracked-files=no | wc -l); start=$$$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	cmd="signoff sim $(LONG_CONFIG) loop --corner $(2) $(3) --out $$$$out"; echo "$$$$cmd"; \
	TIMEFORMAT='%R %U %S'; { time $$$$cmd > $$$$out.log 2>&1; } 2> $$$$out.time; status=$$$$?; \
	read wall user sys < $$$$out.time; end=$$$$(date -u +%Y-%m-%dT%H:%M:%SZ); mkdir -p $$$$out; \
	printf '{"corner": "%s", "command": "%s", "commit": "%s", "dirty_files": %s, "start": "%s", "end": "%s", "exit_status": %s, "wall_s": %s, "cpu_s": %s}\n' \
	  "$(2)" "$$$$cmd" "$$$$commit" "$$$$dirty" "$$$$start" "$$$$end" "$$$$status" "$$$$wall" "$$$$(awk -v u=$$$$user -v s=$$$$sys 'BEGIN { printf "%.1f", u + s }')" > $$$$out/$(5); \
	cat $$$$out/$(5); tail -n 5 $$$$out.log; exit $$$$status
endef

# The fallback loop: benches/loop.sp with COMP = 0 (`--at comp=0`, the deck's .param comp), nothing
# else changed. Each corner runs in its own folder LOOP_FALLBACK_RUN/CORNER, recorded in
# fallback_run.json (recorded_loop above); scripts/fallback_table.py reads the folders and refuses a
# missing, failed or stale run.
LOOP_FALLBACK_RUN ?= build/loop-fallback
# The fallback's own cycle count at a corner (the deck's .param ncyc, set by --at ncyc=N): at least
# 200 cycles at tt, and at the other corners more than the compensated bench's count (105 at
# ss_hot, 66 at ff_cold), so that the settled edges before the judged 20 show that the fallback's
# phase error has stopped moving (notes/loop-fallback-slow-settling.md: with the replica and
# amplifier left running it never did). Empty: the deck's count.
LOOP_FALLBACK_NCYC_tt := 200
LOOP_FALLBACK_NCYC_ss_hot := 210
LOOP_FALLBACK_NCYC_ff_cold := 130
.PHONY: loop-fallback fallback-table
$(foreach c,$(CORNERS),$(eval $(call recorded_loop,loop-fallback-$(c),$(c),--at comp=0 --at step_ps=0$(if $(LOOP_FALLBACK_NCYC_$(c)), --at ncyc=$(LOOP_FALLBACK_NCYC_$(c))),$(LOOP_FALLBACK_RUN)/$(c),fallback_run.json)))

# COMP changed while locked, at tt: the compensated loop from the loop bench's start, COMP to 0
# (the fallback) a quarter period after cycle COMP_SWITCH_OFF's REF edge, back to 1 after cycle
# COMP_SWITCH_ON's, COMP_SWITCH_NCYC cycles in all (the deck's compsw1, compsw2, ncyc); then
# scripts/comp_switch.py writes docs/comp_switch.md from the run: the cycles that each change
# takes to settle, and whether every line delay stayed within T/16 of one period.
COMP_SWITCH_RUN ?= build/loop-comp-switch/tt
COMP_SWITCH_OFF := 60
COMP_SWITCH_ON := 130
COMP_SWITCH_NCYC := 200
.PHONY: loop-comp-switch comp-switch-table
$(eval $(call recorded_loop,loop-comp-switch-run,tt,--at step_ps=0 --at compsw1=$(COMP_SWITCH_OFF) --at compsw2=$(COMP_SWITCH_ON) --at ncyc=$(COMP_SWITCH_NCYC),$(COMP_SWITCH_RUN),comp_switch_run.json))
loop-comp-switch: loop-comp-switch-run
	$(PYTHON) scripts/comp_switch.py $(COMP_SWITCH_RUN)
comp-switch-table: setup
	$(PYTHON) scripts/comp_switch.py $(COMP_SWITCH_RUN)

loop-fallback: setup layout
	$(MAKE) --no-print-directory -k -j3 $(addprefix loop-fallback-,$(CORNERS))

fallback-table: setup
	$(PYTHON) scripts/fallback_table.py $(LOOP_FALLBACK_RUN)

# docs/pump_mismatch.png: the pump bench at every corner side by side, each in its own folder
# PUMP_MISMATCH_RUN/CORNER (--samples 0: the nominal run only, which writes pump_table.csv; one
# ngspice process a run, MODEL_BENCH_JOBS=1), then the plot from the corners' folders.
PUMP_MISMATCH_RUN ?= build/pump-mismatch
.PHONY: pump-mismatch-plot
pump-mismatch-plot: setup layout
	@mkdir -p $(PUMP_MISMATCH_RUN); status=0; \
	for c in $(CORNERS); do ( MODEL_BENCH_JOBS=1 signoff sim $(CONFIG) pump --corner $$c --samples 0 --out $(PUMP_MISMATCH_RUN)/$$c \
	  > $(PUMP_MISMATCH_RUN)/$$c.log 2>&1; s=$$?; echo "pump-mismatch-plot: signoff sim pump at $$c exited $$s (log $(PUMP_MISMATCH_RUN)/$$c.log)"; exit $$s ) & done; \
	for j in $(CORNERS); do wait -n || status=1; done; exit $$status
	$(PYTHON) scripts/pump_mismatch_plot.py $(addprefix $(PUMP_MISMATCH_RUN)/,$(CORNERS))

# The window detector and the pump's static window over process, temperature and supply (a sweep
# of its own, not a sign-off): the vwin bench and the pump bench of signoff/odtap.toml, run through
# VWIN_PVT_CONFIG (scripts/vwin_pvt.toml: signoff/odtap.toml with five corners of its own, tt ss ff
# sf fs at 1.8 V and 27 C; its header says why it is not in signoff/) at every combination of
# VWIN_PVT_TEMPS and VWIN_PVT_VDDS, VWIN_PVT_JOBS runs at once (one ngspice process a run:
# MODEL_BENCH_JOBS=1 for the pump's two decks). Each sweep is one `signoff sim` into its own folder
# under VWIN_PVT_RUN, recorded in pvt_run.json beside it: the command, the commit checked out when
# it started and whether tracked files had uncommitted changes then, the start and end (UTC), its
# exit status and its wall and CPU seconds (bash's time: signoff sim and its children).
# The vwin bench runs twice: as signed off (folder vwin), and with its ramp's levels scaled by
# VWIN_PVT_WIDE_KR (the deck's .param kr; folder vwin-wide). The bench reads a threshold only
# inside its slow windows (0.50 .. 0.62 and 1.06 .. 1.22 V) and a few mV from their ends (its post
# script's slope check spans +-5 us, 2.5 mV of the slow ramp): at fs, 125 C, 1.89 V HI's rising
# threshold lies 2.3 mV under 1.22 V and the bench refuses the point. kr = 1.02 moves the windows to
# 0.459 .. 0.632 and 1.081 .. 1.244 V; scripts/vwin_pvt.py takes a point from vwin-wide only where
# vwin failed, says so, and prints how far the two sweeps differ where both passed.
#   make vwin-pvt        all four sweeps, then the table (about 2.5 hours on a loaded machine)
#   make vwin-pvt-sim, vwin-pvt-wide-sim   the two vwin sweeps (45 points each, about 30 s of
#                        CPU a point)
#   make vwin-pvt-pump-sim   the pump sweep (the same 45 points, about 5 CPU-minutes a point: the
#                        bench's 100 ns PFD-driven transient is most of it)
#   make vwin-pvt-static-sim the pump bench's static deck alone with trim codes 0 and 7 in code
#                        4's 70 mV steps (bench pump_static, scripts/pump_static_pvt.py; the pump
#                        bench sweeps them at three points only), COMP = 1, about 30 s a point
#   make vwin-pvt-table  docs/vwin_pvt.md from the four sweeps' folders (scripts/vwin_pvt.py),
#                        which refuses a missing, garbled or stale run or point
#   make vwin-pvt-table VWIN_PVT_OLDER=OLD   the same with the pump's part from OLD, the folder of
#                        all four sweeps on an older design (VWIN_PVT_RUN then needs the two vwin
#                        sweeps alone, on HEAD's design); the page names that design and how it
#                        differs from HEAD's, and takes that section's held window from OLD's own
#                        vwin sweeps (the pump sweep costs about 200 CPU-minutes)
VWIN_PVT_CONFIG := scripts/vwin_pvt.toml
VWIN_PVT_RUN ?= build/vwin-pvt
VWIN_PVT_CORNERS := pvt_tt,pvt_ss,pvt_ff,pvt_sf,pvt_fs
VWIN_PVT_TEMPS := -40,27,125
VWIN_PVT_VDDS := 1.71,1.8,1.89
VWIN_PVT_JOBS := 2
VWIN_PVT_WIDE_KR := 1.02
VWIN_PVT_OLDER ?=
# A rerun of some points of the pump sweep whose runs ended for a cause outside the bench (a deck
# killed by a signal), into the folder pump-rerun: make vwin-pvt-pump-rerun-sim
# VWIN_PVT_RERUN_CORNERS=pvt_tt VWIN_PVT_RERUN_TEMPS=125 VWIN_PVT_RERUN_VDDS=1.71,1.8.
# scripts/vwin_pvt.py takes a point from it only where the pump sweep's own run failed, and says so.
VWIN_PVT_RERUN_CORNERS ?= pvt_tt
VWIN_PVT_RERUN_TEMPS ?= 27
VWIN_PVT_RERUN_VDDS ?= 1.8
# Arguments: target, bench, folder under VWIN_PVT_RUN, more --at settings, and the names of the
# variables that hold the corners, temperatures and supplies.
define recorded_pvt
.PHONY: $(1)
$(1): setup layout
	@mkdir -p $(VWIN_PVT_RUN)
	@set -o pipefail; out=$(VWIN_PVT_RUN)/$(3); commit=$$$$(git rev-parse HEAD); \
	dirty=$$$$(git status --porcelain --untracked-files=no | wc -l); start=$$$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	cmd="signoff sim $(VWIN_PVT_CONFIG) $(2) --corner $($(5)) --at temp=$($(6)) --at vdd=$($(7))$(4) --samples 0 -j $(VWIN_PVT_JOBS) --out $$$$out"; \
	echo "MODEL_BENCH_JOBS=1 $$$$cmd"; \
	TIMEFORMAT='%R %U %S'; { time MODEL_BENCH_JOBS=1 nice -n 5 $$$$cmd > $$$$out.log 2>&1; } 2> $$$$out.time; status=$$$$?; \
	read wall user sys < $$$$out.time; end=$$$$(date -u +%Y-%m-%dT%H:%M:%SZ); mkdir -p $$$$out; \
	printf '{"bench": "%s", "command": "MODEL_BENCH_JOBS=1 %s", "commit": "%s", "dirty_files": %s, "start": "%s", "end": "%s", "exit_status": %s, "wall_s": %s, "cpu_s": %s}\n' \
	  "$(2)" "$$$$cmd" "$$$$commit" "$$$$dirty" "$$$$start" "$$$$end" "$$$$status" "$$$$wall" "$$$$(awk -v u=$$$$user -v s=$$$$sys 'BEGIN { printf "%.1f", u + s }')" > $$$$out/pvt_run.json; \
	cat $$$$out/pvt_run.json; tail -n 3 $$$$out.log; \
	echo "$(1): signoff sim exited $$$$status (a point that a bench refuses is a result: scripts/vwin_pvt.py judges it)"
endef
$(eval $(call recorded_pvt,vwin-pvt-sim,vwin,vwin,,VWIN_PVT_CORNERS,VWIN_PVT_TEMPS,VWIN_PVT_VDDS))
$(eval $(call recorded_pvt,vwin-pvt-wide-sim,vwin,vwin-wide, --at kr=$(VWIN_PVT_WIDE_KR),VWIN_PVT_CORNERS,VWIN_PVT_TEMPS,VWIN_PVT_VDDS))
$(eval $(call recorded_pvt,vwin-pvt-pump-sim,pump,pump,,VWIN_PVT_CORNERS,VWIN_PVT_TEMPS,VWIN_PVT_VDDS))
$(eval $(call recorded_pvt,vwin-pvt-static-sim,pump_static,pump-static,,VWIN_PVT_CORNERS,VWIN_PVT_TEMPS,VWIN_PVT_VDDS))
$(eval $(call recorded_pvt,vwin-pvt-pump-rerun-sim,pump,pump-rerun,,VWIN_PVT_RERUN_CORNERS,VWIN_PVT_RERUN_TEMPS,VWIN_PVT_RERUN_VDDS))
.PHONY: vwin-pvt vwin-pvt-table
vwin-pvt: vwin-pvt-sim vwin-pvt-wide-sim vwin-pvt-pump-sim vwin-pvt-static-sim
	$(PYTHON) scripts/vwin_pvt.py $(VWIN_PVT_RUN)
vwin-pvt-table: setup
	$(PYTHON) scripts/vwin_pvt.py $(VWIN_PVT_RUN)$(if $(VWIN_PVT_OLDER), --older $(VWIN_PVT_OLDER))

# docs/pump_ac.md: odtap_cp's compensation loop and its VDUM follower's loop, each broken at one
# node (benches/pump_ac.sp through benches/pump_ac_bench.py), at trim codes 0 and 7 and VCTRL 0.50 /
# 0.71 / 1.20 V, at every corner. The bench is in PUMP_AC_CONFIG (scripts/pump_ac.toml: signoff/
# odtap.toml and this bench; its header says why it is not in signoff/, so CI does not run it).
# Each corner runs in its own folder PUMP_AC_RUN/CORNER (its log PUMP_AC_RUN/CORNER.log), two at
# once (one ngspice process each: its one deck 7 to 12 s of CPU a corner, 55 s of wall time for
# the five at 050c0ce), then scripts/pump_ac_table.py
# writes the page from the folders, a failed corner as failed with its reason; the target fails
# when a corner failed.
#   make pump-ac          every corner, then the page
#   make pump-ac-CORNER   one corner (no page)
#   make pump-ac-table    the page from the folders as they are
PUMP_AC_CONFIG := scripts/pump_ac.toml
PUMP_AC_RUN ?= build/pump-ac
define pump_ac_corner
.PHONY: pump-ac-$(1)
pump-ac-$(1): setup layout
	@mkdir -p $(PUMP_AC_RUN)
	@echo "signoff sim $(PUMP_AC_CONFIG) pump_ac --corner $(1) --out $(PUMP_AC_RUN)/$(1)"
	@nice -n 5 signoff sim $(PUMP_AC_CONFIG) pump_ac --corner $(1) --out $(PUMP_AC_RUN)/$(1) > $(PUMP_AC_RUN)/$(1).log 2>&1; \
	  s=$$$$?; echo "pump-ac: signoff sim pump_ac at $(1) exited $$$$s (log $(PUMP_AC_RUN)/$(1).log)"; exit $$$$s
endef
$(foreach c,$(CORNERS),$(eval $(call pump_ac_corner,$(c))))
.PHONY: pump-ac pump-ac-table
pump-ac: setup layout
	rm -rf $(PUMP_AC_RUN)
	@status=0; $(MAKE) --no-print-directory -k -j2 $(addprefix pump-ac-,$(CORNERS)) || status=1; \
	$(PYTHON) scripts/pump_ac_table.py $(PUMP_AC_RUN) || status=1; exit $$status
pump-ac-table: setup
	$(PYTHON) scripts/pump_ac_table.py $(PUMP_AC_RUN)

# The PFDEN-release case: benches/loop.sp at each corner with VCTRL at VRST's level (the line at
# its minimum delay: --at vinit=VDD, the corner's own supply as signoff/odtap.limits.toml defines
# the corner, read from there, not kept here), a short run
# (PFDEN_NCYC cycles) and PFDEN's source rising at each of PFDEN_FRACS of the reference cycle after
# REF's source edge at 1 ns + 2 T (200 MHz: 11 ns + f x 5 ns), each run in PFDEN_RUN/CORNER-F;
# PFDEN_JOBS at a time. benches/pfden_release.py reads each folder (the loop bench's own figures do
# not apply to so short a start and are not read).
PFDEN_RUN ?= build/loop-pfden
PFDEN_NCYC ?= 16
PFDEN_FRACS ?= 0.0 0.25 0.5 0.75
PFDEN_JOBS ?= 3
.PHONY: loop-pfden
loop-pfden: setup layout
	@mkdir -p $(PFDEN_RUN)
	@printf '%s\n' $(foreach c,$(CORNERS),$(foreach f,$(PFDEN_FRACS),$(c):$(f))) | xargs -P $(PFDEN_JOBS) -I{} bash -c \
	  'IFS=: read c f <<< "$$1"; v=$$($(PYTHON) -c "import sys, tomllib; d = tomllib.load(open(\"signoff/odtap.limits.toml\", \"rb\")); print(*[k[\"vdd\"] for k in d[\"corner\"] if k[\"name\"] == sys.argv[1]])" $$c); \
	   test -n "$$v" || { echo "loop-pfden: no corner $$c in signoff/odtap.limits.toml"; exit 1; }; t=$$(awk -v f=$$f "BEGIN { printf \"%.4f\", 11 + 5 * f }"); out=$(PFDEN_RUN)/$$c-$$f; \
	   nice -n 5 signoff sim $(CONFIG) loop --corner $$c --at vinit=$$v --at step_ps=0 --at ncyc=$(PFDEN_NCYC) --at pfden_t=$${t}e-9 --out $$out > $$out.log 2>&1; \
	   echo "loop-pfden: $$c, release at $$t ns: signoff sim exited $$? (log $$out.log)"' _ {}
	@status=0; for c in $(CORNERS); do for f in $(PFDEN_FRACS); do t=$$(awk -v f=$$f 'BEGIN { printf "%.4f", 11 + 5 * f }'); \
	  echo "== $$c, PFDEN's source rises at $$t ns ($$f T after REF's source edge)"; \
	  $(PYTHON) benches/pfden_release.py $(PFDEN_RUN)/$$c-$$f $$t | tee $(PFDEN_RUN)/$$c-$$f.figures || status=1; done; done; exit $$status
