#!/usr/bin/env bash
# Routes badc_logic with the stock flow, then re-times the result at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
case "$work/" in
    "$FLOW_HOME"/*) echo "run.sh: refusing to build inside FLOW_HOME ($work)" >&2; exit 2 ;;
esac

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

results="$work/results/sky130hd/badc_logic/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
    case $corner in
        slow) library="$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
        fast) library="$liberty/sky130_fd_sc_hd__ff_100C_1v95.lib" ;;
    esac
    ODB_FILE="$results/6_final.odb" SDC_FILE="$root/flow/constraint.sdc" LIBERTY_FILE="$library" \
        RCX_RULES="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" CORNER_NAME=$corner \
        openroad -no_init -no_splash -exit "$root/flow/retime.tcl" | tee "$work/retime_$corner.log"
done
