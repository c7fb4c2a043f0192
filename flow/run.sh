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

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")

# Every run starts empty, so nothing is reused from an earlier one. Yosys's abc hangs on a
# long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
cd "$work"

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "$@"
}

# Liberty as the configuration names it, so that sign-off times the corners that were repaired
slow_lib=$(flow -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$(flow -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
typical_lib=$(dirname "$slow_lib")/sky130_fd_sc_hd__tt_025C_1v80.lib
for lib in "$slow_lib" "$fast_lib" "$typical_lib"; do
    [ -r "$lib" ] || { echo "no Liberty file at '$lib'" >&2; exit 1; }
done

# The router's pin access spends about half its time in malloc. A larger per-thread cache took
# one pin access from 254 s to 157 s of CPU, and changes no result.
export GLIBC_TUNABLES=glibc.malloc.tcache_count=4096

# flow, synthesis to the final report
flow finish > "$work/flow.log" 2>&1 || { echo "the flow failed; see $work/flow.log" >&2; exit 1; }

export FLOW_RESULTS=$work/results/sky130hd/esparl_ctrl/base FLOW_SDC=$here/esparl_ctrl.sdc

# one corner a session
report() {
    CORNER_NAME=$1 CORNER_LIB=$2 openroad -no_init -no_splash -exit -threads 1 "$here/$3" \
        > "$work/$4" 2>&1 || { echo "$3 failed at $1; see $work/$4" >&2; exit 1; }
}
report slow "$slow_lib" signoff.tcl signoff_slow.log
report fast "$fast_lib" signoff.tcl signoff_fast.log
report typical "$typical_lib" power.tcl power.log
