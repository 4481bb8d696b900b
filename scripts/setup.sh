#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# setup.sh  Installs the packages that the project uses
#-------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
export PIP_DISABLE_PIP_VERSION_CHECK=1

# system packages
missing=()
for package in make g++ rsync; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update
  DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${missing[@]}"
fi

# tools of the machine image
for tool in ngspice iverilog vvp verilator signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Python packages
python3 -m pip install --no-cache-dir -q -r requirements.txt
