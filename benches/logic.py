#!/usr/bin/env python3
"""Logic bench (command bench `logic` of signoff/tatflash.toml): tf_logic around the model, in
cocotb on Icarus.

Builds benches/logic_tb/tb_logic.sv (tf_logic from rtl/, tf_model from rtl/model/) with Icarus
through cocotb's runner, gives the model its parameter file (tests/cases/tf_model_logic_bench.txt,
+tf_model_params, seed 1) and runs the tests of benches/logic_tb/test_tf_logic.py: conversion
with bubbles and sparkles at both ends of the range, the trim port, a calibration against the
model's thresholds, CAL_START held high, a restart mid-run, TRIM_WE while busy, slices pre-loaded
with 011, reset in the middle of a calibration.

Prints the figures
    failures = checks that did not hold
    checks   = checks made
and exits 0 once every test has run to its end. Exits 1, with no figures, if cocotb, iverilog or a
file is missing, if a build or a simulation fails, or if a test ends in an exception or does not
run (a fault of the bench, not a failed check). Works in $SIGNOFF_DIR (or build/logic_bench by
hand); needs nothing from HOME.
"""

import json
import os
import shutil
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB_DIR = os.path.join(ROOT, "benches", "logic_tb")
SOURCES = [
    os.path.join(ROOT, "rtl", "model", "tf_model.sv"),
    os.path.join(ROOT, "rtl", "tf_convert.sv"),
    os.path.join(ROOT, "rtl", "tf_cal.sv"),
    os.path.join(ROOT, "rtl", "tf_logic.sv"),
    os.path.join(TB_DIR, "tb_logic.sv"),
]
TEST_MODULE = "test_tf_logic"
PARAMS = os.path.join(ROOT, "tests", "cases", "tf_model_logic_bench.txt")
TESTS = ["conversion", "trim_port", "calibration", "cal_start_held", "restart", "trim_we_busy",
         "preload_011", "reset_mid_calibration"]


def fail(msg):
    print(f"logic bench: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    for f in SOURCES + [PARAMS, os.path.join(TB_DIR, TEST_MODULE + ".py")]:
        if not os.path.isfile(f):
            fail(f"missing file {f}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        fail(f"cocotb is not installed ({e}); pip install -r requirements.txt")

    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench"))
    os.makedirs(work, exist_ok=True)
    tally = os.path.join(work, "logic_tally.json")
    results = os.path.join(work, "results.xml")
    for f in (tally, results):
        if os.path.exists(f):
            os.remove(f)

    # the runner gives the simulator this process's sys.path as PYTHONPATH, and its environment:
    # the test module's folder, the parameter file and the tally's path for the tests
    sys.path.insert(0, TB_DIR)
    os.environ["TF_MODEL_PARAMS"] = PARAMS
    os.environ["LOGIC_TALLY"] = tally
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="tb_logic", build_dir=os.path.join(work, "sim_build"),
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
        runner.test(test_module=TEST_MODULE, hdl_toplevel="tb_logic",
                    build_dir=os.path.join(work, "sim_build"), test_dir=work,
                    plusargs=[f"+tf_model_params={PARAMS}", "+tf_model_seed=1"],
                    results_xml=results, seed=1)
    except Exception as e:  # a build or simulation that did not run
        fail(f"build or simulation failed: {e}")

    if not os.path.isfile(results):
        fail(f"no results file {results}: the simulation did not run")
    ran, broken = [], []
    for case in ET.parse(results).getroot().iter("testcase"):
        ran.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            broken.append(case.get("name"))
    missing = [t for t in TESTS if t not in ran]
    if missing:
        fail(f"tests that did not run: {', '.join(missing)}")
    if broken:
        fail(f"tests that ended in an exception (a fault of the bench): {', '.join(broken)}")
    if not os.path.isfile(tally):
        fail(f"no tally {tally}")
    with open(tally) as f:
        t = json.load(f)
    if sorted(t["tests"]) != sorted(TESTS):
        fail(f"the tally covers {t['tests']}, expected {TESTS}")
    print(f"failures = {t['failures']}")
    print(f"checks = {t['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
