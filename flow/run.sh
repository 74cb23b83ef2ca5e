#!/usr/bin/env bash
# codebias_drive through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# work under the sign-off run's folder, or under build/
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi

# check the tools
for tool in openroad yosys klayout python3 make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no flow in $FLOW_HOME" >&2; exit 1; }

# start from an empty folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Keep Python's byte code out of the flow's own folders, and give Yosys's ABC a short TMPDIR,
# with which it does not hang.
export PYTHONDONTWRITEBYTECODE=1
export TMPDIR=/tmp

# Run the flow to the routed, extracted block on two cores, since the block is small and the
# machine is shared.
echo "flow: codebias_drive on sky130hd in $work"
start=$(date +%s)
status=0
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || status=$?
end=$(date +%s)
echo "flow: finished in $((end - start)) s with status $status (log $work/flow.log)"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  exit "$status"
fi

# read the figures
python3 "$root/tools/flow_report.py" "$work"
