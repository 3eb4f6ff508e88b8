#!/usr/bin/env bash
# two chained copies of the spice view shifted, loaded and reset at tt, on one thread
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
dir=$root/build/flow/spice
view=$root/build/flow/trim_reg.sp

[ -f "$view" ] || { echo "error: no $view; run make flow" >&2; exit 1; }
rm -rf "$dir"
mkdir -p "$dir"
cp "$view" "$root/tests/cases/trim_reg_spice.sp" "$dir/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"

(cd "$dir" && PDK=ihp-sg13g2 ngspice -b trim_reg_spice.sp > check.log 2>&1) \
  || { echo "error: ngspice stopped, see $dir/check.log" >&2; exit 1; }
grep -E "word at" "$dir/check.log"
grep -qx "failures = 0" "$dir/check.log" \
  || { grep -E "^failures = " "$dir/check.log" >&2; echo "error: see $dir/check.log" >&2; exit 1; }
echo "spice view: words shifted, loaded and reset as expected"
