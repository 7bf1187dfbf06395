#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer.sh    sequencer testbench and reset run in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Compile and run
for top in tobra_seq_tb tobra_seq_reset_tb; do
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$work/$top.vvp" \
        -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v" \
        rtl/tobra_seq.sv tests/tobra_seq_tb.sv
    vvp -n "$work/$top.vvp" > "$work/$top.log"
done

# Read one count from a log, or stop
count() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$work/$1.log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "sequencer: no '$2' count in $1.log" >&2
        exit 1
    fi
    echo "$value"
}

checks=$(count tobra_seq_tb checks)
random_failures=$(count tobra_seq_tb failures)
reset_failures=$(count tobra_seq_reset_tb reset_failures)
unknown_outputs=$(count tobra_seq_reset_tb unknown_outputs)
random_ready_edges=$(count tobra_seq_tb ready_clock_edges)
reset_ready_edges=$(count tobra_seq_reset_tb ready_clock_edges)

grep -E '^(FAIL|UNKNOWN)' "$work"/tobra_seq_tb.log "$work"/tobra_seq_reset_tb.log \
    | head -n 20 || true

# Figures
echo "checks = $checks"
echo "enable_rises = $(count tobra_seq_tb enable_rises)"
echo "failures = $(( random_failures + reset_failures ))"
echo "unknown_outputs = $unknown_outputs"
echo "ready_clock_edges = $(( random_ready_edges + reset_ready_edges ))"
