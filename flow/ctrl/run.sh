#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must be set}"
work=${SIGNOFF_DIR:-$root/build/flow/ctrl}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work")

# stock flow
# Earlier results are removed first, because make would take them as up to date. The flow saves
# its images through Qt, which would otherwise make a runtime folder under /tmp.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime" "$work"/*.rpt
mkdir -p -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime
start=$SECONDS
if ! (cd "$work" && "${orfs[@]}" finish) >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: routed in $((SECONDS - start)) s" >&2

# sign-off timing, one corner a run
for check in max min; do
    if [ "$check" = max ]; then corner=SLOW; report=setup; fi
    if [ "$check" = min ]; then corner=FAST; report=hold; fi
    liberty=$(cd "$work" && "${orfs[@]}" -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
    if [ ! -f "$liberty" ]; then
        echo "flow: no single ${corner}_LIB_FILES in flow/ctrl/config.mk (read '$liberty')" >&2
        exit 1
    fi
    if ! STA_LIBERTY=$liberty STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
            STA_SDC=$root/flow/ctrl/constraint.sdc STA_CHECK=$check STA_REPORT=$work/$report.rpt \
            sta -no_init -no_splash -exit "$root/flow/ctrl/sta.tcl" >"$work/sta_$report.log" 2>&1; then
        cat "$work/sta_$report.log" >&2
        echo "flow: OpenSTA failed on the $report check" >&2
        exit 1
    fi
    if grep -q -E "^(Error|Warning)" "$work/sta_$report.log"; then
        cat "$work/sta_$report.log" >&2
        echo "flow: OpenSTA complained on the $report check" >&2
        exit 1
    fi
done

cd "$root"
python3 -m abocfia.flow "$work"
