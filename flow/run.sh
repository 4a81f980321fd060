#!/usr/bin/env bash
# flow/run.sh: naksar_logic placed and routed by the OpenROAD flow (OpenROAD-flow-scripts in
# $FLOW_HOME, platform sky130hd; flow/config.mk, flow/constraint.sdc), then its figures.
# Run from anywhere: `make flow` runs it by hand, and the bench `flow` of signoff/naksar.toml
# under signoff.
#
# Steps, all in the work folder ($SIGNOFF_DIR under signoff, else build/flow), never in $FLOW_HOME:
#   1. make -f $FLOW_HOME/Makefile ... finish   synthesis (read_slang), floorplan, placement, clock
#      tree, global and detailed routing, fill, final report, GDS
#   2. ... drc                                  the platform's KLayout DRC deck on the final GDS
#   3. ... run RUN_SCRIPT=flow/slack.tcl        worst setup and hold slack at each corner
#   4. flow/figures.py                          reads the flow's reports and prints the figures
#   5. flow/cmp_flops.py                        the flip-flops that cmp reaches in the routed
#                                               netlist (cmp_flops)
# The flow's `make lvs` is not called: on sky130hd it stops while reading the platform's cell CDL
# (docs/failures.md). Each step's output goes to its log in the work folder (flow.log, drc.log,
# slack.log); a step that fails prints the end of its log and the script exits 1. The flow's cores:
# FLOW_CORES (default 2).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp           # Yosys's abc hangs under a long TMPDIR
mkdir -p "$work"
cd "$work"
rm -rf results logs reports objects   # the flow's own folders: every run starts from the RTL

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$cores")

step() {  # step NAME LOG ARGS...: one make call of the flow, its output to LOG
  local name=$1 log=$2
  shift 2
  local t0=$SECONDS
  if ! "${orfs[@]}" "$@" > "$log" 2>&1; then
    echo "flow: step $name failed; the end of $work/$log:"
    tail -n 25 "$log" | sed 's/^/  | /'
    exit 1
  fi
  echo "flow: step $name done in $((SECONDS - t0)) s"
}

start=$SECONDS
step finish flow.log finish
step drc drc.log drc
step slack slack.log run RUN_SCRIPT="$root/flow/slack.tcl"
echo "flow: whole run $((SECONDS - start)) s on $cores cores"
python3 "$root/flow/figures.py" "$work"
# the flip-flops that cmp reaches in the routed netlist (the design review's D4: one)
python3 "$root/flow/cmp_flops.py" "$work/results/sky130hd/naksar_logic/base/6_final.v"
