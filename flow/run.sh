#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
fail() { echo "flow: $*" >&2; exit 1; }
[ -n "$work" ] || fail "name a work folder or set SIGNOFF_DIR"

# TOOLS
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
compgen -G "$root/rtl/*.sv" >/dev/null || [ -n "${VERILOG_FILES:-}" ] || fail "no RTL in $root/rtl"

# WORK FOLDER
# ORFS runs from the work folder, so nothing that it drops in its current folder lands in FLOW_HOME.
# A calling make's flags and variables (CORNER, -j) stay out of it.
unset MAKEFLAGS MFLAGS MAKELEVEL
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
log=$work/flow.log
: >"$log"

orfs_make() {
  make --file="$FLOW_HOME/Makefile" --directory="$orfs" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" FLOW_HOME="$FLOW_HOME" \
    NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    PYTHON_EXE=/usr/bin/python3 "$@" >>"$log" 2>&1
}

# SYNTHESIS TO DETAILED ROUTE
orfs_make route || fail "the flow stopped, see $log"

# REPORT ON THE ROUTED DATABASE
orfs_make run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=5_4_report \
  || fail "the report stopped, see $log"

# FIGURES
reports=$orfs/reports/ihp-sg13g2/calibration/base
logs=$orfs/logs/ihp-sg13g2/calibration/base
figures=$reports/calibration_figures.txt
[ -s "$figures" ] || fail "$figures is missing"
cat "$figures" >>"$log"

number='-?[0-9]+(\.[0-9]+)?'
lines=()
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  line=$(grep -E "^$name = $number\$" "$figures") || fail "no $name in $figures"
  [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || fail "$name is printed twice in $figures"
  lines+=("$line")
done

# The router's last count, from its metrics, must agree with its own report.
metrics=$logs/5_2_route.json
[ -s "$metrics" ] || fail "$metrics is missing"
violations=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$metrics" | grep -oE '[0-9]+$') \
  || fail "no violation count in $metrics"
[ "$(printf '%s\n' "$violations" | wc -l)" -eq 1 ] || fail "more than one violation count in $metrics"
[ -f "$reports/5_route_drc.rpt" ] || fail "the router's report $reports/5_route_drc.rpt is missing"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || fail "the router counts $violations violations and lists $listed"
lines+=("route_violations = $violations")

printf '%s\n' "${lines[@]}"
