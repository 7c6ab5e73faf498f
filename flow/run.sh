#!/usr/bin/env bash
# dq_ctrl from RTL to a filled, routed layout through the PDK's stock OpenROAD flow
#
# Usage: flow/run.sh [FOLDER]   (default build/flow)
#
# The flow's own `make lvs` is not run, because it fails as installed.
set -euo pipefail

flow_sources=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "${1:-$flow_sources/../build/flow}")

# Fresh work folder
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# yosys-abc can hang with a long TMPDIR
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_sources/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
