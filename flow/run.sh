#!/bin/bash
# cupram_seq through the kit's stock flow (OpenROAD-flow-scripts in $FLOW_HOME, flow/config.mk).
# Usage: flow/run.sh RUN_FOLDER   (outside the source tree, e.g. build/flow or $SIGNOFF_DIR)
# The flow runs in RUN_FOLDER and writes there alone (WORK_HOME): results/, logs/, reports/ and
# objects/ under ihp-sg13g2/cupram_seq/base/. Exits non-zero if any step fails.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: $0 RUN_FOLDER" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
case "$work/" in "$root"/build/*) ;; "$root"/*) echo "run folder $work is in the source tree" >&2; exit 2;; esac
: "${FLOW_HOME:?FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" finish
