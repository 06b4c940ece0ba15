#!/bin/bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer_reset}
mkdir -p "$work"
log=$work/trim_sar_reset.log

iverilog -g2012 -o "$work/trim_sar_reset.vvp" rtl/trim_sar.sv tests/logic/trim_sar_reset_tb.sv
if ! vvp -n "$work/trim_sar_reset.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "sequencer_reset: vvp failed" >&2
    exit 1
fi

# The figure counts only if the testbench ran to its end.
if ! grep -qx 'reset test finished' "$log"; then
    cat "$log" >&2
    echo "sequencer_reset: the testbench did not reach its end" >&2
    exit 1
fi
figures=$(grep -cx 'unknown_outputs = [0-9]\+' "$log" || true)
if [ "$figures" != 1 ]; then
    cat "$log" >&2
    echo "sequencer_reset: expected one unknown_outputs line, found $figures" >&2
    exit 1
fi
grep -v -x 'reset test finished' "$log" | grep -v '\$finish called'
