#!/usr/bin/env bash
# odtap_ctrl from RTL to a routed, filled layout through the stock OpenROAD-flow-scripts (ORFS) for
# sky130hd at $FLOW_HOME, then sign-off-style timing of the result with one corner loaded at a time.
#
#   flow/run.sh [BUILD]      BUILD defaults to build/flow (relative paths count from the project's root)
#
# Writes only under BUILD (ORFS's WORK_HOME: results/, logs/, reports/, objects/ below it; the
# flow's make runs in BUILD, so files that ORFS writes into its working folder land there too),
# never inside $FLOW_HOME:
#   BUILD/flow.log                  ORFS's make output
#   BUILD/results/sky130hd/odtap_ctrl/base/6_final.{odb,v,sdc,spef,gds}
#   BUILD/reports/sky130hd/odtap_ctrl/base/5_route_drc.rpt, 6_finish.rpt, synth_stat.txt
#   BUILD/sta/LIB.rpt               flow/sta.tcl's reports, one for each library LIB of
#                                   ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95
#   BUILD/logs/sky130hd/odtap_ctrl/base/6_1_fill.log   the metal fill's log (USE_FILL = 1)
#   BUILD/sta/sta.log
# Environment: FLOW_HOME and PDK_ROOT (required); NUM_CORES (default: nproc); PYTHON_EXE
# (default: python3). Nothing is read from HOME. TMPDIR is set to /tmp (Yosys's abc hangs under a
# long TMPDIR). ODTAP_FLOW_TARGET (default finish) names ORFS's target, for running part of the flow.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
build=${1:-build/flow}
case "$build" in /*) ;; *) build="$root/$build" ;; esac

: "${FLOW_HOME:?flow/run.sh: FLOW_HOME (the flow folder of OpenROAD-flow-scripts) is not set}"
: "${PDK_ROOT:?flow/run.sh: PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
libs="ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95"
for lib in $libs; do
  f="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$lib.lib"
  [ -f "$f" ] || { echo "flow/run.sh: no Liberty $f" >&2; exit 1; }
done
command -v openroad >/dev/null || { echo "flow/run.sh: no openroad on PATH" >&2; exit 1; }
command -v yosys >/dev/null || { echo "flow/run.sh: no yosys on PATH" >&2; exit 1; }

export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}
export PYTHON_EXE=${PYTHON_EXE:-$(command -v python3)}
target=${ODTAP_FLOW_TARGET:-finish}

# Refuse a build folder inside FLOW_HOME: the flow must never write there.
flow_real=$(realpath -m "$FLOW_HOME")
mkdir -p "$build"
build=$(realpath "$build")
case "$build/" in "$flow_real"/*) echo "flow/run.sh: the build folder $build lies inside FLOW_HOME" >&2; exit 1 ;; esac

echo "flow/run.sh: ORFS $target for odtap_ctrl in $build on $NUM_CORES cores"
start=$(date +%s)
cd "$build"
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
     WORK_HOME="$build" NUM_CORES="$NUM_CORES" "$target" > "$build/flow.log" 2>&1; then
  tail -n 40 "$build/flow.log" >&2
  echo "flow/run.sh: ORFS's make $target failed (log $build/flow.log)" >&2
  exit 1
fi
echo "flow/run.sh: ORFS $target done in $(( $(date +%s) - start )) s"
[ "$target" = finish ] || exit 0

results="$build/results/sky130hd/odtap_ctrl/base"
for f in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$f" ] || { echo "flow/run.sh: ORFS left no $results/$f" >&2; exit 1; }
done

# Timing with one library at a time, on the routed database with the extracted parasitics.
mkdir -p "$build/sta"
for corner in $libs; do
  rm -f "$build/sta/$corner.rpt"
  if ! ODTAP_CORNER=$corner ODTAP_RESULTS="$results" ODTAP_SDC="$here/constraint.sdc" \
       ODTAP_STA_REPORT="$build/sta/$corner.rpt" \
       openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$here/sta.tcl" \
       >> "$build/sta/sta.log" 2>&1; then
    tail -n 30 "$build/sta/sta.log" >&2
    echo "flow/run.sh: flow/sta.tcl failed at the $corner library (log $build/sta/sta.log)" >&2
    exit 1
  fi
  [ -s "$build/sta/$corner.rpt" ] || { echo "flow/run.sh: flow/sta.tcl wrote no $corner report" >&2; exit 1; }
done
echo "flow/run.sh: done in $(( $(date +%s) - start )) s; reports in $build/sta"
