#!/usr/bin/env bash
# Flow bench
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# Route the controller inside the run folder
flow/run.sh "$SIGNOFF_DIR/flow"
results="$SIGNOFF_DIR/flow/results/ihp-sg13g2/ifc_ctrl/base"

# Time the routed design, one corner loaded at a time
for corner in slow fast; do
  variable="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
  liberty=$(make -s -C "$SIGNOFF_DIR" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$SIGNOFF_DIR/flow" "print-$variable" |
    sed -n "s/^$variable: *//p")
  if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
    echo "flow bench: no Liberty for corner $corner" >&2
    exit 1
  fi
  echo "flow bench: timing at $corner with $(basename "$liberty")"
  rm -f "$SIGNOFF_DIR/sta_$corner.txt"
  STA_LIBERTY="$liberty" STA_NETLIST="$results/6_final.v" STA_SPEF="$results/6_final.spef" \
    STA_SDC="$root/flow/ifc_ctrl.sdc" STA_CORNER="$corner" STA_REPORT="$SIGNOFF_DIR/sta_$corner.txt" \
    sta -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$SIGNOFF_DIR/sta_$corner.log" 2>&1 || {
    tail -n 20 "$SIGNOFF_DIR/sta_$corner.log" >&2
    echo "flow bench: OpenSTA failed at $corner" >&2
    exit 1
  }
  if grep -q "^Error" "$SIGNOFF_DIR/sta_$corner.log"; then
    grep "^Error" "$SIGNOFF_DIR/sta_$corner.log" >&2
    echo "flow bench: OpenSTA reported errors at $corner" >&2
    exit 1
  fi
done

# Read the slacks and the violations
python3 -m ifcounter.measure.flow
