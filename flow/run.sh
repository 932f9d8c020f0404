#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh: sar_ctrl through OpenROAD-flow-scripts into a work folder
# ----------------------------------------------------------------------------
# usage: flow/run.sh WORK_FOLDER [TARGET...]   (default target: finish)
set -e
[ $# -ge 1 ] || { echo "usage: $0 WORK_FOLDER [TARGET...]" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

# make runs inside the work folder, so that stray tool output stays there
[ $# -gt 0 ] || set -- finish
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    "$@"
