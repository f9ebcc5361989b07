#!/usr/bin/env python3
"""tatflash trim bench (command bench, one run a corner and mismatch sample).

Per slice, the thresholds T_k(c) at the codes that a user's calibration visits, by DC sweeps of
IIN from -6 to 66 uA: one sweep finds all 15 (each slice at its own code), each threshold
bracketed by two sweep points 0.08 uA apart and linearly interpolated between them (within
0.04 uA = 0.01 LSB); a slice with no crossing, or one that crosses twice, fails the bench.
Code 0 is swept at 0.08 uA steps from end to end; the other sweeps are windowed (tfmeas.sweep):
0.08 uA steps in a window about each expected threshold and over the sweep's first and last
0.4 uA, 0.24 uA steps between. Codes 0, 7, 4 and 3 are swept on every slice (the reach and the
untrimmed threshold T_u, the mean of codes 3 and 4, need them); code 7's windows are +-0.6 uA
about T_k(0) - 7 uA, the others' +-0.3 uA about the straight line from T_k(0) to T_k(7); a
crossing that falls outside its window gets a new window and another sweep.

The code per slice is the calibration sequencer's 3-bit search from code 0 (architecture.md):
bit 2, 1, 0 in turn, the bit kept where T_k(trial) >= (k + 0.5) LSB (the comparator still reads
0 with IIN at its ideal threshold), read from the thresholds at the trial codes. The first trial
(code 4) and some later ones (codes 3 and 7) are thresholds already found; a trial code not yet
swept on some slice gets one sweep with every slice at its trial code (codes 2 or 6, then 1, 3,
5 or 7). A final sweep with the chosen codes, windows +-0.25 uA about T_k at those codes, gives
the trimmed thresholds. Circuit: tf_core as transistors with every block listed in the
configuration, comparator outputs with their 10 fF of wire (a DC sweep: the flip-flop's gate
load draws no current); all sweeps in one ngspice session, so one circuit and one mismatch draw.

Figures printed (1 LSB = 4 uA):
  found          thresholds found at distinct (slice, code) pairs: 60 at codes 0, 7, 4 and 3,
                 and the search's trial codes that those did not cover
  dnl_lsb        largest |DNL_k| after trim, DNL_k = (T_k - T_k-1)/LSB - 1, k = 1..14
  inl_lsb        largest |INL_k| after trim, INL_k = T_k/LSB - (k + 0.5)
  dnl_raw_lsb    largest |DNL_k| at zero trim current (T_u, the mean of codes 3 and 4)
  inl_raw_lsb    largest |INL_k| at zero trim current
  span_lsb       smallest of T_k(0) - T_u,k and T_u,k - T_k(7) over the slices, in LSB
  rerun_gap_lsb  largest gap between a slice's final-sweep threshold and its threshold at the same
                 code in the earlier sweeps (the same circuit and sample swept twice)
  sweeps, sweep_points   DC sweeps run and their points in all
  th_raw_ua_K, code_K   untrimmed threshold and chosen code of slice K
  th_ua_K        trimmed threshold of slice K (the final sweep's, at code_K)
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
    known = [{} for _ in range(N)]      # known[k][c]: T_k(c) in uA, from the latest sweep

    def measure(codes, predicted, window=0.3):
        th = core.thresholds(codes, predicted=predicted, window=window)
        for k in range(N):
            known[k][codes[k]] = th[k]
        return th

    try:
        t0 = measure([0] * N, None)
        t7 = measure([7] * N, [t - 7.0 for t in t0], window=0.6)

        def line(k, c):
            return t0[k] + (t7[k] - t0[k]) * c / 7

        t4 = measure([4] * N, [line(k, 4) for k in range(N)])
        t3 = measure([3] * N, [line(k, 3) for k in range(N)])

        def still_low_at(trial):
            if any(trial[k] not in known[k] for k in range(N)):
                measure(trial, [known[k].get(trial[k], line(k, trial[k])) for k in range(N)])
            return [bool(known[k][trial[k]] >= (k + 0.5) * LSB) for k in range(N)]

        codes = linearity.search(still_low_at)
        before = [known[k][codes[k]] for k in range(N)]
        tt = core.thresholds(codes, predicted=before, window=0.25)
    finally:
        core.close()
    tu = [(a + b) / 2 for a, b in zip(t3, t4)]
    print(f"found = {sum(len(d) for d in known)}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(tt, LSB))):.4f}")
    print(f"inl_lsb = {abs(linearity.worst(linearity.inl(tt, LSB))):.4f}")
    print(f"dnl_raw_lsb = {abs(linearity.worst(linearity.dnl(tu, LSB))):.4f}")
    print(f"inl_raw_lsb = {abs(linearity.worst(linearity.inl(tu, LSB))):.4f}")
    print(f"span_lsb = {linearity.span_lsb(t0, t7, tu, LSB):.4f}")
    gap = max(abs(a - b) for a, b in zip(tt, before)) / LSB
    print(f"rerun_gap_lsb = {gap:.4f}")
    print(f"sweeps = {core.sweeps}")
    print(f"sweep_points = {core.points}")
    for k in range(N):
        print(f"th_raw_ua_{k} = {tu[k]:.4f}")
        print(f"th_ua_{k} = {tt[k]:.4f}")
        print(f"code_{k} = {codes[k]}")


if __name__ == "__main__":
    tfbench.main_guard(main)
