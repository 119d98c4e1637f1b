#!/bin/sh
# klockring_ctrl through the stock OpenROAD flow on ASAP7; everything lands in build/flow
set -e
cd "$(dirname "$0")/.."
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk NUM_CORES="${FLOW_CORES:-4}" "$@"
