#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"

for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "FLOW_HOME does not hold the flow" >&2; exit 1; }
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# yosys-abc hangs on a long TMPDIR with no terminal
export TMPDIR=/tmp
export CAPTURE_ROOT="$root"
export NUM_CORES="${NUM_CORES:-2}"
export OR_SEED="${OR_SEED:-1}"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
"${flow[@]}" clean_all >/dev/null
"${flow[@]}" finish drc
