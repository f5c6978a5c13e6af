#!/usr/bin/env bash
# runs the stock OpenROAD flow on devrix_ctrl into the work folder given
set -euo pipefail

work=${1:?usage: logic_flow.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)

export DEVRIX_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish
