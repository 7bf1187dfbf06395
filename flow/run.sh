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

# KLayout's DRC runs on one thread, from a copy of the kit's deck
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$deck" > "$work/sky130hd.lydrc"

# Two cores, because the machine is shared with the simulations
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    TOBRA_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" \
    finish drc > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        exit 1
    }

echo "flow time: $(( $(date +%s) - start )) s" | tee "$work/flow_time.txt"
