#!/usr/bin/env bash
# Control logic through the kit's stock OpenROAD flow: flow/run.sh RUN_DIR [TARGET...]
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
[ $# -ge 1 ] || { echo "usage: flow/run.sh RUN_DIR [TARGET...]" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the stock flow" >&2; exit 1; }
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# every run starts from an empty folder
work=$(realpath -m "$1")
shift
case "$work" in "$FLOW_HOME"|"$FLOW_HOME"/*) echo "RUN_DIR must lie outside FLOW_HOME" >&2; exit 2;; esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The stock target, finish, ends with the GDS that doc/plot_layout.py draws.
# Bench flow names the files it reads instead and leaves the GDS out.
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(finish)

# One thread a step. CPU time counts every thread, and the flow took 8 % more of
# it on two threads than on one.
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-1}" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}" \
  "${targets[@]}" 2>&1 | tee "$work/flow.log"
