#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

name=${1:-channel_control}
case $name in
    channel_control) folder=build/flow; config=$root/flow/config.mk ;;
    quad_control) folder=build/flow_quad; config=$root/flow/quad_control.mk ;;
    *) fail "the design is channel_control or quad_control, not '$name'" ;;
esac

work=$root/$folder
design=$work/results/sky130hd/$name/base
logs=$work/logs/sky130hd/$name/base
reports=$work/reports/sky130hd/$name/base
libs=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=${PDK_ROOT:-}/sky130A/libs.tech/openlane

for tool in openroad yosys klayout make python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
[ -d "$libs" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"

# stock flow from RTL to GDS, two threads
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
        NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $folder/flow.log"
fi

# both corners on the routed design with its own parasitics
if ! FLOW_RESULTS=$design FLOW_TIMING=$work/timing.txt FLOW_SDC=$root/flow/channel_control.sdc \
        SLOW_LIB=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        RC_MAX=$rules/rules.openrcx.sky130A.max.calibre RC_MIN=$rules/rules.openrcx.sky130A.min.calibre \
        openroad -no_init -threads 2 -exit flow/timing.tcl > "$work/timing.log" 2>&1; then
    tail -n 30 "$work/timing.log" >&2
    fail "timing of the routed design stopped, see $folder/timing.log"
fi

python3 flow/figures.py --timing "$work/timing.txt" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
echo "flow_time_s = $(( $(date +%s) - start ))"
