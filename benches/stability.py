#!/usr/bin/env python3
"""tatflash stability bench (command bench, one run a corner).

The feedback loops of the IP: each comparator's (X -> stage 1 -> A -> XMFB, the poly-resistor
feedback -> X), tf_bias's regulated IREF input (VBI -> input devices -> pin -> XRFB -> VBI) and
tf_bias's VCP generator (VCPD -> follower XVF -> VCP -> XVCP -> VCPD). Not measured here: the
input node's loop in tf_split (the NMOS diode XND, gate on IIN, its drain back to IIN through its
cascodes XNDC and XNDC2), lightly damped at low IIN (README.md, under the pin table).

Method (Tian): the bench copies $SIGNOFF_NETLIST and breaks each loop at the first terminal of
its feedback devices (XMFB in tf_cmp, and in tf_cmp_wired, the undrawn slices' comparator in a
copy of cells/tf_slices.spice, whose first node must be X; XRFB in tf_bias, whose first
node must be VBI; XVCP in tf_bias, whose first node must be VCPD; in the drawn block tf_slice3,
slice 14's poly feedback resistor on X14): that terminal moves to a new node, joined to the loop
node by a 0 V probe source (+ on the new node) and fed by a current source from ground, both AC 0 and DC 0, so the circuit is
unchanged; the bench fails if a device is not found so. In tf_core at trim code 4 the slices' own
thresholds are found by a windowed DC sweep of IIN (0.08 uA steps within +-0.8 uA of the nominal
code-4 thresholds, tfbench.Core.thresholds) in the same ngspice session as
the AC runs; each loop is then measured by two AC runs (voltage
injection, then current injection) at its operating point: the comparators of slices 0 and 14 at
their trip points (IIN = T'_k), the IREF regulator at IIN = 0 and 60 uA, the VCP generator at IIN = 0. tfmeas.loopgain combines
the runs into the return ratio and reads the phase margin.

Figures printed:
  pm_deg          worst phase margin of the loops measured, deg
  pm_deg_NAME     phase margin of loop NAME (cmp0, cmp14, iref_iin0, iref_iin60, vcp_iin0); fc_mhz_NAME its
                  unity-gain frequency, MHz; t0_db_NAME its loop gain at 1 kHz, dB
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
from tfmeas import io, loopgain  # noqa: E402



def _probe(text, cell, node, pick, what, count_ok):
    """The walk shared by the two probes below: in subcircuit `cell`, every device line for which
    pick(fields) gives a terminal index has that terminal moved to a new node <node>_fb, joined to
    `node` by a 0 V source Vprb_<node> (+ on <node>_fb) and fed by a current source Iprb_<node>
    from ground, both AC 0 and DC 0 (the circuit is unchanged). Fails unless count_ok(devices
    moved) holds in the subcircuit; `what` names the devices in the error."""
    out, inside, placed, seen = [], False, 0, False
    fb = f"{node}_fb"
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(f".subckt {cell} "):
            inside, seen = True, True
        elif inside and low.startswith(".ends"):
            if not count_ok(placed):
                raise tfbench.BenchError(f"{cell}: {placed} of {what}")
            out += ["* stability probe (bench only): Tian's 0 V source and current injection",
                    f"Vprb_{node} {fb} {node} dc 0 ac 0", f"Iprb_{node} 0 {fb} dc 0 ac 0"]
            inside = False
        elif inside:
            f = line.split()
            i = pick(f, line)
            if i is not None:
                f[i] = fb
                line = " ".join(f)
                placed += 1
        out.append(line)
    if not seen:
        raise tfbench.BenchError(f"no {cell} subcircuit in the netlist")
    return "\n".join(out) + "\n"


def probed_netlist(text, cell, inst, node):
    """The netlist with a Tian probe on the first terminal of every device of subcircuit `cell`
    whose name starts with `inst` (the loop's feedback devices, e.g. XMFB; each first terminal
    must be `node`). Fails if no such device is found, or one has another first node."""
    def pick(f, line):
        if not re.match(inst.lower() + r"\w*\s", line.strip().lower()):
            return None
        if f[1].upper() != node.upper():
            raise tfbench.BenchError(f"{inst}'s first node is {f[1]}, not {node}: {line.strip()}")
        return 1
    return _probe(text, cell, node, pick, f"{inst} lines with first node {node}, not one or more",
                  lambda n: n >= 1)


def probed_between(text, cell, node, other):
    """The netlist with a Tian probe on the one kit poly resistor (res_high_po) of subcircuit
    `cell` between nets `node` and `other` (either order; a flat extraction keeps no device
    names): its terminal on `node` moves. Fails unless exactly one such resistor is found. The
    extraction's coupling capacitance between the two nets stays in the loop, as the input
    device's Cgd does."""
    def pick(f, line):
        low = line.strip().lower()
        if len(f) > 4 and low[0] == "x" and "res_high_po" in low and \
                {f[1].lower(), f[2].lower()} == {node.lower(), other.lower()}:
            return 1 if f[1].lower() == node.lower() else 2
        return None
    return _probe(text, cell, node, pick, f"poly resistors between {node} and {other}, not one",
                  lambda n: n == 1)


def is_flat(text, cell, inst):
    """True if subcircuit `cell` holds no instance line named `inst` (an extraction is flat)."""
    m = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends", text)
    if not m:
        raise tfbench.BenchError(f"no {cell} subcircuit in the netlist")
    return not re.search(rf"(?im)^{inst}\s", m.group(0))


def loops(text):
    """The loops as (name, instance path, probed node, IIN: ("uA", value) or ("trip", slice)), and
    the netlist with every probe placed. Slice 14's comparator sits in the drawn block tf_slice3:
    its XMFB is the one res_high_po between X14 and xcmp14_a in the extraction, or XMFB of the
    instance Xcmp14 in the schematic."""
    text = probed_netlist(text, "tf_cmp", "XMFB", "X")
    text = probed_netlist(text, "tf_bias", "XRFB", "VBI")
    text = probed_netlist(text, "tf_bias", "XVCP", "VCPD")
    if is_flat(text, "tf_slice3", "Xcmp14"):
        text = probed_between(text, "tf_slice3", "x14", "xcmp14_a")
        cmp14 = ("cmp14", "xcore.xs12_14", "x14", ("trip", 14))
    else:
        cmp14 = ("cmp14", "xcore.xs12_14.xcmp14", "X", ("trip", 14))
    return [("cmp0", "xcore.xs0.xcmp", "X", ("trip", 0)), cmp14,
            ("iref_iin0", "xcore.xbias", "VBI", ("uA", 0.0)),
            ("iref_iin60", "xcore.xbias", "VBI", ("uA", 60.0)),
            ("vcp_iin0", "xcore.xbias", "VCPD", ("uA", 0.0))], text


def main():
    e = tfbench.env()
    with open(e["SIGNOFF_NETLIST"]) as f:
        text = f.read()
    loop_list, text = loops(text)
    net = os.path.join(e["SIGNOFF_DIR"], "cells_probed.spice")
    with open(net, "w") as f:
        f.write(text)
    with open(os.path.join(tfbench.ROOT, "cells", "tf_slices.spice")) as f:
        slices_text = probed_netlist(f.read(), "tf_cmp_wired", "XMFB", "X")
    slices = os.path.join(e["SIGNOFF_DIR"], "tf_slices_probed.spice")
    with open(slices, "w") as f:
        f.write(slices_text)
    code4 = [4] * tfbench.SLICES
    probes = []
    for name, path, node, _ in loop_list:
        probes += [f"v({path}.{node}_fb)".lower(), f"v.{path}.vprb_{node}#branch".lower()]
    core = tfbench.Core(e, "loops", code4, minutes=28, flop_load=True, netlist=net,
                        save=sorted(set(probes)), slices=slices)
    try:
        th = core.thresholds(code4, predicted=tfbench.code4_thresholds(), window=0.8)
        # the AC runs: the sweep source off, IIN from the pwl source's dc value
        core.cmd(["alter ven dc=0"])
        for name, path, node, (kind, val) in loop_list:
            iin = th[val] if kind == "trip" else val
            v = f"v.{path}.vprb_{node}".lower()
            i = f"i.{path}.iprb_{node}".lower()
            fb = f"{path}.{node}_fb".lower()
            for run, (av, ai) in (("v", (1, 0)), ("i", (0, 1))):
                core.cmd([f"alter ipwl dc = {iin * 1e-6:.6e}",
                          f"alter @{v}[acmag] = {av}", f"alter @{i}[acmag] = {ai}",
                          "ac dec 40 1k 100g",
                          f"let vr = real(v({fb}))", f"let vi = imag(v({fb}))",
                          f"let ir = real({v}#branch)", f"let ii = imag({v}#branch)",
                          f"wrdata lg_{run}_{name}.txt vr vi ir ii", "destroy all"])
            core.cmd([f"alter @{v}[acmag] = 0", f"alter @{i}[acmag] = 0"])
    finally:
        core.close()
    pms = []
    for name, *_ in loop_list:
        a = io.read_columns(os.path.join(e["SIGNOFF_DIR"], f"lg_v_{name}.txt"), 8)
        b = io.read_columns(os.path.join(e["SIGNOFF_DIR"], f"lg_i_{name}.txt"), 8)
        f = a[:, 0]
        if a.shape != b.shape or not np.allclose(f, b[:, 0]):
            raise tfbench.BenchError(f"{name}: the two AC runs have different sweeps")
        t = loopgain.tian(a[:, 1] + 1j * a[:, 3], a[:, 5] + 1j * a[:, 7],
                          b[:, 1] + 1j * b[:, 3], b[:, 5] + 1j * b[:, 7])
        pm, fc = loopgain.phase_margin(f, t)
        pms.append(pm)
        print(f"pm_deg_{name} = {pm:.3f}")
        print(f"fc_mhz_{name} = {fc / 1e6:.4f}")
        print(f"t0_db_{name} = {20 * np.log10(abs(t[0])):.3f}")
    print(f"pm_deg = {min(pms):.3f}")


if __name__ == "__main__":
    tfbench.main_guard(main)
