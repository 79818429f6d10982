#!/bin/bash
set -euo pipefail

: "${FLOW_HOME:?names no stock flow}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores")
results=$work/results/asap7/lugsail/base

# flow from synthesis to the final report, without the gds
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to routing in ${work#"$root"/}, $cores threads"
"${orfs[@]}" "$work/logs/asap7/lugsail/base/6_report.log" "$results/6_final.sdc" > "$work/flow.log" 2>&1 || {
  echo "flow: the stock flow stopped, see $work/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
}

# final timing at each corner alone, then power at the typical corner
for corner in slow fast typical; do
  case $corner in
    slow) list=WC_NLDM_LIB_FILES ;;
    fast) list=BC_NLDM_LIB_FILES ;;
    typical) list=TC_NLDM_LIB_FILES ;;
  esac
  libraries=$("${orfs[@]}" "print-$list" | sed -n "s/^$list: //p")
  [ -n "$libraries" ] || { echo "flow: the platform gives no $list" >&2; exit 1; }
  echo "flow: final timing at the $corner corner"
  FLOW_LIBERTY=$libraries FLOW_RESULTS=$results FLOW_CORNER=$corner \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing-$corner.log" 2>&1 || {
    echo "flow: final timing at the $corner corner failed, see $work/timing-$corner.log" >&2
    exit 1
  }
done
