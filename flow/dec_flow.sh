#!/bin/sh
# The sinc3 decimator through the kit's stock OpenROAD flow ($FLOW_HOME, sky130hd), then timed at
# the slow and fast corners, each with its own Liberty alone (flow/dec_sta.tcl).
# Usage, from the project's root:  flow/dec_flow.sh [-o DIR]
#   DIR   work folder (the flow's logs, objects, reports, results): $SIGNOFF_DIR under signoff,
#         else build/dec_flow; emptied of the flow's folders first; nothing is written to $FLOW_HOME
# Prints route_violations (the detailed router's final DRC count), setup_slack_ns and hold_slack_ns
# (worst of the two corners, in ns), the per-corner slacks and cells (standard cells, no fill or taps).
# Exits non-zero if the flow fails or a figure can't be read.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/dec_flow}
if [ "${1:-}" = "-o" ]; then out=$2; shift 2; fi
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
base=sky130hd/sinc3/base

start=$(date +%s)
make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" DEC_ROOT="$root" \
    WORK_HOME="$out" NUM_CORES=2 route > "$out/dec_flow.log" 2>&1 \
    || { tail -40 "$out/dec_flow.log" >&2; echo "dec_flow: the flow failed (see $out/dec_flow.log)" >&2; exit 1; }

# the detailed router's final count, from its metrics; its report must be there too
test -f "$out/reports/$base/5_route_drc.rpt" || { echo "dec_flow: no 5_route_drc.rpt" >&2; exit 1; }
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$out/logs/$base/5_2_route.json")
[ -n "$drc" ] || { echo "dec_flow: no DRC count in 5_2_route.json" >&2; exit 1; }

# slow: ss, 1.60 V, -40 C with max RC; fast: ff, 1.95 V, -40 C with min RC (the Liberty nearest the
# specification's 1.62 to 1.98 V; on this layout ss at -40 C gave less setup slack than at 100 C,
# and ff at -40 C less hold slack than at 100 C)
for corner in slow fast; do
    case $corner in
        slow) liberty=sky130_fd_sc_hd__ss_n40C_1v60.lib; rc=max ;;
        fast) liberty=sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
    esac
    DEC_CORNER=$corner DEC_LIB=$lib/$liberty DEC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
    DEC_ODB=$out/results/$base/5_route.odb DEC_SDC=$root/flow/sinc3.sdc DEC_OUT=$out \
        openroad -exit -no_init -threads 2 "$root/flow/dec_sta.tcl" > "$out/dec_sta_$corner.log" 2>&1 \
        || { tail -20 "$out/dec_sta_$corner.log" >&2; echo "dec_flow: timing at $corner failed" >&2; exit 1; }
done

figure() {  # figure NAME FILE: the number printed as NAME = number, or fail
    v=$(sed -n "s/^$1 = \([-0-9.e+]*\)\$/\1/p" "$2" | tail -1)
    [ -n "$v" ] || { echo "dec_flow: no $1 in $2" >&2; exit 1; }
    echo "$v"
}
ss=$(figure setup_slack_slow_ns "$out/dec_sta_slow.log")
sf=$(figure setup_slack_fast_ns "$out/dec_sta_fast.log")
hs=$(figure hold_slack_slow_ns "$out/dec_sta_slow.log")
hf=$(figure hold_slack_fast_ns "$out/dec_sta_fast.log")
cells=$(figure cells "$out/dec_sta_slow.log")

echo "route_violations = $drc"
echo "setup_slack_slow_ns = $ss"
echo "setup_slack_fast_ns = $sf"
echo "hold_slack_slow_ns = $hs"
echo "hold_slack_fast_ns = $hf"
awk -v a="$ss" -v b="$sf" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$hs" -v b="$hf" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
echo "cells = $cells"
echo "dec_flow: $(( $(date +%s) - start )) s"
