#!/usr/bin/env bash
set -euo pipefail

if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends make gcc g++ >/dev/null
fi

python3 -m pip install --quiet --disable-pip-version-check "numpy>=1.24" "pytest>=7"
python3 -m pip install --quiet --disable-pip-version-check "cocotb>=2,<3"
python3 -m pip install --quiet --disable-pip-version-check "matplotlib>=3.7" "docutils>=0.19"

missing=()
python3 -c "import klayout.db" 2>/dev/null || missing+=("the klayout Python module")
for tool in gcc ngspice verilator iverilog vvp yosys klayout magic signoff; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
command -v openroad >/dev/null 2>&1 || missing+=("openroad")
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || missing+=("the OpenROAD flow scripts (FLOW_HOME)")
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "${PDK_ROOT}/ihp-sg13g2" ]; then
    missing+=("PDK_ROOT with ihp-sg13g2")
fi
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: missing ${missing[*]}; these come with the machine image and cannot be installed here" >&2
    exit 1
fi
