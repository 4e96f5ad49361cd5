#!/usr/bin/env bash
# Logic bench: indaq_ctrl around the real-number model, one run a case, in Icarus
# (LOGIC_SIM=verilator builds it with Verilator instead). Prints failures and cases;
# exits non-zero when a simulation fails or gives no verdict.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
params=${LOGIC_PARAMS:-$root/model/indaq_params_tt.txt}
cases="lock_mid lock_low lock_high cal_fail relock beyond_reach ref_stop monitor registers bandwidth drift"
sim=${LOGIC_SIM:-icarus}
sources=("$root/tb/logic_tb.sv" "$root/model/indaq_model.sv" "$root"/model/*_rnm.sv "$root"/rtl/*.sv)
case "$sim" in
  icarus) tools="iverilog vvp" ;;
  verilator) tools="verilator" ;;
  *) echo "logic: LOGIC_SIM is icarus or verilator, not $sim" >&2; exit 1 ;;
esac
for tool in $tools; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is missing" >&2; exit 1; }
done
[ -f "$params" ] || { echo "logic: no parameter file $params" >&2; exit 1; }
mkdir -p "$dir"
if [ "$sim" = icarus ]; then
  iverilog -g2012 -I"$root/model" -o "$dir/logic.vvp" "${sources[@]}"
  run=(vvp -n "$dir/logic.vvp")
else
  verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -I"$root/model" --top-module logic_tb \
    -Mdir "$dir/obj" -o logic "${sources[@]}" > "$dir/verilator.log" 2>&1 ||
    { tail -5 "$dir/verilator.log" >&2; exit 1; }
  run=("$dir/obj/logic")
fi
failures=0
ran=0
broken=0
for c in $cases; do
  rc=0
  "${run[@]}" +case="$c" +params="$params" > "$dir/$c.log" 2>&1 || rc=$?
  ran=$((ran + 1))
  sed -n 's/^  \(FAIL\|info\) /logic: '"$c"': \1 /p' "$dir/$c.log" >&2
  if [ "$rc" -eq 0 ] && grep -q "^case $c PASS" "$dir/$c.log"; then
    echo "logic: $c PASS" >&2
  elif [ "$rc" -eq 0 ] && grep -q "^case $c FAIL" "$dir/$c.log"; then
    echo "logic: $c FAIL" >&2
    failures=$((failures + 1))
  else
    echo "logic: $c: simulation failed (exit $rc, no verdict); see $dir/$c.log" >&2
    tail -3 "$dir/$c.log" >&2
    broken=$((broken + 1))
  fi
done
echo "failures = $failures"
echo "cases = $ran"
[ "$broken" -eq 0 ]
