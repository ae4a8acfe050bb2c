#!/usr/bin/env bash
# Isotrim set-up
set -euo pipefail
PYTHON=${PYTHON:-python3}
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1

# Install the simulator from Debian where it is missing
if ! command -v ngspice >/dev/null 2>&1 || ! command -v make >/dev/null 2>&1; then
  echo "setup: installing ngspice and make"
  apt-get update -q
  apt-get install -y -q ngspice make
fi

# Install the Python packages the project imports
if ! "$PYTHON" -c "import numpy, pytest, gdstk, matplotlib" >/dev/null 2>&1; then
  echo "setup: installing numpy, pytest, gdstk and matplotlib"
  "$PYTHON" -m pip install -q numpy pytest gdstk matplotlib
fi

# Check the tools the benches call
for tool in ngspice signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A kit under ${PDK_ROOT:-/opt/pdk}"; exit 1; }
echo "setup: ready"
