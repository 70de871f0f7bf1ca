#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
threads=${FLOW_THREADS:-2}

for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no flow in $flow_home" >&2; exit 1; }

# every run starts from synthesis, in its own folder; the time-outs only stop a hung tool
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
flow=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" SKIMRAIL_ROOT="$root"
      WORK_HOME="$work/orfs" FLOW_VARIANT=base NUM_CORES="$threads")
if ! timeout 1200 "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the flow failed or timed out, log in $work/flow.log" >&2
    exit 1
fi

# slack at each corner from the final layout, one corner a session, then the figures
export FLOW_RESULTS="$work/orfs/results/sky130hd/skimrail_logic/base"
export FLOW_REPORTS="$work"
export SKIMRAIL_SDC="$root/flow/constraint.sdc"
for corner in slow fast; do
    export FLOW_CORNER=$corner
    FLOW_LIB=$("${flow[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    export FLOW_LIB
    [ -n "$FLOW_LIB" ] || { echo "flow: config.mk names no $corner library" >&2; exit 1; }
    if ! timeout 300 openroad -no_init -no_splash -exit -threads "$threads" "$root/flow/report.tcl" \
            > "$work/report_$FLOW_CORNER.log" 2>&1; then
        tail -n 40 "$work/report_$FLOW_CORNER.log" >&2
        echo "flow: the timing report at the $FLOW_CORNER corner failed" >&2
        exit 1
    fi
done
python3 "$root/flow/flow_report.py" "$work" "$work/orfs/logs/sky130hd/skimrail_logic/base"
