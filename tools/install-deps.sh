#!/usr/bin/env bash
# Installs what the project's scripts and tests import, where it is missing. The EDA tools
# (ngspice 45 with d_cosim, Icarus Verilog, signoff) and the SKY130 kit under $PDK_ROOT are
# the machine's own; their absence is an error, never a skip.
set -euo pipefail
PYTHON=${PYTHON:-python3}
missing=()
for tool in ngspice iverilog vvp signoff stdbuf magic netgen openroad yosys sta; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install-deps: missing tools: ${missing[*]}" >&2
  exit 1
fi
[ -f "${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice" ] || {
  echo "install-deps: no SKY130 kit under PDK_ROOT=${PDK_ROOT:-}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || {
  echo "install-deps: no OpenROAD-flow-scripts under FLOW_HOME=${FLOW_HOME:-}" >&2; exit 1; }
for module in numpy pytest klayout; do
  "$PYTHON" -c "import $module" 2>/dev/null || "$PYTHON" -m pip install --no-cache-dir -q "$module"
done
