#!/usr/bin/env bash
# ============================================================================
# run.sh  control logic through the stock ORFS flow
# ============================================================================
set -euo pipefail

project="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$project/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${LOCK_ACTIVITY:?LOCK_ACTIVITY must name the locked activity that benches/flow.py writes}"
test -s "$LOCK_ACTIVITY"

# The flow's make and scripts split paths at spaces, so a clone or work folder
# whose path holds one is run from a staged copy and moved back afterwards.
target="$work"
if [[ "$project$work" == *" "* ]]; then
    stage="$(mktemp -d)"
    trap 'rm -rf "$stage"' EXIT
    mkdir -p "$stage/project" "$stage/work"
    cp -r "$project/rtl" "$project/flow" "$stage/project/"
    project="$stage/project"
    work="$stage/work"
fi

results="$work/results/ihp-sg13g2/pll_ctrl/base"
reports="$work/reports/ihp-sg13g2/pll_ctrl/base"

# ---------------------------------------------------------------- flow
# Results, reports and logs go under the work folder, never into FLOW_HOME.
# The flow's make does not track the configuration, so every run starts clean.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" \
    PROJECT_DIR="$project" \
    FLOW_DIR="$project/flow" \
    finish

# ---------------------------------------------------------------- power
rm -f "$reports/6_power_typ.rpt"
RESULTS_DIR="$results" REPORTS_DIR="$reports" \
TYP_LIB_FILES="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
    openroad -exit -no_init -no_splash -threads 2 "$project/flow/power.tcl" > "$work/power.log" 2>&1 \
    || { tail -20 "$work/power.log" >&2; exit 1; }

# ---------------------------------------------------------------- staged copy
if [[ "$work" != "$target" ]]; then
    rm -rf "$target/results" "$target/logs" "$target/reports" "$target/objects" "$target/power.log"
    mv "$work"/* "$target/"
fi
