#!/usr/bin/env bash
# Controller through the stock ORFS flow for ihp-sg13g2, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${CTRL_FLOW_DIR:-$root/build/ctrl_flow}
python=${PYTHON:-python3}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
    PROJECT_ROOT="$root" NUM_CORES=2)

# Fresh run
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "ctrl_flow: the flow stopped, see $work/flow.log"
    exit 1
}

# Sign-off timing of the routed layout
results=$work/results/ihp-sg13g2/ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
CTRL_RESULTS=$results CTRL_SDC=$root/flow/ctrl.sdc \
    SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/signoff_timing.rpt" 2>&1 || {
    tail -n 20 "$work/signoff_timing.rpt"
    echo "ctrl_flow: timing report failed"
    exit 1
}

cd "$root"
"$python" -m dolmen.flow_report "$work"
