#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic.sh  restore sequencer benches in Icarus
# ---------------------------------------------------------------------------

set -u -o pipefail

run_dir="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$run_dir"

# Messages go to stderr, so that stdout carries figures only.
stop() {
    echo "run_logic: $*" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# Compile
# ---------------------------------------------------------------------------
compile() {
    local bench=$1
    shift
    iverilog -g2012 -Wall -s "$bench" -o "$run_dir/$bench.vvp" "$@" \
        > "$run_dir/$bench.compile.log" 2>&1 \
        || stop "$bench did not compile; see $run_dir/$bench.compile.log"
}

compile restore_seq_tb rtl/restore_seq.sv rtl/read_path_model.sv tb/restore_seq_tb.sv
compile reset_tb       rtl/restore_seq.sv tb/reset_tb.sv

# ---------------------------------------------------------------------------
# Simulate
# ---------------------------------------------------------------------------
simulate() {
    local bench=$1
    vvp -n "$run_dir/$bench.vvp" > "$run_dir/$bench.log" 2>&1 \
        || stop "$bench ended with exit code $?; see $run_dir/$bench.log"
}

simulate restore_seq_tb
simulate reset_tb

# ---------------------------------------------------------------------------
# Summary lines
# ---------------------------------------------------------------------------
# Each bench prints its summary once, just before $finish. A bench that ends
# without it, or prints it twice or in another form, gives no figure.
summary() {
    local bench=$1 pattern=$2 log="$run_dir/$1.log" count value
    count=$(grep -c "^$bench: " "$log")
    [ "$count" = 1 ] || stop "$bench printed $count summary lines; see $log"
    value=$(sed -n -E "s/^$pattern\$/\\1/p" "$log")
    [ -n "$value" ] || stop "$bench printed a summary line that does not parse; see $log"
    echo "$value"
}

failures=$(summary restore_seq_tb 'restore_seq_tb: failures = ([0-9]+) after [0-9]+ restores') || exit 1
unknown=$(summary reset_tb 'reset_tb: unknown output bit-samples = ([0-9]+)') || exit 1

# signoff files these under the bench's name, as logic.failures and
# logic.unknown_outputs.
echo "failures = $failures"
echo "unknown_outputs = $unknown"
