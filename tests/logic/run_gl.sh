#!/usr/bin/env bash
# Icarus self-check of the synthesised tf_logic netlist (build/logic/tf_logic.v, from
# tools/synth_logic.ys) on the kit's functional Verilog cell models, with the same bench as
# run.sh: bash tests/logic/run_gl.sh [build_dir]. Needs PDK_ROOT. Prints "N passed, M failed".
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$out/tf_logic.v"; do
    [ -f "$f" ] || { echo "run_gl.sh: missing $f" >&2; exit 1; }
done
mkdir -p "$out"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$out/tb_tf_logic_gl.vvp" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$out/tf_logic.v" \
    "$root/tests/logic/tb_tf_logic.sv" 2> "$out/tb_tf_logic_gl.iverilog.log"
vvp -N "$out/tb_tf_logic_gl.vvp"
