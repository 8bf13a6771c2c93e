#!/bin/bash
# the sequencer through the kit's stock OpenROAD flow, then timing at each Liberty corner
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

rm -rf "$work"
mkdir -p "$work/timing"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "flow failed, see build/flow/make.log" >&2
  exit 1
fi

# one corner loaded at a time, as sign-off times it
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  DATABASE=$results/6_final.odb SPEF=$results/6_final.spef LIBERTY=$liberty \
  SDC=$root/rtl/flow/sequencer.sdc REPORT=$work/timing/$corner.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/rtl/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 || { tail -n 20 "$work/timing/$corner.log" >&2; exit 1; }
done

python3 "$root/rtl/flow/flow_report.py" \
  --timing "$work/timing/slow.rpt" "$work/timing/fast.rpt" \
  --route "$logs/5_2_route.json"
