#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/scripts/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
