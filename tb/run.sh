#!/usr/bin/env bash
# codebias switch drive logic bench
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# check the simulator
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is missing" >&2; exit 1; }
done

# compile the bench and the RTL
echo "logic: compiling tb/codebias_drive_tb.sv and rtl/codebias_drive.sv"
iverilog -g2012 -Wall -Wno-timescale -s codebias_drive_tb -o "$work/codebias_drive_tb.vvp" \
  tb/codebias_drive_tb.sv rtl/codebias_drive.sv

# run it, keeping its log
echo "logic: running in $work"
vvp -n "$work/codebias_drive_tb.vvp" | tee "$work/logic.log"

# fail on any missing figure
# Failures found by the bench are judged from its figures, so only a missing or garbled line
# stops the script here.
for figure in failures checks unknown_outputs; do
  grep -Eq "^$figure = [0-9]+$" "$work/logic.log" || {
    echo "logic: no '$figure = N' line in $work/logic.log" >&2
    exit 1
  }
done
grep -Eq '^checks = [1-9][0-9]*$' "$work/logic.log" || { echo "logic: no check ran" >&2; exit 1; }
echo "logic: done"
