#!/usr/bin/env bash
# self-checking bench and reset test in Icarus; prints failures = N, and nothing else
set -euo pipefail
root=$PWD
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"
log=$dir/icarus.log
: > "$log"

model=("$root/model/guavox_model.sv" "$root/model/centre_meter.sv")
# model parameters generated from the model bench's transistor runs, one file a corner
params=("$root/model/tt.params" "$root/model/slow.params" "$root/model/fast.params")

fail() { echo "error: $1, see $log" >&2; exit 1; }

compile() {
  local top=$1; shift
  iverilog -g2012 -Wall -I "$root/tb" -s "$top" -o "$dir/$top.vvp" "$@" >> "$log" 2>&1 || fail "$top does not compile"
}

run() {
  local top=$1 name=$2; shift 2
  local out=$dir/$name.out

  # vvp exits 0 at $finish, so a bench that never finishes is caught by its missing result line
  (cd "$dir" && vvp -n "$top.vvp" "$@" > "$out" 2>&1) || { cat "$out" >> "$log"; fail "$name stopped"; }
  cat "$out" >> "$log"
  local result
  result=$(grep -E '^result checks=[0-9]+ failures=[0-9]+$' "$out") || fail "$name did not finish"
  local checks=${result#result checks=}; checks=${checks%% *}
  [ "$checks" -gt 0 ] || fail "$name made no check"
  echo "${result##*failures=}"
}

for file in "${model[@]}" "${params[@]}"; do
  [ -f "$file" ] || { echo "error: missing $file" >&2; exit 1; }
done

compile trim_reg_tb "$root/rtl/trim_reg.sv" "$root/tb/trim_reg_tb.sv" "${model[@]}"
compile trim_reg_reset_tb "$root/rtl/trim_reg.sv" "$root/tb/trim_reg_reset_tb.sv"

total=0
for file in "${params[@]}"; do
  name=trim_reg_tb_$(basename "$file" .params)
  failures=$(run trim_reg_tb "$name" "+params=$file")
  total=$((total + failures))
done
failures=$(run trim_reg_reset_tb trim_reg_reset_tb)
echo "failures = $((total + failures))"
