#!/usr/bin/env bash
# Installs what the build and the benches use. ngspice, Verilator, Icarus and
# signoff come with the machine image; a missing one stops the setup here.
set -euo pipefail

missing=()
for tool in make g++ patch; do
  command -v "$tool" > /dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update
  apt-get install -y --no-install-recommends build-essential patch
fi

for tool in ngspice verilator iverilog vvp signoff; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy pytest
