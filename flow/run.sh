#!/bin/sh
set -e
: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Every run starts from the RTL, so no stage is taken from an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2
