#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
design=$work/results/sky130hd/channel_control/base
logs=$work/logs/sky130hd/channel_control/base
reports=$work/reports/sky130hd/channel_control/base
libs=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=${PDK_ROOT:-}/sky130A/libs.tech/openlane

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in openroad yosys klayout make python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
[ -d "$libs" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"

# stock flow from RTL to GDS, two threads
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see build/flow/flow.log"
fi

# both corners on the routed design with its own parasitics
if ! FLOW_RESULTS=$design FLOW_TIMING=$work/timing.txt FLOW_SDC=$root/flow/channel_control.sdc \
        SLOW_LIB=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        RC_MAX=$rules/rules.openrcx.sky130A.max.calibre RC_MIN=$rules/rules.openrcx.sky130A.min.calibre \
        openroad -no_init -threads 2 -exit flow/timing.tcl > "$work/timing.log" 2>&1; then
    tail -n 30 "$work/timing.log" >&2
    fail "timing of the routed design stopped, see build/flow/timing.log"
fi

python3 flow/figures.py --timing "$work/timing.txt" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
echo "flow_time_s = $(( $(date +%s) - start ))"
