# logic: synthesis script could not reach the Liberty, then failed its own check

**Symptom 1.** `read_liberty -lib $PDK_ROOT/...` in a Yosys `.ys` script fails with
"File `$PDK_ROOT/...' not found": a Yosys script does not expand environment variables.
**Fix.** The script reads `build/logic/sc_hd_tt.lib`, a link to
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` that the
build makes before it calls Yosys (`ln -sfn`); a missing link stops Yosys with that file name.

**Symptom 2.** `check -assert` after mapping reported "Wire CODE[3..0] is used but has no
driver" and stopped the script, though the flip-flops driving CODE were there.
**Cause.** Without the cells' definitions Yosys does not know that Q of `dfrtp_1` is an output.
**Fix.** `read_liberty -lib` of the same Liberty first, so every kit cell is a black box with
pin directions; `check -assert` then finds no problem.

**Run that showed them.** `yosys -s tools/synth_logic.ys`, first two versions of the script.
