#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() { echo "flow: $*" >&2; exit 1; }

# DESIGN
# One folder under flow/ a design, with its config.mk and constraint.sdc: cal_sar (sdm's logic,
# the default) or sdm3_logic (the calibration search and the overload reset of sdm3).
(( $# <= 1 )) || fail "usage: flow/run.sh [DESIGN]"
design=${1:-cal_sar}
[[ $design =~ ^[a-z0-9_]+$ ]] || fail "design name $design is not a folder name"
config=$root/flow/$design/config.mk
sdc=$root/flow/$design/constraint.sdc
[ -f "$config" ] && [ -f "$sdc" ] || fail "flow/$design holds no config.mk and constraint.sdc"

for tool in make openroad yosys python3 nproc; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# Each design has a folder of its own, so that two designs can run side by side.
work=$root/build/flow/$design
shown=build/flow/$design
results=$work/results/sky130hd/$design/base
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
    DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores") \
    >"$work/flow.log" 2>&1 || fail "the flow failed, see $shown/flow.log"
[ -f "$results/6_final.odb" ] || fail "the flow left no 6_final.odb"

# TIMING
# ss at 1.60 V with maximum RC, ff at 1.95 V with minimum RC
time_corner() {
    local corner=$1 lib=$2 rc=$3
    CORNER=$corner LIBERTY="$liberty/$lib" RC_RULES="$rules/$rc" ODB="$results/6_final.odb" \
        SDC="$sdc" OUT="$work/timing" \
        openroad -no_init -no_splash -exit "$root/flow/time.tcl" \
        >"$work/timing/$corner.log" 2>&1 || fail "timing at $corner failed, see $shown/timing/$corner.log"
}
time_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

python3 "$root/flow/figures.py" \
    --corner "slow=$work/timing/slow.log" \
    --corner "fast=$work/timing/fast.log" \
    --route-metrics "$work/logs/sky130hd/$design/base/5_2_route.json" \
    --route-report "$work/reports/sky130hd/$design/base/5_route_drc.rpt"
