#!/usr/bin/env bash
# Controller through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Keep the flow's own files out of FLOW_HOME
case "$work/" in
  "$FLOW_HOME"/*) echo "flow/run.sh: $work lies inside FLOW_HOME" >&2; exit 2 ;;
esac

# Start from an empty flow, so that no stage is taken from an earlier run
echo "flow: ifc_ctrl into $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/make_*.log

# Run the stages up to the finished design, as a make of its own. The flags of a calling
# make -j -O reach the stock flow through the environment and stopped it after its floorplan.
unset MAKEFLAGS MFLAGS MAKELEVEL
cd "$work"
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$stage" > "$work/make_$stage.log" 2>&1 || {
    tail -n 40 "$work/make_$stage.log" >&2
    echo "flow: $stage failed, see $work/make_$stage.log" >&2
    exit 1
  }
done

results="$work/results/ihp-sg13g2/ifc_ctrl/base"
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  if [ ! -s "$results/$file" ]; then
    echo "flow: $results/$file is missing" >&2
    exit 1
  fi
done
echo "flow: finished, results in $results"
