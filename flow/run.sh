#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  trim search through the stock OpenROAD flow, then timing
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/pc_search/base
reports=$work/reports/ihp-sg13g2/pc_search/base
export TMPDIR=/tmp

# ---------------------------------------------------------------- flow
# Every run starts clean, since make does not see a change to config.mk.
# The flow's own lvs target fails as installed and is not run.
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
start=$(date +%s)
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "run.sh: flow failed, see $work/flow.log"; exit 1; }
echo "run.sh: flow finished in $(( $(date +%s) - start )) s"

# ---------------------------------------------------------------- corners
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
    > "$reports/timing_$corner.rpt" 2>&1 || { tail -n 20 "$reports/timing_$corner.rpt"; echo "run.sh: timing failed at $corner"; exit 1; }
  grep '_slack_ns = ' "$reports/timing_$corner.rpt" | sed "s/^/run.sh: $corner /"
done
