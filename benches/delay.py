#!/usr/bin/env python3
"""tatflash decision-delay bench (command bench, one run a corner, temperature and sample).

Circuit: tf_core as transistors, trim code 4 on every slice, each comparator output loaded by its
10 fF of wire and the D pin of its capture flip-flop (kit sky130_fd_sc_hd__dfrtp_1, clock low).
Both parts below run in one ngspice session on one deck: the same circuit and sample.

1. Each slice's own threshold T'_k by a windowed DC sweep of IIN from -6 to 66 uA
   (tfbench.Core.thresholds): 0.08 uA steps within +-0.8 uA of the nominal code-4 threshold
   (k + 0.5) LSB - 0.5 uA, 0.24 uA between; each threshold bracketed by points 0.08 uA apart
   and interpolated, a crossing outside its window swept again in a window about it, and a
   slice whose output crosses VDD/2 more than once fails the bench.
2. One transient (the schedule, the pwl source and the delay reading are benches/tfsteps.py's,
   shared with the model bench) in which IIN (ideal source, 1 ns edges, 200 fF || 10 MOhm)
   visits, for every slice in turn, the levels T'-2, T'+2, T'-2, T'+0.8, T'+2, T'-0.8, T'-2, T'+8, T'+2, T'-8 uA:
   measured steps (a crossing of T') hold 20 ns, the moves between them that cross nothing
   (T'+0.8 -> T'+2, T'-0.8 -> T'-2, T'+8 -> T'+2) 8 ns, and the first level of a slice, which
   the previous slice's last step reaches, 12 ns; then, for slices 0, 7 and 14, the far levels
   0, T'+2, 60, T'-2 uA, 20 ns each. Every measured step starts 2 uA from T' on its own side.
   A step's delay is the time from its midpoint to V[k] crossing VDD/2 in the step's direction,
   before the next level begins; a missing crossing fails the bench. The time step is at most
   0.25 ns (against 0.05 ns: delays within 0.05 ns on slice 0's steps at tt, scratch run).

Figures printed:
  t_dec_ns         worst delay of the steps that end 2 uA past T'_k: near (from 2 uA before it,
                   both directions, every slice) and far (0 -> T'+2 and 60 -> T'-2, slices 0, 7, 14)
  t_spread_ns      rms spread of the near 2 uA delays over all slices and both directions
  q_max_uans       largest q over slices and directions (see below), uA ns
  fit_err_max_ns   largest rms error of those fits
  th_dev_lsb       largest |T'_k/LSB - (k + 0.5) + 0.125| at code 4 (code 4 sources 0.5 uA, which
                   puts the nominal threshold 0.125 LSB low)
  per slice K and direction D (up, dn): th_ua_K = T'_K; t_D_K near 2 uA delay; t0_D_K and q_D_K,
  the least-squares fit of delay = t0 + q/|I_od| to the steps ending 0.8, 2 and 8 uA past T'_K from
  2 uA before it; err_D_K the fit's rms error; far_D_K the far-step delay (slices 0, 7, 14).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
import tfsteps  # noqa: E402

HOLD_NS = 20.0      # a measured step (and a far level)
MOVE_NS = 8.0       # a move that crosses no threshold
START_NS = 12.0     # a slice's first level, after the previous slice's last step
STEP_MAX_NS = 0.25
FAR_SLICES = (0, 7, 14)


def main():
    e = tfbench.env()
    code4 = [4] * tfbench.SLICES
    core = tfbench.Core(e, "delay", code4, minutes=28, flop_load=True)
    try:
        # 1. own thresholds, by DC sweep of the same circuit and sample
        th = core.thresholds(code4, predicted=tfbench.code4_thresholds(), window=0.8)
        levels, steps = tfsteps.schedule(th, HOLD_NS, MOVE_NS, START_NS, FAR_SLICES)
        # 2. the steps: the sweep source off, the pwl source on
        t_ns, data = tfsteps.play(core, levels, STEP_MAX_NS)
    finally:
        core.close()
    got = tfsteps.delays(t_ns, data, levels, steps, e["vdd"] / 2)
    two = [v for (k, d, od, kind), v in got.items() if od == 2.0]
    spread = tfsteps.spread(got)
    fits = tfsteps.fits(got, tfbench.SLICES)
    qs = [f[1] for f in fits.values()]
    errs = [f[2] for f in fits.values()]
    dev = max(abs(th[k] / tfbench.LSB_UA - (k + 0.5) + 0.125) for k in range(tfbench.SLICES))
    print(f"t_dec_ns = {max(two):.4f}")
    print(f"t_spread_ns = {spread:.4f}")
    print(f"q_max_uans = {max(qs):.4f}")
    print(f"fit_err_max_ns = {max(errs):.4f}")
    print(f"th_dev_lsb = {dev:.4f}")
    for k in range(tfbench.SLICES):
        print(f"th_ua_{k} = {th[k]:.4f}")
        for d in ("up", "dn"):
            t0, q, err = fits[(k, d)]
            print(f"t_{d}_{k} = {got[(k, d, 2.0, 'near')]:.4f}")
            print(f"t0_{d}_{k} = {t0:.4f}")
            print(f"q_{d}_{k} = {q:.4f}")
            print(f"err_{d}_{k} = {err:.4f}")
            if k in FAR_SLICES:
                print(f"far_{d}_{k} = {got[(k, d, 2.0, 'far')]:.4f}")


if __name__ == "__main__":
    tfbench.main_guard(main)
