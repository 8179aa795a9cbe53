#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# a failed run must leave no earlier reports behind
rm -rf "$work"
mkdir -p "$work"

make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
