#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh  sequencer from synthesis to the routed design
#-------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"

# A fresh tree each time, so that make never reuses a stage of an older run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    PDK_ROOT="$PDK_ROOT" \
    NUM_CORES=2 \
    finish
