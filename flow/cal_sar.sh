#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
work=$out/work
results=$work/results/sky130hd/cal_sar/base
reports=$work/reports/sky130hd/cal_sar/base
logs=$work/logs/sky130hd/cal_sar/base

# yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp TERM=xterm

rm -rf "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
    finish drc > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log"; exit 1; }

for corner in slow fast; do
    case $corner in
        slow) liberty=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CORNER=$corner LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$liberty \
        ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$out/timing_$corner.log"; exit 1; }
done

cd "$root"
python3 -m meas.flow --timing "$out/timing_slow.log" "$out/timing_fast.log" \
    --route-drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --drc "$reports/6_drc_count.rpt"
