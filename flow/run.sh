#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock ORFS flow and corner timing of tcr_counter
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}
python=${PYTHON:-python3}

fail() {
  echo "run.sh: $1" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad "$python"; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done

# Every file that the flow writes stays under build/flow, which is also the
# working folder because OpenRCX leaves a file in the current one.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")
slow_lib=$("${orfs[@]}" print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: *//p')
fast_lib=$("${orfs[@]}" print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: *//p')
[ -r "$slow_lib" ] && [ -r "$fast_lib" ] || fail "config.mk names no readable slow or fast Liberty"

# Flow
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" "${orfs[@]}" finish > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

results=$work/results/sky130hd/tcr_counter/base
logs=$work/logs/sky130hd/tcr_counter/base
reports=$work/reports/sky130hd/tcr_counter/base

# Corner timing
# One Liberty view a session, so that no latency mixes two corners
time_corner() {
  TIMING_LIB=$2 TIMING_CHECK=$3 TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
  TIMING_SDC=$root/flow/tcr_counter.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$1.log" 2>&1 \
    || { tail -20 "$work/timing_$1.log" >&2; fail "timing at the $1 corner failed"; }
}
time_corner slow "$slow_lib" max
time_corner fast "$fast_lib" min

awk -v cores="$cores" '{ printf "Flow time: %.0f s wall, %.0f s CPU on %s cores\n", $1, $2 + $3, cores }' "$work/flow.time"

# CPU of the flow and the timing runs, in the form that the cost record reads
times > "$work/cpu.txt"
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/);
  printf "Total analysis time (seconds) = %.3f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$work/cpu.txt"

# Figures
cd "$root"
"$python" -m tinycapratio.flow \
  --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json" \
  --final-metrics "$logs/6_report.json" --setup "$work/timing_slow.log" --hold "$work/timing_fast.log"
