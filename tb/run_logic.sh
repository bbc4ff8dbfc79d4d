#!/usr/bin/env bash
# fencephase_ctrl logic benches
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# Yosys-abc can hang with a long TMPDIR.
export TMPDIR=/tmp
work=$root/build/logic
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cd "$root"
rm -rf "$work"
mkdir -p "$work"

fail() {
  echo "logic: $1"
  exit 1
}

# Print one figure line from a log, or fail when it is missing
figure() {
  local name=$1 log=$2 line
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1)
  [ -n "$line" ] || fail "no '$name' line in ${log#$root/}"
  echo "${line##* }"
}

# Build the bench around the model
echo "logic: building the model bench"
iverilog -g2012 -s fencephase_ctrl_tb -o "$work/model_tb.vvp" \
    model/fencephase_model.sv rtl/fencephase_ctrl.sv tb/fencephase_ctrl_tb.sv \
    >"$work/model_tb.build.log" 2>&1 || { cat "$work/model_tb.build.log"; fail "iverilog failed on the model bench"; }

# Synthesise the gates for the reset test
echo "logic: synthesising the gate netlist"
GATES_OUT=$work/fencephase_ctrl_gates.v yosys -q -c flow/gates.tcl -l "$work/gates.log" >/dev/null 2>&1 \
    || { tail -n 20 "$work/gates.log"; fail "yosys failed"; }

# Build the reset test on RTL and on gates
echo "logic: building the reset tests"
iverilog -g2012 -s fencephase_ctrl_reset_tb -o "$work/reset_rtl.vvp" \
    rtl/fencephase_ctrl.sv tb/fencephase_ctrl_reset_tb.sv \
    >"$work/reset_rtl.build.log" 2>&1 || { cat "$work/reset_rtl.build.log"; fail "iverilog failed on the RTL reset test"; }
iverilog -g2012 -gno-specify -s fencephase_ctrl_reset_tb -o "$work/reset_gates.vvp" \
    tb/fencephase_ctrl_reset_tb.sv "$work/fencephase_ctrl_gates.v" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    >"$work/reset_gates.build.log" 2>&1 || { tail -n 20 "$work/reset_gates.build.log"; fail "iverilog failed on the gate reset test"; }

# Run the model bench
echo "logic: running the model bench"
vvp -n "$work/model_tb.vvp" +fencephase_params=model/typical.params >"$work/model_tb.log" 2>&1 \
    || { tail -n 20 "$work/model_tb.log"; fail "vvp failed on the model bench"; }
grep -E '^(FAIL|model span|ripple phase)' "$work/model_tb.log"
failures=$(figure failures "$work/model_tb.log")

# Run the reset tests
unknown=0
for view in rtl gates; do
  echo "logic: running the reset test on $view"
  vvp -n "$work/reset_$view.vvp" >"$work/reset_$view.log" 2>&1 \
      || { tail -n 20 "$work/reset_$view.log"; fail "vvp failed on the $view reset test"; }
  grep -E '^unknown CODE' "$work/reset_$view.log"
  count=$(figure unknown_outputs "$work/reset_$view.log")
  echo "logic: $count unknown outputs on $view"
  unknown=$(( unknown + count ))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"

# Print the CPU time of the script and of every child it waited for
times >"$work/times.log"
cpu=$(awk '{ for (i = 1; i <= NF; i++) { if ($i !~ /^[0-9]+m[0-9]+[.][0-9]+s$/) bad = 1
             split($i, part, "m"); total += part[1] * 60 + part[2] } }
           END { if (bad || NR != 2 || total <= 0) exit 1; printf "%.6g", total }' "$work/times.log") \
  || fail "no CPU time in ${work#$root/}/times.log"
echo "cpu_s = $cpu"
