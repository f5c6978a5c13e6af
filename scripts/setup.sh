#!/usr/bin/env bash
# installs what the make targets use; the EDA tools and the PDK come with the machine
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
if ! command -v make >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make
fi
if ! command -v iverilog >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq iverilog
fi
python3 -m pip install -q --no-cache-dir --root-user-action=ignore -r "$(dirname "$0")/../requirements.txt"

missing=0
for tool in ngspice xschem signoff iverilog vvp yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; missing=1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts" >&2; missing=1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2; missing=1; }
exit $missing
