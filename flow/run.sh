#!/usr/bin/env bash
# PLL logic flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/sky130hd/pll_logic/base
reports=$work/reports/sky130hd/pll_logic/base
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
flow=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Start clean
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the routed, filled layout
echo "flow: synthesis to routed layout in $work"
"${flow[@]}" finish

# Check the GDS with the platform's KLayout deck
# The deck asks for four threads, so a copy with two runs in its place.
deck=$work/sky130hd_drc.lydrc
sed 's/^threads(4)$/threads(2)/' "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(2)$' "$deck"
echo "flow: KLayout DRC of 6_final.gds"
"${flow[@]}" KLAYOUT_DRC_FILE="$deck" drc

# Time each corner in its own session
for corner in slow fast; do
    case $corner in
        slow) library=$libraries/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) library=$libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing at the $corner corner"
    CORNER_NAME=$corner CORNER_LIB=$library CONSTRAINTS=$root/flow/constraints.sdc \
        FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
        openroad -no_init -no_splash -exit "$root/flow/corner_timing.tcl" > "$reports/timing_$corner.rpt"
done
echo "flow: done"
