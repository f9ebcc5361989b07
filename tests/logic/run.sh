#!/usr/bin/env bash
# Icarus self-check of tf_logic (tf_convert + tf_cal), RTL: bash tests/logic/run.sh [build_dir]
# Prints "N passed, M failed"; exits non-zero on any failure.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_tf_logic.vvp" \
    "$root/rtl/tf_convert.sv" "$root/rtl/tf_cal.sv" "$root/rtl/tf_logic.sv" \
    "$root/tests/logic/tb_tf_logic.sv"
vvp -N "$out/tb_tf_logic.vvp"
