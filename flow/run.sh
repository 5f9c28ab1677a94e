#!/bin/sh
# Controller through the stock flow
set -eu
work=${1:?usage: flow/run.sh WORK_FOLDER}
: "${FLOW_HOME:?set FLOW_HOME to OpenROAD-flow-scripts' flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)

# Start from nothing, since make would keep steps older than a changed setting
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# Run to the final report and GDS
# The flow's lvs target fails as installed, so it is left out. Yosys's abc writes under TMPDIR.
exec env TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$PWD" NUM_CORES=2 finish
