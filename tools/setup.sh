#!/usr/bin/env bash
# Installs what the build and the benches use. ngspice, OpenVAF, Verilator,
# Icarus, KLayout, Magic, netgen, OpenROAD with its flow, Yosys, the PDK and
# signoff come with the machine image, and a missing one stops the setup here.
set -euo pipefail
cd "$(dirname "$0")/.."

packages=()
for tool in make g++ patch; do
  command -v "$tool" > /dev/null || packages+=(build-essential patch)
done

# The measurement code runs in its own environment under build/, because a
# distribution's python3 refuses pip installs into itself (PEP 668).
python=${PYTHON:-python3}
if ! "$python" -c 'import venv, ensurepip' 2> /dev/null; then
  packages+=(python3-venv)
  python=/usr/bin/python3
fi

if [ ${#packages[@]} -gt 0 ]; then
  apt-get update
  apt-get install -y --no-install-recommends "${packages[@]}"
fi

for tool in ngspice openvaf verilator iverilog vvp klayout magic netgen openroad yosys signoff; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: FLOW_HOME does not point at the OpenROAD flow" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT holds no ihp-sg13g2" >&2; exit 1; }

if [ ! -x build/venv/bin/python ]; then
  "$python" -m venv build/venv
fi
build/venv/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy pytest gdstk matplotlib
build/venv/bin/python -c 'import numpy, pytest, gdstk, matplotlib'
