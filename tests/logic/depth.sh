#!/usr/bin/env bash
# The logic's deepest register-to-register path at ss_100C_1v60, before any wire: Yosys maps the
# RTL on the kit's sky130_fd_sc_hd cells (synth, dfflibmap, abc with the ss_100C_1v60 liberty),
# then OpenSTA times it with ideal clocks: REF at 5 ns on the port `ref`, the logic's clock its
# divide-by-two (a generated clock on the divider flip-flop's Q), inputs and outputs at 0 delay,
# no wire load (abc leaves out the kit's lpflow power-gating cells). Prints the worst setup path
# of the logic's clock with its cell levels (gates after the launching flip-flop).
# Usage: tests/logic/depth.sh [RTL] [OUT_DIR]   (defaults rtl/odtap_ctrl.sv, build/logic-depth)
# A pre-divider RTL (a port `clk`) is timed with clk as a 10 ns clock.
set -euo pipefail
RTL=$(realpath "${1:-rtl/odtap_ctrl.sv}")
OUT=${2:-build/logic-depth}
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
[ -f "$LIB" ] || { echo "depth: no liberty $LIB" >&2; exit 1; }
mkdir -p "$OUT"
cd "$OUT"
TMPDIR=/tmp yosys -q -l yosys.log -p "read_slang $RTL; synth -top odtap_ctrl; dfflibmap -liberty $LIB; \
  abc -liberty $LIB -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean; stat -liberty $LIB; write_verilog -noattr -noexpr net.v" >/dev/null
if grep -q 'input \\ref ' net.v; then
  # the divider: the flip-flop whose clock pin is the port ref
  clocks='create_clock -name ref -period 5 [get_ports ref]
set div [get_cells -of_objects [get_nets ref]]
create_generated_clock -name clk -source [get_ports ref] -divide_by 2 [get_pins -of_objects $div -filter "direction == output"]
set ins [delete_from_list [all_inputs] [get_ports ref]]'
else
  clocks='create_clock -name clk -period 10 [get_ports clk]
set ins [delete_from_list [all_inputs] [get_ports clk]]'
fi
cat > sta.tcl <<TCL
read_liberty $LIB
read_verilog net.v
link_design odtap_ctrl
$clocks
set_input_delay 0 -clock clk \$ins
set_output_delay 0 -clock clk [all_outputs]
report_checks -path_delay max -group_path_count 1 -path_group clk -fields {fanout net} -digits 3
report_checks -path_delay max -group_path_count 8 -path_group clk -format end
TCL
sta -no_splash -exit sta.tcl > sta.log 2>&1 || { cat sta.log; exit 1; }
cat sta.log
levels=$(awk '/^Startpoint/{p=1} p && /\/(X|Y|Q|Q_N) \(/{n++} /data arrival time/{if(p){print n-1; exit}}' sta.log)
echo "depth: cell levels between the launching flip-flop and the endpoint: $levels"
grep -m1 "Chip area" yosys.log || true
