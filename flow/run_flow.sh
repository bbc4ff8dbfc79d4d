#!/usr/bin/env bash
# controller through ORFS and OpenSTA
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-fencephase_ctrl}

# Pick the work folder, so that both controllers can run at once
case $design in
  fencephase_ctrl) work=$root/build/flow ;;
  *) work=$root/build/flow_$design ;;
esac
config=$root/flow/config.mk
sdc=$root/flow/controller.sdc
for file in "$config" "$sdc" "$root/rtl/$design.sv"; do
  test -s "$file" || { echo "flow: ${file#$root/} missing for $design"; exit 1; }
done

# Yosys-abc can hang with a long TMPDIR.
export TMPDIR=/tmp
platform=ihp-sg13g2
lib=${FLOW_HOME:?FLOW_HOME is not set}/platforms/$platform/lib
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base

# Other jobs share the machine, so take two cores at most.
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

# Start from a clean work folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Run the stock flow
echo "flow: ORFS on $design for $platform with $cores cores, log in ${work#$root/}/flow.log"
export FENCEPHASE_DESIGN=$design
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: ORFS failed"
  exit 1
fi
echo "flow: ORFS done in $(( $(date +%s) - start )) s"

for file in 6_final.v 6_final.spef 6_final.odb; do
  test -s "$results/$file" || { echo "flow: $file missing"; exit 1; }
done

# Count router violations left after the last pass
route_log=$logs/5_2_route.log
test -s "$route_log" || { echo "flow: no detailed routing log"; exit 1; }
violations=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
if [ -z "$violations" ]; then
  echo "flow: no violation count in $route_log"
  exit 1
fi
drc_report=$reports/5_route_drc.rpt
if [ -s "$drc_report" ]; then
  markers=$(grep -c 'violation type' "$drc_report" || true)
  if [ "$markers" -gt "$violations" ]; then violations=$markers; fi
fi

# Time the routed design at each Liberty corner
for corner in slow fast; do
  case $corner in
    slow) libs=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: OpenSTA at the $corner corner"
  STA_TOP=$design STA_CORNER=$corner STA_LIBS=$libs STA_RESULTS=$results STA_SDC=$sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 || {
      tail -n 20 "$work/sta_$corner.log"; echo "flow: OpenSTA failed at $corner"; exit 1; }
  if grep -q -E '^(Error|\[ERROR)' "$work/sta_$corner.log"; then
    grep -E '^(Error|\[ERROR)' "$work/sta_$corner.log"
    echo "flow: OpenSTA reported errors at $corner"
    exit 1
  fi
done

wall=$(( $(date +%s) - start ))
status=0
for corner in slow fast; do
  line=$(grep -E "^slack_${corner}_ns = -?[0-9.]+$" "$work/sta_$corner.log" || true)
  if [ -z "$line" ]; then
    echo "flow: no slack printed at $corner"
    status=1
  else
    echo "$line"
  fi
done
echo "route_violations = $violations"
echo "flow_wall_s = $wall"

# Print the CPU time of the script and of every child it waited for
times >"$work/times.log"
cpu=$(awk '{ for (i = 1; i <= NF; i++) { if ($i !~ /^[0-9]+m[0-9]+[.][0-9]+s$/) bad = 1
             split($i, part, "m"); total += part[1] * 60 + part[2] } }
           END { if (bad || NR != 2 || total <= 0) exit 1; printf "%.6g", total }' "$work/times.log") \
  || { echo "flow: no CPU time in ${work#$root/}/times.log"; exit 1; }
echo "cpu_s = $cpu"
exit $status
