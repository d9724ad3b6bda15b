#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"
root=$(pwd)
folder=${SIGNOFF_DIR:-build/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
work=$folder/orfs

# start from an empty work folder because the flow does not rebuild on a changed setting
rm -rf "$work"

# synthesis to the final report
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$folder/flow.log" 2>&1; then
  tail -n 40 "$folder/flow.log" >&2
  echo "run.sh: the flow failed, see $folder/flow.log" >&2
  exit 1
fi

python3 measure/flow.py "$work"
