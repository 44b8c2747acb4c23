#!/usr/bin/env bash
# Control logic through the kit's stock OpenROAD flow: flow/run.sh RUN_DIR
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
[ $# -eq 1 ] || { echo "usage: flow/run.sh RUN_DIR" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the stock flow" >&2; exit 1; }
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# every run starts from an empty folder
work=$(realpath -m "$1")
case "$work" in "$FLOW_HOME"|"$FLOW_HOME"/*) echo "RUN_DIR must lie outside FLOW_HOME" >&2; exit 2;; esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}" \
  finish 2>&1 | tee "$work/flow.log"
