#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
stage=ihp-sg13g2/gulcap_seq/base

# ROUTE AND REPORT
# The flow stops at its final report, since the figures need no GDS.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" GULCAP_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=2 "$work/logs/$stage/6_report.log" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/flow/read_reports.py" "$work"
