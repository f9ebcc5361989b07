#!/usr/bin/env bash
# Reset test of tf_logic (command bench `reset` of signoff/tatflash.toml): benches/tb_reset.sv
# in Icarus, from an all-X state, on two views of the same logic:
#   rtl      rtl/tf_convert.sv, rtl/tf_cal.sv, rtl/tf_logic.sv: what the flow and the logic bench
#            read;
#   netlist  build/logic/tf_logic.v (make logic) on the kit's functional cell models
#            ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog, -DFUNCTIONAL): what the
#            transistor decks carry. Its gates pass X on as gates do, where an RTL `if` on an
#            unknown takes the else branch and hides it.
# Each view prints unknown_outputs and outputs_checked (figures; the row logic_reset judges every
# unknown_outputs printed). Runs in $SIGNOFF_DIR (or a new folder under build/ by hand); exits
# non-zero if a tool or a file is missing or a simulation fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
out=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$out"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset.sh: $tool is not on PATH" >&2; exit 1; }
done
rtl=("$root/rtl/tf_convert.sv" "$root/rtl/tf_cal.sv" "$root/rtl/tf_logic.sv")
for f in "${rtl[@]}" "$root/build/logic/tf_logic.v" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
         "$root/benches/tb_reset.sv"; do
    [ -f "$f" ] || { echo "reset.sh: missing $f" >&2; exit 1; }
done

echo "view: rtl"
iverilog -g2012 -Wall -o "$out/reset_rtl.vvp" "${rtl[@]}" "$root/benches/tb_reset.sv"
vvp -N "$out/reset_rtl.vvp"

echo "view: netlist on the kit's functional models"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$out/reset_gl.vvp" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$root/build/logic/tf_logic.v" \
    "$root/benches/tb_reset.sv" 2> "$out/reset_gl.iverilog.log" \
    || { cat "$out/reset_gl.iverilog.log" >&2; exit 1; }
vvp -N "$out/reset_gl.vvp"
