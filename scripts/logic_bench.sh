#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

# every design file in rtl/, the d_cosim wrapper included
sources=("$root"/rtl/*.sv)
if [ ! -f "$root/rtl/skimrail_logic.sv" ]; then
    echo "logic_bench: rtl/skimrail_logic.sv is missing" >&2
    exit 1
fi

# one compile and one run for each bench; the time limits only guard against a hang, since a bench takes
# about a second even on a full machine
run_bench() {
    local name=$1 bench=$2
    if ! timeout 120 iverilog -g2012 -o "$name.vvp" -s "$3" "${sources[@]}" "$root/$bench" > "$name.compile.log" 2>&1; then
        cat "$name.compile.log" >&2
        echo "logic_bench: $bench does not compile" >&2
        exit 1
    fi
    if ! timeout 300 vvp -n "$name.vvp" > "$name.log" 2>&1; then
        tail -n 20 "$name.log" >&2
        echo "logic_bench: $bench crashed, stopped or timed out" >&2
        exit 1
    fi
}

figure() {
    local name=$1 log=$2 line
    line=$(grep -E "^$name = [0-9]+\$" "$log" | tail -n 1 || true)
    if [ -z "$line" ]; then
        tail -n 20 "$log" >&2
        echo "logic_bench: $log has no $name line" >&2
        exit 1
    fi
    echo "$line"
}

run_bench sequencer rtl/tb/skimrail_logic_tb.sv skimrail_logic_tb
run_bench reset rtl/tb/skimrail_logic_reset_tb.sv skimrail_logic_reset_tb

grep '^FAIL' sequencer.log | head -n 20 >&2 || true
grep '^unknown output' reset.log | head -n 20 >&2 || true

figure failures sequencer.log
figure unknown_outputs reset.log
