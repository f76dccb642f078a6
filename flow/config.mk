# odtap_ctrl through the stock OpenROAD-flow-scripts (ORFS) for sky130hd: the design's settings,
# read by ORFS's Makefile as DESIGN_CONFIG (flow/run.sh passes it, with every output folder under
# the build folder). Paths are absolute, from this file's own folder, so that the flow can run in
# any folder.
ODTAP_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ODTAP_ROOT := $(patsubst %/,%,$(dir $(ODTAP_FLOW_DIR)))

export PLATFORM    = sky130hd
export DESIGN_NAME = odtap_ctrl

# The RTL is SystemVerilog with an escaped port name (\ref): ORFS's synthesis reads it through
# Yosys's built-in read_slang (scripts/synth_preamble.tcl: SYNTH_HDL_FRONTEND = slang).
export VERILOG_FILES      = $(ODTAP_ROOT)/rtl/odtap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ODTAP_FLOW_DIR)/constraint.sdc
# The same SDC under a name of the project's own: POST_CTS_TCL sources it again once the tree is
# built, when ORFS has unset SDC_FILE.
export ODTAP_SDC          = $(ODTAP_FLOW_DIR)/constraint.sdc

# Synthesis: Yosys's own abc pass is left out of `synth` (ORFS still maps with its abc script
# afterwards); abc hangs where TMPDIR is long (flow/run.sh sets TMPDIR=/tmp as well).
export SYNTH_ARGS = -noabc

# Floorplan: a small square die, the core about 5.5 um inside it on each side (twelve sites of
# 0.46 um in x, two rows of 2.72 um in y; ORFS snaps the core to its rows) for the pins; the
# figures of the last run (cells, utilisation) are in the README's flow section.
export DIE_AREA  = 0 0 165.6 165.6
export CORE_AREA = 5.52 5.44 160.08 160.16
export PLACE_DENSITY = 0.60

# Timing corners: the stock flow repairs every corner listed here, each library of the range's
# ends: the kit's slow library hot and cold (ss_100C_1v60, ss_n40C_1v60: the kit is slower cold
# than hot at 1.60 V) and its fast library cold and hot (ff_n40C_1v95, ff_100C_1v95). ORFS reads
# <NAME>_LIB_FILES for each name in CORNERS (scripts/read_liberty.tcl). Synthesis maps on the
# platform's typical library (LIB_FILES, platforms/sky130hd/config.mk).
ODTAP_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95
export SS_100C_1V60_LIB_FILES = $(ODTAP_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_N40C_1V60_LIB_FILES = $(ODTAP_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_N40C_1V95_LIB_FILES = $(ODTAP_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FF_100C_1V95_LIB_FILES = $(ODTAP_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Metal fill after routing (ORFS's density_fill with the platform's rules, FILL_CONFIG): the
# stock default USE_FILL = 0 copies the routed database unchanged into 6_1_fill.odb.
export USE_FILL = 1

# Repair: hold fixed with 100 ps to spare, setup with 50 ps, so that flow/sta.tcl's one-corner
# timing (which does not mix the corners' latencies) still meets with the margin of the stock
# flow's estimate.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The generated clock clk sits on a buffer that flow/post_synth.tcl inserts after the divider
# register (clkdiv_buf), sourced after synthesis's netlist is loaded.
export POST_SYNTH_TCL = $(ODTAP_FLOW_DIR)/post_synth.tcl

# After the tree: the port budgets follow the built tree, so ORFS's own repair after CTS is
# skipped and flow/post_cts.tcl sources the SDC again with ::clock_tree_built set, then repairs
# timing and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ODTAP_FLOW_DIR)/post_cts.tcl

# The detailed router's seed (the flow's only seed), fixed.
export OR_SEED = 17
