#!/bin/bash
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/sequencer_flow}")
work=$out/orfs
results=$work/results/sky130hd/trim_sar/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME="$work" \
        ALFHIV_ROOT="$root" NUM_CORES=3 > "$out/flow.log" 2>&1; then
    tail -40 "$out/flow.log" >&2
    echo "sequencer_flow: the flow failed, log in $out/flow.log" >&2
    exit 1
fi

# TIMING, ONE CORNER A SESSION
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    if ! SEQUENCER_RESULTS=$results SEQUENCER_SDC=$root/flow/sequencer/constraint.sdc \
            SEQUENCER_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
            openroad -no_init -no_splash -exit "$root/flow/sequencer/sta.tcl" > "$out/sta_$name.log" 2>&1; then
        tail -20 "$out/sta_$name.log" >&2
        echo "sequencer_flow: timing at the $name corner failed" >&2
        exit 1
    fi
done

python3 -m measure.sequencer_flow "$work" "$out/sta_slow.log" "$out/sta_fast.log"
