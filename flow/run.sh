#!/bin/sh
# zw_logic through ORFS on sky130hd, afresh; prints setup_slack_ns, hold_slack_ns, route_violations
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
# own folder under signoff, build/flow from make
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow failed; log: $work/flow.log" >&2
  exit 1
fi
exec python3 "$root/flow/figures.py" "$work"
