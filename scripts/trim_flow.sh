#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# trim_flow.sh    trim logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

target="${1:-synth}"
work="$PWD/build/trim/orfs"
mkdir -p "$work"

# one core, and the flow's temporary files outside the tree
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PWD/flow/trim_ctrl/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "$target"
