#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    sequencer through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

# ORFS keeps stages that it thinks current, so every run starts afresh
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
start=$(date +%s)

# Two cores, because the machine is shared with the simulations
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    TOBRA_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        exit 1
    }

echo "flow time: $(( $(date +%s) - start )) s" | tee "$work/flow_time.txt"
