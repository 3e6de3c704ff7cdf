#!/usr/bin/env bash
# ============================================================================
# run.sh: sar_ctrl through the stock flow into a work folder
# ============================================================================
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: bash flow/run.sh WORK_DIR [TARGET...]" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
work_dir=$(realpath -m "$1")
shift
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(finish)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# ---- keep the flow out of its own tree and the repository's sources ----
root=$(cd "$flow_dir/.." && pwd)
flow_home=$(cd "$FLOW_HOME" && pwd)
case "$work_dir/" in
  "$flow_home"/*)
    echo "run.sh: work folder $work_dir lies in the flow's tree" >&2
    exit 2 ;;
  "$root"/build/*) ;;
  "$root"/*)
    echo "run.sh: work folder $work_dir lies in the repository outside build/" >&2
    exit 2 ;;
esac

# ---- the flow, two cores ----
mkdir -p "$work_dir"
cd "$work_dir"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work_dir" \
  NUM_CORES=2 \
  "${targets[@]}"
