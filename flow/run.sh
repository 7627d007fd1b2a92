#!/usr/bin/env bash
# rimsar SAR logic through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/rimsar_sar/base
kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd

fail() {
    echo "flow: $*" >&2
    exit 1
}

# test whether the first file is missing or older than any other
stale() {
    local target=$1
    shift
    [[ -e $target ]] || return 0
    local source
    for source in "$@"; do
        [[ $source -nt $target ]] && return 0
    done
    return 1
}

# check the tools and the kit
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the stock flow"
[[ -n ${PDK_ROOT:-} && -d $kit ]] || fail "sky130_fd_sc_hd is not under PDK_ROOT"

# start afresh when the configuration changes
# The stock flow's make tracks the RTL and the SDC but not config.mk.
if [[ -e $results/1_2_yosys.v && flow/config.mk -nt $results/1_2_yosys.v ]]; then
    echo "flow: config.mk changed, starting afresh"
    rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
fi

# run the stock flow to the routed design
# make is incremental, so a finished flow only reads its results here.
echo "flow: stock flow, log in build/flow/flow.log"
mkdir -p "$work"
start=$SECONDS
(cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish) > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the stock flow failed"; }
echo "flow: stock flow done in $((SECONDS - start)) s"

# time the routed design at each corner, one Liberty at a time
declare -A liberty=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
for corner in slow fast; do
    log=$work/slack_$corner.log
    if stale "$log" "$results/6_final.odb" "$results/6_final.spef" flow/constraint.sdc flow/slack.tcl; then
        echo "flow: timing at the $corner corner"
        FLOW_CORNER=$corner FLOW_LIBERTY=$kit/lib/sky130_fd_sc_hd__${liberty[$corner]}.lib \
        FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
            openroad -exit -no_init -threads 2 flow/slack.tcl > "$log.tmp" 2>&1 \
            || { tail -n 20 "$log.tmp" >&2; fail "timing at the $corner corner failed"; }
        mv "$log.tmp" "$log"
    fi
done

# check the antenna rule and write the netlist
log=$work/export.log
if stale "$log" "$results/6_final.odb" flow/export.tcl; then
    echo "flow: antenna check and netlist"
    FLOW_RESULTS=$results FLOW_MASTERS=$kit/cdl/sky130_fd_sc_hd.cdl \
    FLOW_CDL=$work/rimsar_sar.cdl FLOW_ANTENNA_REPORT=$work/antenna.rpt \
        openroad -exit -no_init -threads 2 flow/export.tcl > "$log.tmp" 2>&1 \
        || { tail -n 20 "$log.tmp" >&2; fail "antenna check or netlist failed"; }
    mv "$log.tmp" "$log"
fi

# add the wire capacitance for the power bench
if stale "$work/rimsar_sar.spice" "$work/rimsar_sar.cdl" "$results/6_final.spef" \
        scripts/flow_netlist.py scripts/gen_adc_decks.py; then
    python3 scripts/flow_netlist.py "$work/rimsar_sar.cdl" "$results/6_final.spef" \
        "$kit/cdl/sky130_fd_sc_hd.cdl" "$work/rimsar_sar.spice"
fi

# print the figures
python3 scripts/flow_figures.py "$work"
