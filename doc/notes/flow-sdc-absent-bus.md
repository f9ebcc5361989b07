# flow: the SDC stopped synthesis on a bus that the top does not have

**Symptom.** The first run of `flow/run_flow.sh tf_convert` stopped in the flow's step 1_synth
(synth_odb) with `Error: 1_2_yosys.sdc, 41 stoi`: OpenSTA's read_sdc failed on the line that
constrained the calibration inputs.
**Cause.** One SDC serves tf_logic and tf_convert alone. `get_ports -quiet {TRIM_ADDR[*]}` on a
top without that bus does not return an empty list: OpenSTA parses the bus index `[*]` of a
port it cannot find and throws (the `stoi`), `-quiet` or not.
**Fix.** flow/constraint.sdc asks for the calibration ports (CAL_START, TRIM_*, CAL_BUSY,
CAL_IDX, T) only where the top has CAL_BUSY; every other name it uses exists in both tops.

**Run that showed it.** `flow/run_flow.sh tf_convert`, the first version of the SDC.
