#!/usr/bin/env bash
# fencephase_ctrl and fencephase2_ctrl logic benches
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

# Read one figure from a log into a variable, or fail when it is missing
# Assign in this shell, not in a command substitution, so that fail stops the script.
figure() {
  local name=$1 log=$2 target=$3 line
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1)
  [ -n "$line" ] || fail "no '$name' line in ${log#$root/}"
  printf -v "$target" '%s' "${line##* }"
}

# Build the bench around the model
echo "logic: building the model bench"
iverilog -g2012 -s fencephase_ctrl_tb -o "$work/model_tb.vvp" \
    model/fencephase_model.sv rtl/fencephase_ctrl.sv tb/fencephase_ctrl_tb.sv \
    >"$work/model_tb.build.log" 2>&1 || { cat "$work/model_tb.build.log"; fail "iverilog failed on the model bench"; }

# Synthesise the gates for the reset test
echo "logic: synthesising the gate netlist"
GATES_TOP=fencephase_ctrl GATES_OUT=$work/fencephase_ctrl_gates.v yosys -q -c flow/gates.tcl -l "$work/gates.log" >/dev/null 2>&1 \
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
figure failures "$work/model_tb.log" failures

# Run two model instances on their own files, with the plusarg naming one
echo "logic: running the model file bench"
iverilog -g2012 -s fencephase_model_files_tb -o "$work/files_tb.vvp" \
    model/fencephase_model.sv tb/fencephase_model_files_tb.sv >"$work/files_tb.build.log" 2>&1 \
    || { cat "$work/files_tb.build.log"; fail "iverilog failed on the model file bench"; }
vvp -n "$work/files_tb.vvp" +fencephase_params=model/typical_stage_a.params >"$work/files_tb.log" 2>&1 \
    || { tail -n 20 "$work/files_tb.log"; fail "vvp failed on the model file bench"; }
grep -E '^(FAIL|ok|fencephase2?_model)' "$work/files_tb.log"
figure failures "$work/files_tb.log" failures_files
echo "logic: $failures_files failures of the model file bench"
failures=$(( failures + failures_files ))

# Run the reset tests
unknown=0
for view in rtl gates; do
  echo "logic: running the reset test on $view"
  vvp -n "$work/reset_$view.vvp" >"$work/reset_$view.log" 2>&1 \
      || { tail -n 20 "$work/reset_$view.log"; fail "vvp failed on the $view reset test"; }
  grep -E '^unknown CODE' "$work/reset_$view.log"
  figure unknown_outputs "$work/reset_$view.log" count
  echo "logic: $count unknown outputs on $view"
  unknown=$(( unknown + count ))
done

# Synthesise the two-stage controller
echo "logic: synthesising the fencephase2_ctrl gate netlist"
GATES_TOP=fencephase2_ctrl GATES_OUT=$work/fencephase2_ctrl_gates.v \
    yosys -q -c flow/gates.tcl -l "$work/gates2.log" >/dev/null 2>&1 \
    || { tail -n 20 "$work/gates2.log"; fail "yosys failed on fencephase2_ctrl"; }

# Build its testbench and reset test on RTL and on gates
echo "logic: building the fencephase2_ctrl benches"
for view in rtl gates; do
  case $view in
    rtl) design=(rtl/fencephase2_ctrl.sv) ;;
    gates) design=("$work/fencephase2_ctrl_gates.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v") ;;
  esac
  for bench in tb reset_tb; do
    stem=$work/ctrl2_${bench}_$view
    model=()
    [ "$bench" = tb ] && model=(model/fencephase_model.sv)
    iverilog -g2012 -gno-specify -s fencephase2_ctrl_$bench -o "$stem.vvp" \
        "${model[@]}" "${design[@]}" "tb/fencephase2_ctrl_$bench.sv" >"$stem.build.log" 2>&1 \
        || { tail -n 20 "$stem.build.log"; fail "iverilog failed on fencephase2_ctrl_$bench ($view)"; }
  done
done

# Run one fencephase2_ctrl bench and add its figure to a total
run_ctrl2() {
  local bench=$1 view=$2 name=$3 lines=$4 total=$5 count
  local log=$work/ctrl2_${bench}_$view.log
  echo "logic: running fencephase2_ctrl_$bench on $view"
  vvp -n "$work/ctrl2_${bench}_$view.vvp" >"$log" 2>&1 \
      || { tail -n 20 "$log"; fail "vvp failed on fencephase2_ctrl_$bench ($view)"; }
  grep -E "$lines" "$log"
  figure "$name" "$log" count
  echo "logic: $count $name of fencephase2_ctrl on $view"
  printf -v "$total" '%s' $(( ${!total} + count ))
}

# Run the fencephase2_ctrl benches
failures_ctrl2=0
unknown_ctrl2=0
for view in rtl gates; do
  run_ctrl2 tb "$view" failures '^(FAIL|ok   model|fencephase2?_model)' failures_ctrl2
  run_ctrl2 reset_tb "$view" unknown_outputs '^unknown CODE' unknown_ctrl2
done

# Figures of both controllers, then of fencephase2_ctrl alone
echo "failures = $(( failures + failures_ctrl2 ))"
echo "unknown_outputs = $(( unknown + unknown_ctrl2 ))"
echo "failures_ctrl2 = $failures_ctrl2"
echo "unknown_outputs_ctrl2 = $unknown_ctrl2"

# Print the CPU time of the script and of every child it waited for
times >"$work/times.log"
cpu=$(awk '{ for (i = 1; i <= NF; i++) { if ($i !~ /^[0-9]+m[0-9]+[.][0-9]+s$/) bad = 1
             split($i, part, "m"); total += part[1] * 60 + part[2] } }
           END { if (bad || NR != 2 || total <= 0) exit 1; printf "%.6g", total }' "$work/times.log") \
  || fail "no CPU time in ${work#$root/}/times.log"
echo "cpu_s = $cpu"
