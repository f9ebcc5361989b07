#!/usr/bin/env python3
"""tatflash tempco bench (command bench, one run a corner and mismatch sample).

Trim codes chosen at 27 C, at the corner's process and supply, by the calibration sequencer's
search: per slice a 3-bit successive approximation from code 0, each bit kept if the comparator
still reads 0 with IIN at its ideal threshold (k + 0.5) LSB; all 15 slices decide in one DC sweep
of IIN from 2 to 58 uA in 0.2 uA steps (0.08 uA over the first and last 0.4 uA, as every sweep
starts; tfbench.Core.sweep), read at the 15 ideal thresholds, which are sweep points; three
sweeps in all.
Because T_k(c) falls as c rises, this is the trim bench's rule (the largest code with
T_k(c) >= (k + 0.5) LSB, else 0). Then, with those codes and no recalibration, the thresholds at
27 C, -10 C and 100 C by windowed DC sweeps of IIN from -6 to 66 uA (tfmeas.sweep; each threshold
bracketed by points 0.08 uA apart and interpolated, within 0.01 LSB). All in one ngspice session:
one circuit and one mismatch draw at the three temperatures; each sweep sets its own temperature.

Figures printed (1 LSB = 4 uA):
  inl_cold_lsb   largest |INL_k| at -10 C with the 27 C codes, INL_k = T_k/LSB - (k + 0.5)
  inl_hot_lsb    largest |INL_k| at 100 C with the 27 C codes
  inl_27_lsb     largest |INL_k| at 27 C with those codes (the starting point)
  drift_cold_lsb, drift_hot_lsb   largest threshold move from 27 C, in LSB
  code_K         the code chosen for slice K
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
from tfmeas import linearity  # noqa: E402

LSB = tfbench.LSB_UA
N = tfbench.SLICES
SEARCH_UA = 0.2     # step of the search sweeps: the ideal thresholds, 4 uA apart, are points of a
                    # sweep from 2 uA that starts with END_UA = 0.4 uA at 0.08 uA (5 and 18 steps)


def search_codes(core, temp):
    """The sequencer's 3-bit search at temp: returns the 15 codes."""
    lo, hi = 0.5 * LSB, (N - 0.5) * LSB
    vth = core.e["vdd"] / 2

    def still_low_at(trial):
        core.set_codes(trial)
        iin, v = core.sweep([], temp, lo=lo, hi=hi, coarse=SEARCH_UA)
        low = []
        for k in range(N):
            at = np.nonzero(np.isclose(iin, (k + 0.5) * LSB, atol=1e-3))[0]
            if at.size != 1:
                raise tfbench.BenchError(f"search sweep has no point at {(k + 0.5) * LSB} uA")
            low.append(bool(v[at[0], k] < vth))   # IIN at the ideal still below T_k(trial)
        return low

    return linearity.search(still_low_at)


def main():
    e = tfbench.env()
    core = tfbench.Core(e, "tempco", [4] * N, minutes=28)
    try:
        codes = search_codes(core, 27)
        t27 = core.thresholds(codes, predicted=[(k + 0.5) * LSB + 0.5 for k in range(N)],
                              temp=27, window=0.6)
        tcold = core.thresholds(codes, predicted=t27, temp=-10, window=0.5)
        thot = core.thresholds(codes, predicted=t27, temp=100, window=0.5)
    finally:
        core.close()
    print(f"inl_cold_lsb = {abs(linearity.worst(linearity.inl(tcold, LSB))):.4f}")
    print(f"inl_hot_lsb = {abs(linearity.worst(linearity.inl(thot, LSB))):.4f}")
    print(f"inl_27_lsb = {abs(linearity.worst(linearity.inl(t27, LSB))):.4f}")
    print(f"drift_cold_lsb = {max(abs(a - b) for a, b in zip(tcold, t27)) / LSB:.4f}")
    print(f"drift_hot_lsb = {max(abs(a - b) for a, b in zip(thot, t27)) / LSB:.4f}")
    for k in range(N):
        print(f"code_{k} = {codes[k]}")


if __name__ == "__main__":
    tfbench.main_guard(main)
