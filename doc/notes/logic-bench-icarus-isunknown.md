# logic bench: the behavioural comparators read every trim code as unknown

**Symptom.** The first run of `tests/logic/tb_tf_logic.sv` on the RTL: 2132 of 8150 checks
failed, every slice's code after its bit-2 decision read x10, then xx1, then xxx; the sequencer's
captures were unknown because the bench's comparator array gave V = x on every slice, with
every trim code known.

**Cause.** The array wrote `if ($isunknown(t[3 * k +: 3])) d[k] = 1'bx;`. Icarus 13 returns 1 for
`$isunknown` of a part-select with a variable base, whatever the bits are (a short case with
t = code 4 on every slice gave d = x on all 15).

**Fix.** The slice's code is copied into a 3-bit variable first and `$isunknown` reads the copy.
The bench then passed, 0 failed, on the RTL and on the netlist.

**Also met while writing the benches.**
- cocotb's runner (cocotb 2.1) gives the simulator its own process's `sys.path` as PYTHONPATH,
  so a PYTHONPATH set in the environment does not reach the test module: `benches/logic.py`
  puts `benches/logic_tb` on `sys.path` before it calls the runner.
- This machine has two Icarus versions: 13.0 in /usr/local/bin (first on PATH) and 12.0 in
  /usr/bin. Version 12 refuses rtl/model/tf_model.sv ("break statements not supported"), and the
  logic bench then fails at its build (exit 1), as it should.
