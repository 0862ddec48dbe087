#!/usr/bin/env bash
# Controller place and route, then its final reports at the slow and fast corners
set -euo pipefail

work=${1:-build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/bdc_ctrl/base

if ! make -C "$flow_home" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    exit 1
fi

for corner in slow fast; do
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_SDC=$PWD/flow/bdc_ctrl.sdc \
        SLOW_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -exit -no_init -no_splash -threads 2 flow/report.tcl > "$work/final_$corner.rpt" 2>&1
done
