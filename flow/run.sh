#!/bin/sh
# esparl_ctrl through OpenROAD-flow-scripts on sky130hd, then sign-off timing and power.
# Usage: flow/run.sh WORK_DIR
#
# The flow stops after its final report (routed ODB, SPEF, GDS). Its own `make lvs` fails as
# installed, so no LVS is run on the logic here.
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Every run starts empty, so nothing is reused from an earlier one. Yosys's abc hangs on a
# long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
cd "$work"

# The router's pin access spends about half its time in malloc. A larger per-thread cache took
# one pin access from 254 s to 157 s of CPU, and changes no result.
export GLIBC_TUNABLES=glibc.malloc.tcache_count=4096

# flow, synthesis to the final report
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { echo "the flow failed; see $work/flow.log" >&2; exit 1; }

results=$work/results/sky130hd/esparl_ctrl/base
export FLOW_RESULTS=$results FLOW_SDC=$here/esparl_ctrl.sdc

# sign-off timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CORNER_NAME=$corner CORNER_LIB=$lib openroad -no_init -no_splash -exit -threads 1 \
        "$here/signoff.tcl" > "$work/signoff_$corner.log" 2>&1 \
        || { echo "sign-off timing failed at $corner; see $work/signoff_$corner.log" >&2; exit 1; }
done

# power and area at typical
CORNER_NAME=typical CORNER_LIB=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib \
    openroad -no_init -no_splash -exit -threads 1 "$here/power.tcl" > "$work/power.log" 2>&1 \
    || { echo "the power report failed; see $work/power.log" >&2; exit 1; }
