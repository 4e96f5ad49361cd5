#!/usr/bin/env bash
# Logic bench: indaq_ctrl around the real-number model in Icarus, one run a case.
# Prints failures and cases; exits non-zero when a simulation fails or gives no verdict.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
params=${LOGIC_PARAMS:-$root/model/indaq_params_tt.txt}
cases="lock_mid lock_low lock_high cal_fail relock beyond_reach ref_stop monitor registers bandwidth"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is missing" >&2; exit 1; }
done
[ -f "$params" ] || { echo "logic: no parameter file $params" >&2; exit 1; }
mkdir -p "$dir"
iverilog -g2012 -I"$root/model" -o "$dir/logic.vvp" "$root/tb/logic_tb.sv" "$root/model/indaq_model.sv" \
  "$root"/model/*_rnm.sv "$root"/rtl/*.sv
failures=0
ran=0
broken=0
for c in $cases; do
  rc=0
  vvp -n "$dir/logic.vvp" +case="$c" +params="$params" > "$dir/$c.log" 2>&1 || rc=$?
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
