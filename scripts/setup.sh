#!/usr/bin/env bash
# installs what the make targets use; the EDA tools, the PDK and the flow scripts come with the machine
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}
missing=0

lacks() {
  echo "setup: $*" >&2
  missing=1
}

# installs
export DEBIAN_FRONTEND=noninteractive
for package in make iverilog; do
  command -v "$package" >/dev/null && continue
  { apt-get update -qq && apt-get install -y -qq "$package" >/dev/null; } || echo "setup: apt-get could not install $package" >&2
done
python3 -m pip install -q --no-cache-dir --root-user-action=ignore -r "$root/requirements.txt" \
  || echo "setup: pip could not install requirements.txt" >&2

# xschem writes its own settings under HOME, which CI leaves empty
mkdir -p "${HOME:-}/.xschem"

# tools
for tool in python3 ngspice xschem magic klayout netgen iverilog vvp yosys openroad signoff; do
  command -v "$tool" >/dev/null || lacks "$tool is not on PATH"
done

# PDK
if [ -d "$pdk" ]; then
  for path in libs.tech/combined libs.tech/xschem/xschemrc "libs.tech/magic/$(basename "$pdk").magicrc" libs.tech/klayout libs.tech/netgen; do
    [ -e "$pdk/$path" ] || lacks "$pdk has no $path"
  done
else
  lacks "no $(basename "$pdk") under $(dirname "$pdk") (set PDK_ROOT)"
fi

# flow scripts
if [ -z "${FLOW_HOME:-}" ]; then
  lacks "FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)"
elif [ ! -f "$FLOW_HOME/Makefile" ]; then
  lacks "FLOW_HOME ($FLOW_HOME) holds no Makefile of OpenROAD-flow-scripts"
elif [ ! -d "$FLOW_HOME/platforms/sky130hd" ]; then
  lacks "FLOW_HOME ($FLOW_HOME) has no platforms/sky130hd"
fi

# python packages
if command -v python3 >/dev/null; then
  python3 - "$root/requirements.txt" <<'EOF' || missing=1
import importlib.metadata
import re
import sys

status = 0
for line in open(sys.argv[1]):
    name = re.split(r"[\s<>=!~;\[#]", line.strip(), maxsplit=1)[0]
    if not name:
        continue
    try:
        importlib.metadata.distribution(name)
    except importlib.metadata.PackageNotFoundError:
        print(f"setup: python package {name} is not installed", file=sys.stderr)
        status = 1
sys.exit(status)
EOF
fi

exit $missing
