#!/usr/bin/env python3
"""tf_cmp alone: input offset over mismatch, DC transfer, and decision steps (characterisation,
outside CI; doc/design-comparator.md gives the runs and their figures).

    python3 tools/cmp_char.py offset CORNER [--cell FILE] [--n 30] [--seed 1]
    python3 tools/cmp_char.py dc     CORNER [--cell FILE] [--probe DEV,...]
    python3 tools/cmp_char.py step   CORNER [--cell FILE]

CORNER is tt, ss_cold or ff_hot (the sign-off's corners: process, supply, temperature, res and
cap), optionally with a temperature: ss_cold@100. The header is laid out as the sign-off's
header.spice of a sample run (the kit's continuous models and the corner's files,
MC_MM_SWITCH = 1 and `.option seed` for a mismatch run, MC_MM_SWITCH = 0 otherwise). VBC comes
from an ideal 4 uA into an nfet W = 3, L = 3 diode, as in tf_bias; each comparator's V carries the
capture flip-flop's D-pin load (kit inv_1, as the benches) and 10 fF; X carries 85 fF: 25 fF of
wiring and 60 fF standing in for a slice's branch, reference and trim drains (a round figure,
not taken from an extraction). Every supply is ideal. One ngspice process, one thread.

offset: N comparators (a multiple of 15), each with its own mismatch draw, their X fed with the
same swept current (-4 to +4 uA, 0.01 uA steps); each threshold is V's single crossing of VDDA/2
(tfmeas.thresholds); prints the mean and the standard deviation (N - 1) of the thresholds, and
each one.
dc: one comparator, nominal devices, net input current swept over +-4 uA (0.5 uA steps) and
+-60 uA (20 uA steps); prints X, A (node A of the cell), V and the current of each probed device
(kit transistors and poly resistors of the cell, by instance name) at every point.
step: one comparator, nominal devices: steps of the net current -2 -> +2, +2 -> -2, +58 -> -2 and
-58 -> +2 uA with 1 ns edges, each level held 100 ns first; prints the delay from the step's
midpoint to V crossing VDDA/2.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from tfmeas import MeasureError, NSLICES, io, thresholds, delay  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
CORNERS = {"tt": ("tt", 1.8, 27, "typical", "typical"),
           "ss_cold": ("ss", 1.62, -10, "high", "high"),
           "ff_hot": ("ff", 1.98, 100, "low", "low")}
KIT_CELLS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class CharError(RuntimeError):
    pass


def corner(name):
    base, _, temp = name.partition("@")
    if base not in CORNERS:
        raise CharError(f"unknown corner {base!r} (tt, ss_cold, ff_hot)")
    proc, vdd, t, res, cap = CORNERS[base]
    return proc, vdd, float(temp) if temp else t, res, cap


def header(cname, seed):
    proc, vdd, temp, res, cap = corner(cname)
    c = f"{PDK}/libs.tech/combined"
    par = {"typical": "nom"}.get(res, res), {"typical": "nom"}.get(cap, cap)
    lines = [f"* {cname} {'seed ' + str(seed) if seed else 'nominal'}",
             f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {c}/continuous/parameters_fet_{proc}.spice",
             f".include {c}/continuous/parameters_res_{par[0]}.spice",
             f".include {c}/continuous/parameters_cap_{par[1]}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {c}/continuous/models_{m}.spice")
    lines += [f".include {c}/corners/{proc}.spice",
              f".include {c}/corners/{proc}/specialized_cells.spice",
              f".include {c}/rescap/res_{res}__cap_{cap}.spice",
              f".include {c}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".option seed={seed if seed else 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd


def inv1():
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import netlist_to_spice  # noqa: E402
    with open(KIT_CELLS) as f:
        return netlist_to_spice.kit_cells(f.read())["sky130_fd_sc_hd__inv_1"][1]


def fixture(n, cell):
    """n comparators c1..cn on a shared VBC; X of each fed by Fk from the swept source Isw and by
    its own pwl source Ik (0 unless set)."""
    out = ["Vdd VDDA 0 {vdd}", "Ibc VDDA VBC 4u",
           "XMBC VBC VBC 0 0 sky130_fd_pr__nfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
           "Isw 0 ns dc 0", "Vsense ns 0 0"]
    for k in range(1, n + 1):
        out += [f"Xc{k} VDDA 0 X{k} VBC V{k} tf_cmp",
                f"F{k} 0 X{k} Vsense 1", f"Cx{k} X{k} 0 85f",
                f"Xdl{k} V{k} 0 0 VDDA VDDA dl{k} sky130_fd_sc_hd__inv_1", f"Cv{k} V{k} 0 10f"]
    return [f".include {os.path.abspath(cell)}", inv1()] + out


def run(folder, name, deck, minutes=30):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                       text=True, timeout=60 * minutes)
    log = p.stdout + p.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if ln.lower().lstrip().startswith(("error", "fatal"))
           or "singular matrix" in ln.lower() or "timestep too small" in ln.lower()]
    if p.returncode != 0 or bad:
        raise CharError(f"ngspice failed in {folder} (rc {p.returncode}): {bad[:3]}")
    return log


def offsets(iin, v, vth):
    """Thresholds (uA) of N comparators fed the same swept current iin (uA, 1-D, strictly
    monotonic), v their outputs (points x N, N a multiple of 15), each V's single upward crossing
    of vth (tfmeas.thresholds: a comparator already high at the low end, never high, or crossing
    more than once fails)."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 2 or v.shape[1] < NSLICES or v.shape[1] % NSLICES:
        raise MeasureError(f"v: shape {v.shape}, expected (points, a multiple of {NSLICES})")
    return np.concatenate([thresholds.find_thresholds(iin, v[:, g:g + NSLICES], vth)
                           for g in range(0, v.shape[1], NSLICES)])


def stats(th):
    """Mean and standard deviation (N - 1) of the thresholds; at least 2, all finite."""
    th = np.asarray(th, dtype=float)
    if th.ndim != 1 or th.size < 2 or not np.all(np.isfinite(th)):
        raise MeasureError("stats: need a 1-D array of at least 2 finite thresholds")
    return float(th.mean()), float(th.std(ddof=1))


def offset(a):
    if a.n % NSLICES or a.n < NSLICES:
        raise CharError(f"--n must be a multiple of {NSLICES}")
    hdr, vdd = header(a.corner, a.seed)
    vecs = " ".join(f"v(V{k})" for k in range(1, a.n + 1))
    deck = [f"* tf_cmp offset, {a.n} comparators, {a.corner}", hdr] + fixture(a.n, a.cell) + [
        ".control", "set num_threads=1", "option gminsteps=0 maxord=1", "dc Isw -4u 4u 0.01u", f"wrdata off.txt {vecs}",
        ".endc", ".end"]
    folder = os.path.join(a.out, f"offset_{a.corner}_s{a.seed}")
    run(folder, "off", "\n".join(deck) + "\n")
    d = io.read_columns(os.path.join(folder, "off.txt"), 2 * a.n)
    th = offsets(d[:, 0] * 1e6, d[:, 1::2], vdd / 2)
    mean, sigma = stats(th)
    print(f"corner = {a.corner}, seed = {a.seed}, n = {a.n}, cell = {a.cell}")
    print(f"offset_mean_ua = {mean:.4f}")
    print(f"offset_sigma_ua = {sigma:.4f}")
    print("thresholds_ua = " + " ".join(f"{x:.3f}" for x in th))


def dc(a):
    hdr, vdd = header(a.corner, 0)
    probes = [p for p in a.probe.split(",") if p]
    kind = {}
    with open(a.cell) as f:
        for ln in f:
            w = ln.split()
            if len(w) > 5 and w[0].lower().startswith("x") and "_01v8" in w[5]:
                kind[w[0].lower()] = w[5].split("__")[1]
            elif len(w) > 4 and w[0].lower().startswith("x") and "__res_" in w[4]:
                kind[w[0].lower()] = "res"
    missing = [p for p in probes if p.lower() not in kind]
    if missing:
        raise CharError(f"no kit transistor {missing} in {a.cell}")
    ids = [f"@r.xc1.{p}.rbody[i]" if kind[p.lower()] == "res" else
           f"@m.xc1.{p}.m{kind[p.lower()].join(('sky130_fd_pr__', ''))}[id]" for p in probes]
    vec = " ".join(["v(X1)", "v(xc1.A)", "v(V1)", "i(Vdd)"] + ids)
    deck = [f"* tf_cmp DC, {a.corner}", hdr] + fixture(1, a.cell) + [
        ".control", "set num_threads=1", "option gminsteps=0 maxord=1", "save " + vec, "dc Isw -4u 4u 0.5u",
        f"wrdata dc4.txt {vec}", "dc Isw -60u 60u 20u", f"wrdata dc60.txt {vec}", ".endc", ".end"]
    folder = os.path.join(a.out, f"dc_{a.corner}")
    run(folder, "dc", "\n".join(deck) + "\n")
    names = ["X", "A", "V", "Icell"] + probes
    print(f"corner = {a.corner}, cell = {a.cell}; currents in uA: Icell the cell's supply current "
          f"(VDDA's, less the 4 uA of the VBC diode; the output load draws none at DC), then a "
          f"transistor's drain current (kit sign) or a poly resistor's from its first node to its "
          f"second")
    for f in ("dc4.txt", "dc60.txt"):
        d = io.read_columns(os.path.join(folder, f), 2 * len(names))
        print("  Iin_uA " + " ".join(f"{n:>8s}" for n in names))
        for r in d:
            vals = [r[2 * i + 1] * (1e6 if i >= 3 else 1) for i in range(len(names))]
            vals[3] = -vals[3] - 4.0
            print(f"  {r[0] * 1e6:6.1f} " + " ".join(f"{v:8.3f}" for v in vals))


def step(a):
    hdr, vdd = header(a.corner, 0)
    steps = [(-2, 2), (2, -2), (58, -2), (-58, 2)]
    pw = []
    t = 0.0
    marks = []
    for i0, i1 in steps:
        pw += [(t, i0), (t + 100, i0), (t + 101, i1), (t + 129, i1)]
        marks.append((t + 100.5, i1 > i0))
        t += 130
    pts = " ".join(f"{x}n {y}u" for x, y in pw)
    deck = [f"* tf_cmp steps, {a.corner}", hdr] + fixture(1, a.cell) + [
        f"Istep 0 X1 pwl({pts})", ".control", "set num_threads=1", "save v(V1) v(X1)",
        f"tran 0.02n {t}n", "wrdata step.txt v(V1) v(X1)", ".endc", ".end"]
    folder = os.path.join(a.out, f"step_{a.corner}")
    run(folder, "step", "\n".join(deck) + "\n")
    d = io.read_columns(os.path.join(folder, "step.txt"), 4)
    tt, v = d[:, 0] * 1e9, d[:, 1]
    print(f"corner = {a.corner}, cell = {a.cell}")
    for (i0, i1), (tm, up) in zip(steps, marks):
        tc = delay.crossing(tt, v, vdd / 2, tm, up)
        print(f"t_{i0:+d}_{i1:+d}_ns = {tc - tm:.3f}")


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("what", choices=["offset", "dc", "step"])
    p.add_argument("corner")
    p.add_argument("--cell", default=os.path.join(ROOT, "cells/tf_cmp.spice"))
    p.add_argument("--n", type=int, default=30)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--probe", default="")
    p.add_argument("--out", default=os.path.join(ROOT, "build/cmp_char"))
    a = p.parse_args()
    if a.what == "offset" and a.seed < 1:
        raise CharError("a mismatch run needs a seed of 1 or more")
    try:
        {"offset": offset, "dc": dc, "step": step}[a.what](a)
    except (MeasureError, CharError, subprocess.TimeoutExpired) as e:
        print(f"cmp_char: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
