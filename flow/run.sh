#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}/orfs

# Two cores at most, because the machine is shared
cores=$(nproc)
if (( cores > 2 )); then cores=2; fi

rm -rf "$work"
mkdir -p "$work"

status=0
make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  URBAL_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  finish > "$work/make.log" 2>&1 || status=$?
if (( status != 0 )); then
  tail -n 30 "$work/make.log" >&2
  echo "error: the flow stopped with status $status (log in $work/make.log)" >&2
  exit 1
fi

python3 "$root/flow/flow_figures.py" "$work" --platform ihp-sg13g2 --design urbal_seq
