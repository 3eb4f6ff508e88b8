#!/usr/bin/env bash
# self-checking bench and reset test in Icarus; prints failures = N, and nothing else
set -euo pipefail
root=$PWD
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"
log=$dir/icarus.log
: > "$log"

model=("$root/model/guavox_model.sv" "$root/model/centre_meter.sv")
params=$root/model/nominal.params

fail() { echo "error: $1, see $log" >&2; exit 1; }

run() {
  local top=$1; shift
  iverilog -g2012 -Wall -I "$root/tb" -s "$top" -o "$dir/$top.vvp" "$@" >> "$log" 2>&1 || fail "$top does not compile"

  # vvp exits 0 at $finish, so a bench that never finishes is caught by its missing result line
  (cd "$dir" && vvp -n "$top.vvp" "+params=$params" > "$top.out" 2>&1) || { cat "$dir/$top.out" >> "$log"; fail "$top stopped"; }
  cat "$dir/$top.out" >> "$log"
  local result
  result=$(grep -E '^result checks=[0-9]+ failures=[0-9]+$' "$dir/$top.out") || fail "$top did not finish"
  local checks=${result#result checks=}; checks=${checks%% *}
  [ "$checks" -gt 0 ] || fail "$top made no check"
  echo "${result##*failures=}"
}

for file in "${model[@]}" "$params"; do
  [ -f "$file" ] || { echo "error: missing $file" >&2; exit 1; }
done

bench=$(run trim_reg_tb "$root/rtl/trim_reg.sv" "$root/tb/trim_reg_tb.sv" "${model[@]}")
reset=$(run trim_reg_reset_tb "$root/rtl/trim_reg.sv" "$root/tb/trim_reg_reset_tb.sv")
echo "failures = $((bench + reset))"
