#!/bin/sh
# ==============================================================================
# run.sh  Stock OpenROAD flow on sar_ctrl, slack and violations
# ==============================================================================
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=$root/build/flow
flow=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-2}

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
make -C "$flow" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log" >&2
  echo "run.sh: flow failed, see $work/flow.log" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# One session per corner, as a corner's own tree latency is only right
# with that corner loaded alone.
results=$work/results/sky130hd/sar_ctrl/base
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(make -s -C "$flow" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    "print-$key" | sed -n "s/^$key: //p")
  SAR_CTRL_CORNER=$corner SAR_CTRL_RESULTS=$results SAR_CTRL_LIB=$lib \
    openroad -no_init -no_splash -exit "$here/slack.tcl" > "$work/slack_$corner.log" 2>&1 || {
    cat "$work/slack_$corner.log" >&2
    exit 1
  }
done

python3 "$here/figures.py" "$work"
