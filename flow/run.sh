#!/usr/bin/env bash
# Controller flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
platform=ihp-sg13g2
threads=${FLOW_THREADS:-1}

: "${FLOW_HOME:=/opt/orfs/flow}"
test -f "$FLOW_HOME/Makefile" || { echo "missing flow: $FLOW_HOME/Makefile"; exit 1; }
for tool in yosys openroad klayout; do
  command -v $tool >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to a routed and filled layout
echo "flow: synthesis to final report, $threads thread(s)"
start=$(date +%s)
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
  NUM_CORES="$threads" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "flow: stock flow failed, log in $work/flow.log"
  exit 1
}

# Check the final layout against the kit's rules
reports=$work/reports/$platform/frecon_ctrl/base
results=$work/results/$platform/frecon_ctrl/base
echo "flow: KLayout rule check of the final layout"
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd threads="$threads" -r "$FLOW_HOME/platforms/$platform/drc/sg13g2_minimal.lydrc" \
  > "$work/drc.log" 2>&1 || {
  tail -n 20 "$work/drc.log"
  echo "flow: rule check failed, log in $work/drc.log"
  exit 1
}

echo "flow: done in $(( $(date +%s) - start )) s, reports in $reports"
