#!/bin/sh
# Runs the slice logic through the stock OpenROAD flow (sky130hd) in WORKDIR/orfs, from RTL to the
# routed design, its final report and GDS. Nothing is written into the repository or $FLOW_HOME.
# usage: flow/run.sh WORKDIR
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 WORKDIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the process kits}"

FLOW_DIR=$(cd "$(dirname "$0")" && pwd -P)
ROOT=$(dirname "$FLOW_DIR")
FLOW_HOME_REAL=$(realpath -m "$FLOW_HOME")
WORK=$(realpath -m "$1")/orfs
# the work folder lies outside $FLOW_HOME, and inside the repository only under its ignored build/
case "$WORK/" in
  "$FLOW_HOME_REAL"/*) WORK="" ;;
  "$ROOT"/build/*) ;;
  "$ROOT"/*) WORK="" ;;
esac
if [ -z "$WORK" ]; then
  echo "run.sh: the work folder must lie outside \$FLOW_HOME," \
    "and in the repository only under build/" >&2
  exit 2
fi
mkdir -p "$WORK"

# two cores by default: in CI several benches run beside the flow
NUM_CORES=${NUM_CORES:-2}
# Yosys's abc hangs where TMPDIR is long and TERM unset
TMPDIR=/tmp
export NUM_CORES TMPDIR

cd "$WORK"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$WORK" finish
