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

# Liberty and DIVCLK bound of each sign-off corner, as the configuration names them
lib_dir=$(dirname "$(flow -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')")
corners=$(flow -s print-SIGNOFF_CORNERS | sed -n 's/^SIGNOFF_CORNERS: //p')
repair_ns=$(flow -s print-DIVCLK_NS_REPAIR | sed -n 's/^DIVCLK_NS_REPAIR: //p')
[ -n "$corners" ] && [ -n "$repair_ns" ] || { echo "no sign-off corners or DIVCLK bound in config.mk" >&2; exit 1; }
typical_lib=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
rules_dir=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in $corners; do
    [ -r "$lib_dir/sky130_fd_sc_hd__$corner.lib" ] || { echo "no Liberty file for $corner" >&2; exit 1; }
done
for file in "$typical_lib" "$rules_dir/rules.openrcx.sky130A.max.calibre" \
            "$rules_dir/rules.openrcx.sky130A.min.calibre"; do
    [ -r "$file" ] || { echo "no file at '$file'" >&2; exit 1; }
done

# The router's pin access spends about half its time in malloc. A larger per-thread cache took
# one pin access from 254 s to 157 s of CPU, and changes no result.
export GLIBC_TUNABLES=glibc.malloc.tcache_count=4096

# flow, synthesis to the final report
flow finish > "$work/flow.log" 2>&1 || { echo "the flow failed; see $work/flow.log" >&2; exit 1; }

export FLOW_RESULTS=$work/results/sky130hd/esparl_ctrl/base FLOW_SDC=$here/esparl_ctrl.sdc

# one corner a session, slow corners with the maximum RC extraction and fast ones with the minimum
report() {
    CORNER_NAME=$1 CORNER_LIB=$2 CORNER_RCX=$3 CORNER_SPEF=$work/$1.spef ESPARL_DIVCLK_NS=$4 \
        openroad -no_init -no_splash -exit -threads 1 "$here/$5" > "$work/$6" 2>&1 ||
        { echo "$5 failed at $1; see $work/$6" >&2; exit 1; }
}
for corner in $corners; do
    case $corner in
        ss_*) rc=max ;;
        ff_*) rc=min ;;
        *) echo "no RC extraction for corner $corner" >&2; exit 1 ;;
    esac
    bound=$(flow -s print-DIVCLK_NS_$corner | sed -n "s/^DIVCLK_NS_$corner: //p")
    [ -n "$bound" ] || { echo "no DIVCLK bound for $corner" >&2; exit 1; }
    report "$corner" "$lib_dir/sky130_fd_sc_hd__$corner.lib" \
        "$rules_dir/rules.openrcx.sky130A.$rc.calibre" "$bound" signoff.tcl "signoff_$corner.log"
done
report typical "$typical_lib" "" "$repair_ns" power.tcl power.log
