#!/usr/bin/env bash
# Isotrim set-up
set -euo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
VENV=build/venv
PACKAGES="numpy pytest gdstk matplotlib"
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1

imports() {
  "$1" -c "import numpy, pytest, gdstk, matplotlib" >/dev/null 2>&1
}

# Refused means no pip at all, or a system Python marked as externally managed (PEP 668)
pip_allowed() {
  "$1" - <<'EOF'
import importlib.util, os, sys, sysconfig
marker = os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED")
managed = sys.prefix == sys.base_prefix and os.path.exists(marker)
sys.exit(1 if managed or importlib.util.find_spec("pip") is None else 0)
EOF
}

# Install the simulator from Debian where it is missing
if ! command -v ngspice >/dev/null 2>&1 || ! command -v make >/dev/null 2>&1; then
  echo "setup: installing ngspice and make"
  apt-get update -q
  apt-get install -y -q ngspice make
fi

# Use the project's own environment once there is one
python=$PYTHON
if [ -x "$VENV/bin/python3" ]; then
  if "$VENV/bin/python3" -c "" >/dev/null 2>&1; then
    python=$VENV/bin/python3
  else
    echo "setup: $VENV no longer runs, making it again"
    rm -rf "$VENV"
  fi
fi

# Install the Python packages the project imports
if ! imports "$python"; then
  if ! pip_allowed "$python"; then
    echo "setup: $python refuses pip, making a virtual environment in $VENV"

    # Debian ships venv without ensurepip until python3-venv is installed
    if ! "$python" -c "import venv, ensurepip" >/dev/null 2>&1; then
      version=$("$python" -c 'import sys; print("%d.%d" % sys.version_info[:2])')
      package=python$version-venv
      if [ "$(/usr/bin/python3 -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null)" = "$version" ]; then
        package=python3-venv
      fi
      echo "setup: installing $package"
      apt-get update -q
      apt-get install -y -q "$package"
    fi

    # Keep the system's site packages visible so that what Debian has is used
    "$python" -m venv --system-site-packages "$VENV"
    python=$VENV/bin/python3
  fi
  echo "setup: installing $PACKAGES into $("$python" -c 'import sys; print(sys.prefix)')"
  # shellcheck disable=SC2086
  "$python" -m pip install -q $PACKAGES
fi
imports "$python" || { echo "setup: $python cannot import $PACKAGES"; exit 1; }

# Check the tools the benches call
for tool in ngspice signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A kit under ${PDK_ROOT:-/opt/pdk}"; exit 1; }
echo "setup: ready, Python is $python"
