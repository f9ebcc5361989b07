#!/usr/bin/env python3
"""Post script of benches/staircase.sp: reads the CODE waveforms and prints codes_ok.

The deck writes codes.txt (ngspice wrdata: time and voltage of CODE3, CODE2, CODE1, CODE0) into
its run folder, $SIGNOFF_DIR. Level i (i = 0..31: 0, 4, ..., 60 uA, then 60, ..., 0 uA) is
captured at clock edge 1+i and read at 100 + 25 i ns, half a clock after edge 3+i. Each bit is
taken as 1 above VDD/2; a bit near VDD/2 at a read time is an error, not a guess.

Prints: codes_ok = number of conversions whose CODE equals the level index (0..15).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tfmeas import MeasureError, io, staircase  # noqa: E402

LEVELS = list(range(16)) + list(range(15, -1, -1))
READ_NS = [100.0 + 25.0 * i for i in range(len(LEVELS))]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        sys.exit("staircase_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        data = io.read_columns(os.path.join(run_dir, "codes.txt"), 8)
        t_ns = data[:, 0] * 1e9
        bits = data[:, [1, 3, 5, 7]]
        codes = staircase.codes_at(t_ns, bits, READ_NS, float(vdd) / 2)
    except MeasureError as err:
        sys.exit(f"staircase_post: {err}")
    print("codes read: " + " ".join(str(c) for c in codes))
    print("codes expected: " + " ".join(str(c) for c in LEVELS))
    print(f"codes_ok = {staircase.count_ok(codes, LEVELS)}")


if __name__ == "__main__":
    main()
