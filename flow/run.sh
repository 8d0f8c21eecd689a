#!/bin/bash
# trim SAR through the stock ORFS flow on sky130hd, then OpenSTA at each corner
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
mkdir -p "$work"
export ALOTEG_ROOT=$root
# two threads: the machine's cores are shared with the analog benches
export NUM_CORES=2

# The flow runs from its work folder, so nothing it writes lands in $FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the ORFS run failed (see $work/flow.log)" >&2
    exit 1
fi
cd "$root"

results=$work/results/sky130hd/aloteg_trim_sar/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS=$results LIBERTY=$liberty SDC=$root/flow/aloteg_trim_sar.sdc \
        openroad -no_init -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; echo "flow: OpenSTA failed at $corner" >&2; exit 1; }
done

/usr/bin/python3 flow/figures.py --sta-slow "$work/sta_slow.log" --sta-fast "$work/sta_fast.log" \
    --route-metrics "$work/logs/sky130hd/aloteg_trim_sar/base/5_2_route.json" \
    --route-drc "$work/reports/sky130hd/aloteg_trim_sar/base/5_route_drc.rpt"
