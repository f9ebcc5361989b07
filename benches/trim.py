#!/usr/bin/env python3
"""tatflash trim bench (command bench, one run a corner and mismatch sample).

Per slice, the thresholds T_k(c) for all 8 trim codes c, by DC sweeps of IIN from -6 to 66 uA:
one sweep a code finds all 15 (every slice at that code), each threshold bracketed by two sweep
points 0.08 uA apart and linearly interpolated between them (within 0.04 uA = 0.01 LSB); the
bench fails unless all 120 are found. Code 0 is swept at 0.08 uA steps from end to end; the
other sweeps are windowed (tfmeas.sweep): 0.08 uA steps in a window about each expected
threshold and over the sweep's first and last 0.4 uA, 0.24 uA steps between. Code 7's windows are
+-0.6 uA about T_k(0) - 7 uA, codes 1..6's +-0.3 uA about the straight line from T_k(0) to
T_k(7), the final sweep's +-0.25 uA about T_k at the chosen code; a crossing that falls outside
its window gets a new window and another sweep. The code chosen per slice is the calibration
sequencer's: the largest code with T_k(c) >= (k + 0.5) LSB, else 0. A final sweep with those
codes gives the trimmed thresholds. Circuit: tf_core as transistors with every block listed in
the configuration, comparator outputs with their 10 fF of wire (a DC sweep: the flip-flop's gate
load draws no current); all sweeps in one ngspice session, so one circuit and one mismatch draw.

Figures printed (1 LSB = 4 uA):
  found          thresholds found, of 120
  dnl_lsb        largest |DNL_k| after trim, DNL_k = (T_k - T_k-1)/LSB - 1, k = 1..14
  inl_lsb        largest |INL_k| after trim, INL_k = T_k/LSB - (k + 0.5)
  dnl_raw_lsb    largest |DNL_k| at zero trim current (T_u, the mean of codes 3 and 4)
  inl_raw_lsb    largest |INL_k| at zero trim current
  span_lsb       smallest of T_k(0) - T_u,k and T_u,k - T_k(7) over the slices, in LSB
  rerun_gap_lsb  largest gap between a slice's final-sweep threshold and its threshold at the same
                 code in the code sweeps (the same circuit and sample swept twice)
  sweeps, sweep_points   DC sweeps run and their points in all
  th_raw_ua_K, code_K   untrimmed threshold and chosen code of slice K
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
from tfmeas import linearity  # noqa: E402

LSB = tfbench.LSB_UA
N = tfbench.SLICES


def main():
    e = tfbench.env()
    core = tfbench.Core(e, "trim", [0] * N, minutes=28)
    try:
        tc = [None] * 8
        tc[0] = core.thresholds([0] * N)
        tc[7] = core.thresholds([7] * N, predicted=[t - 7.0 for t in tc[0]], window=0.6)
        for c in range(1, 7):
            line = [a + (b - a) * c / 7 for a, b in zip(tc[0], tc[7])]
            tc[c] = core.thresholds([c] * N, predicted=line)
        codes = [int(c) for c in linearity.choose_codes(tc, LSB)]
        tt = core.thresholds(codes, predicted=[tc[codes[k]][k] for k in range(N)], window=0.25)
    finally:
        core.close()
    tu = [(tc[3][k] + tc[4][k]) / 2 for k in range(N)]
    print(f"found = {sum(len(t) for t in tc)}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(tt, LSB))):.4f}")
    print(f"inl_lsb = {abs(linearity.worst(linearity.inl(tt, LSB))):.4f}")
    print(f"dnl_raw_lsb = {abs(linearity.worst(linearity.dnl(tu, LSB))):.4f}")
    print(f"inl_raw_lsb = {abs(linearity.worst(linearity.inl(tu, LSB))):.4f}")
    print(f"span_lsb = {linearity.span_lsb(tc, tu, LSB):.4f}")
    gap = max(abs(tt[k] - tc[codes[k]][k]) for k in range(N)) / LSB
    print(f"rerun_gap_lsb = {gap:.4f}")
    print(f"sweeps = {core.sweeps}")
    print(f"sweep_points = {core.points}")
    for k in range(N):
        print(f"th_raw_ua_{k} = {tu[k]:.4f}")
        print(f"code_{k} = {codes[k]}")


if __name__ == "__main__":
    tfbench.main_guard(main)
