#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd, then timing of the routed block at the slow and fast Liberty.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

fail() {
  echo "sequencer_flow: $*" >&2
  exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for file in "$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib" "$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
            "$rules.max.calibre" "$rules.min.calibre"; do
  [ -f "$file" ] || fail "$file is missing"
done

# FLOW
# Old results are removed first because the flow's make rules would otherwise keep stale steps.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$SECONDS
if ! TMPDIR=/tmp NUM_CORES=2 make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
     FLOW_VARIANT=base finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "flow took $((SECONDS - start)) s" >&2

results=$work/results/sky130hd/sequencer/base
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"

# TIMING
# One corner is loaded at a time, with the slow Liberty against maximum RC and the fast against minimum.
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max
  else
    lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min
  fi
  rm -f "$work/timing_$corner.txt"
  FLOW_ODB=$results/6_final.odb FLOW_SDC=$here/constraint.sdc FLOW_LIBERTY=$lib \
  FLOW_RCX_RULES=$rules.$rc.calibre FLOW_FIGURES=$work/timing_$corner.txt \
    openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl" >"$work/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/timing_$corner.log"
done

# FIGURES
PYTHONPATH="$here/../.." python3 -m giamix.sequencer_flow "$work"
