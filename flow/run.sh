#!/bin/sh
# Runs the stock OpenROAD flow on tidora_backend, through route and final, with everything it writes
# under WORK (results, logs, reports, objects and its scratch files).
#   flow/run.sh WORK [TARGET]      TARGET defaults to finish
set -eu
if [ $# -lt 1 ] || [ $# -gt 2 ]; then
  echo "usage: flow/run.sh WORK [TARGET]" >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || { echo "run.sh: no OpenROAD flow at $flow_home" >&2; exit 1; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
cd "$work"
exec make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "${2:-finish}"
