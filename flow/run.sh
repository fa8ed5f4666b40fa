#!/usr/bin/env bash
# Take the controller through the stock OpenROAD flow and print its sign-off figures.
set -euo pipefail

source_dir=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-$source_dir/../build}/flow

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc hangs with a dumb terminal or a long TMPDIR.
export TERM=xterm TMPDIR=/tmp

# Variables given to the project's make would reach the flow's make through
# MAKEFLAGS, so we drop them.
unset MAKEFLAGS MFLAGS MAKELEVEL

flow_make() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

flow_setting() {
  flow_make -s "print-$1" | sed -n "s/^$1: //p"
}

rm -rf "$work"
mkdir -p "$work"

# Flow
if ! flow_make >"$work/flow.log" 2>&1; then
  echo "flow: the OpenROAD flow failed, last lines of $work/flow.log:" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi

# Final checks
export CORNERS SLOW_LIB_FILES FAST_LIB_FILES
CORNERS=$(flow_setting CORNERS)
SLOW_LIB_FILES=$(flow_setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(flow_setting FAST_LIB_FILES)
figures=$work/figures.txt
if ! FIGURES="$figures" ODB="$work/results/sky130hd/parq_tmc/base/6_final.odb" \
    SDC="$source_dir/parq_tmc.sdc" \
    openroad -no_init -no_splash -threads 2 -exit "$source_dir/report.tcl" >"$work/report.log" 2>&1; then
  echo "flow: the final checks failed, last lines of $work/report.log:" >&2
  tail -n 30 "$work/report.log" >&2
  exit 1
fi

# Figures
number='-?[0-9]+(\.[0-9]+)?'
for name in route_violations setup_slack_ns hold_slack_ns; do
  if ! grep -Eq "^$name = $number\$" "$figures"; then
    echo "flow: $name is missing from $figures" >&2
    exit 1
  fi
done
grep -E '^(route|corner [a-z]+):' "$work/report.log"
cat "$figures"
