#!/bin/bash
# Trim sequencer through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/trim_sequencer/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Start afresh, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow from synthesis to the final report
echo "stock flow on sky130hd, log in build/flow/flow.log"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "the stock flow failed" >&2
    exit 1
fi

# Time each corner alone, and take power at tt
for corner in ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80; do
    echo "timing at $corner"
    log=$work/timing_$corner.log
    if ! LIBERTY=$library/sky130_fd_sc_hd__$corner.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
            sta -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "timing at $corner failed" >&2
        exit 1
    fi
done

# Print the figures
cd "$root"
python3 -m virel.flow "$work"
