#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() { echo "flow: $*" >&2; exit 1; }

for tool in make openroad yosys python3 nproc; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

work=$root/build/flow
results=$work/results/sky130hd/cal_sar/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

# Other runs share the machine: four cores at most
cores=$(nproc)
(( cores > 4 )) && cores=4

# FLOW
# Always from scratch, so that no stale result stands for this run. A caller's make flags
# (make signoff runs the configurations with -j and -O) must not reach the flow's make,
# whose steps are not safe to run in parallel.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work/timing"
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/cal_sar/config.mk" WORK_HOME="$work" NUM_CORES="$cores") \
    >"$work/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"
[ -f "$results/6_final.odb" ] || fail "the flow left no 6_final.odb"

# TIMING
# ss at 1.60 V with maximum RC, ff at 1.95 V with minimum RC
time_corner() {
    local corner=$1 lib=$2 rc=$3
    CORNER=$corner LIBERTY="$liberty/$lib" RC_RULES="$rules/$rc" ODB="$results/6_final.odb" \
        SDC="$root/flow/cal_sar/constraint.sdc" OUT="$work/timing" \
        openroad -no_init -no_splash -exit "$root/flow/time.tcl" \
        >"$work/timing/$corner.log" 2>&1 || fail "timing at $corner failed, see build/flow/timing/$corner.log"
}
time_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

python3 "$root/flow/figures.py" \
    --corner "slow=$work/timing/slow.log" \
    --corner "fast=$work/timing/fast.log" \
    --route-metrics "$work/logs/sky130hd/cal_sar/base/5_2_route.json" \
    --route-report "$work/reports/sky130hd/cal_sar/base/5_route_drc.rpt"
