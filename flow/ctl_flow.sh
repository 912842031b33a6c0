#!/usr/bin/env bash
# Control logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/ctl_flow
config=$root/flow/ctl/config.mk
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
  echo "ctl_flow: $*" >&2
  exit 1
}

orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# start from an empty folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# synthesis to the final GDS, then the kit's DRC deck on it
echo "ctl_flow: running the flow in $work"
orfs > flow.log 2>&1 || { tail -20 flow.log >&2; fail "the flow failed, see $work/flow.log"; }
echo "ctl_flow: running KLayout DRC"
orfs drc > drc.log 2>&1 || { tail -20 drc.log >&2; fail "DRC failed, see $work/drc.log"; }

# time the routed design at both corners and count antennas
results=$work/results/sky130hd/dipsha_ctl/base
reports=$work/reports/sky130hd/dipsha_ctl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
echo "ctl_flow: timing the routed design"
RESULTS_DIR=$results CTL_SDC=$root/flow/ctl/dipsha_ctl.sdc \
  SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -no_init -exit "$root/flow/ctl/report.tcl" > report.log 2>&1 || fail "timing failed, see $work/report.log"
grep '^ctl_flow: ' report.log || true

# gather the figures, each from its own report
slack=$(sed -n 's/^ctl_flow_slack_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' report.log)
antennas=$(sed -n 's/^ctl_flow_antennas \([0-9][0-9]*\)$/\1/p' report.log)
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"
routing=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc=$(cat "$reports/6_drc_count.rpt" 2>/dev/null || true)
[ -n "$slack" ] || fail "no slack in report.log"
[ -n "$antennas" ] || fail "no antenna count in report.log"
[[ "$drc" =~ ^[0-9]+$ ]] || fail "no DRC count in $reports/6_drc_count.rpt"
echo "ctl_flow: $routing routing, $antennas antenna and $drc DRC violations"

echo "slack_ns = $slack"
echo "violations = $((routing + antennas + drc))"
