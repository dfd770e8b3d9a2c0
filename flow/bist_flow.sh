#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow under $FLOW_HOME" >&2; exit 1; }
for tool in make yosys openroad klayout sta; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work="${SIGNOFF_DIR:-$root/build}/flow"
rm -rf "$work"
mkdir -p "$work"
results="$work/results/ihp-sg13g2/bist/base"
reports="$work/reports/ihp-sg13g2/bist/base"

# flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow failed, log in $work/flow.log" >&2
  exit 1
fi

# detailed-route violations
python3 flow/route_report.py "$reports/5_route_drc.rpt"

# slack, one corner at a time
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
  case $corner in
    slow) lib="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  log="$work/sta_$corner.log"
  if ! BIST_CORNER=$corner BIST_LIB=$lib BIST_RESULTS=$results BIST_SDC="$root/flow/bist.sdc" \
       sta -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "timing at the $corner corner failed, log in $log" >&2
    exit 1
  fi
  figures=$(grep "^[a-z]*_slack_${corner}_ns = " "$log" || true)
  [ "$(wc -l <<< "$figures")" -eq 2 ] || { echo "no slack in $log" >&2; exit 1; }
  echo "$figures"
done
