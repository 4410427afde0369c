#!/usr/bin/env bash
# flow: the logic (rtl/, top pll_logic) through the kit's stock OpenROAD-flow-scripts on
# ihp-sg13g2, then its figures as `name = number`:
#   1. make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish, from a clean work
#      folder build/flow (synthesis, floorplan, placement, clock tree, routing, fill, final
#      report with extraction), two threads;
#   2. the logic's activity in lock: Icarus runs the project's behavioural-loop bench
#      (rtl/tb/behav_loop_tb.sv) with flow/lock_vcd.sv, which dumps the RTL's nets for 20 us
#      from 1 us after lock; flowreport activity gives their mean transitions per clk_logic
#      cycle (lock held throughout);
#   3. flow/report.tcl, one openroad session a corner: worst setup and hold slack at slow
#      and at fast, each with that corner's Liberty alone, on the routed design's extracted
#      parasitics and final SDC; power at typical, every net but the clocks at that mean
#      activity (the RTL's mean stands for the netlist's), fb_mon at 62.5 MHz;
#   4. flowreport figures reads the router's log (routing and antenna violations), the
#      final SDC (derate) and that report, and prints drc_violations, antenna_violations,
#      setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
#      derate_pct, power_mw, then activity.
# Fails (non-zero) when a stage, a session or a figure fails. Works in $SIGNOFF_DIR, or
# build/flow/run by hand: bash flow/run.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/flow/run}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$root/build/flow
lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
for t in openroad iverilog vvp; do
  command -v $t >/dev/null || { echo "flow: $t is not installed" >&2; exit 1; }
done
[ -x build/bin/flowreport ] || { echo "flow: build/bin/flowreport is not built (make)" >&2; exit 1; }

# 1. the stock flow, from a clean work folder
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/pll_logic
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     FLOW_HOME="$FLOW_HOME" finish > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  echo "flow: the stock flow failed (log $out/flow.log)" >&2
  exit 1
fi
echo "flow: stock flow $(( $(date +%s) - start )) s wall, NUM_CORES=2, load $(cut -d' ' -f1-3 /proc/loadavg)" >&2
results=$work/results/ihp-sg13g2/pll_logic/base
logs=$work/logs/ihp-sg13g2/pll_logic/base

# 2. the activity in lock (Icarus, the RTL in rtl/pll_logic.f's order)
mkdir -p "$out/vcd"
srcs=$(sed 's#^#rtl/#' rtl/pll_logic.f)
iverilog -g2012 -o "$out/vcd/lock.vvp" -s behav_loop_tb -s lock_vcd $srcs rtl/tb/behav_loop_tb.sv \
  flow/lock_vcd.sv > "$out/vcd/build.log" 2>&1 || { cat "$out/vcd/build.log" >&2; echo "flow: the activity bench does not build" >&2; exit 1; }
(cd "$out/vcd" && vvp -n lock.vvp > run.log 2>&1) || { cat "$out/vcd/run.log" >&2; echo "flow: the activity run failed" >&2; exit 1; }
build/bin/flowreport activity "$out/vcd/lock.vcd" --scope behav_loop_tb.dut --clock clk_logic \
  --other-clocks fb_mon --hold lock > "$out/activity.txt"
activity=$(awk '$1 == "activity" && $2 == "=" { print $3 }' "$out/activity.txt")
[ -n "$activity" ] || { echo "flow: no activity figure" >&2; exit 1; }

# 3. slack at slow and fast, power at typical
report=$out/figures.rpt
rm -f "$report"
for c in slow:slow_1p08V_125C fast:fast_1p32V_m40C typ:typ_1p20V_25C; do
  corner=${c%%:*}
  RESULTS_DIR=$results REPORT_FILE=$report PATHS_DIR=$out CORNER=$corner ACTIVITY=$activity \
    LIB=$lib/sg13g2_stdcell_${c#*:}.lib \
    openroad -no_init -exit -threads 1 flow/report.tcl > "$out/report_$corner.log" 2>&1 || {
      cat "$out/report_$corner.log" >&2
      echo "flow: the $corner report session failed" >&2
      exit 1
    }
  if grep -q '^\(Error\|\[ERROR\)' "$out/report_$corner.log"; then
    cat "$out/report_$corner.log" >&2
    echo "flow: the $corner report session reported an error" >&2
    exit 1
  fi
done

# 4. the figures
build/bin/flowreport figures --route-log "$logs/5_2_route.log" --sdc "$results/6_final.sdc" --report "$report"
cat "$out/activity.txt"
