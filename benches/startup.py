#!/usr/bin/env python3
"""tatflash start-up bench (command bench, one run a corner, temperature and mismatch sample).

Circuit: tf_core as transistors with every block listed in the configuration, trim code 4 on
every slice (the code after reset), each comparator output loaded by its 10 fF of wire and the
load of its capture flip-flop's D pin (a kit sky130_fd_sc_hd__inv_1, whose gates exceed the
flip-flop's D-pin pair: tfbench.D_LOAD_CELL), supplied from the bench's supply. Bench conditions of the other command benches (tfbench.fixture): supplies
through 1 Ohm and 1 nH, IREF with 10 MOhm || 0.5 pF, IIN with 200 fF || 10 MOhm, trim pins through
100 Ohm, here tied to the supply or ground so that they rise with it.

Phases, each a transient of its own, read at its end:
  pup_1us     supply ramped 0 -> VDD and IREF's source 0 -> 8 uA together in 1 us, from every
              node at 0 V (uic), IIN = 0; then 200 ns at VDD; read at 1.2 us
  pup_100us   the same with a 100 us ramp; read at 100.2 us
  xlo_iin0    supply at VDD; every comparator's input node X held at VSSA (0 V) by initial
              condition (.ic) through the operating point, then released; IIN = 0; read 200 ns on
  xlo_iin60   the same at IIN = 60 uA
  xhi_iin0    X held at VDDA (VDD) instead; IIN = 0
  xhi_iin60   the same at IIN = 60 uA
All six run in one ngspice session on one deck (one parse): .ic holds every X at 0 V, and for
the X-at-VDDA phases the whole circuit is moved down by VDD (the bench's ground g0 to -VDD:
tfbench.fixture, ramp form), so that node 0, where the .ic holds X, is then VDDA (ngspice has
no command that changes an .ic). The power-ups start from every node at 0 V (uic) with the step
capped at 1/500 of the ramp; the X phases with a 2 ns cap (what is read is the
state that each phase settles to, not its path). Everything is read in VSSA's frame.

Figures printed:
  wrong_outputs   count of V[k] that disagree with IIN at the end of the six phases, summed: V[k]
                  reads 1 when above VDD/2 and should read 1 iff IIN is above slice k's ideal
                  threshold (k + 0.5) x 4 uA: all 0 at IIN = 0, all 1 at 60 uA
  wrong_P         the same count for phase P
  out_margin_v    smallest (V[k] - VDD/2) toward the expected level over all phases and slices, V
                  (negative where an output is wrong)
  x_lo_v_P, x_hi_v_P   lowest and highest comparator input X at the end of phase P, V
  bias_err_pct    largest |I / I_design - 1| x 100 of the bias currents below at the end of both
                  power-up phases
  i_NAME_P_ua     each bias current at the end of power-up phase P, uA
Bias currents (drain currents of the devices; design values from what each device is built to
carry, as the headers of tf_bias and tf_split give it; every PMOS unit on VBP carries IREF/7 = 8/7 uA):
  vbp     tf_bias XPB, the VBP diode's 28 units (4 IREF)                 32 uA
  vbnfeed tf_bias XPF, the 112 PMOS units that feed the VBN diode        128 uA
  vcn     tf_bias XVCN, the VCN diodes (14 units), fed by 14 units (XPN0)  14 x 8/7 = 16 uA
  vcp     tf_bias XVCP, the VCP generator's PMOS (8 units), whose drain
          current is 4 ladder units (2 uA each, cascoded) by KCL         8 uA
  vbc     tf_bias XVBC0, the two VBC diodes (one instance, m = 2), fed by 7 units  8 uA
  ped     tf_split XPP, the pedestal's 7 units                          8 uA
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
from tfmeas import io  # noqa: E402

N = tfbench.SLICES
LSB = tfbench.LSB_UA
HOLD_NS = 200.0         # every phase is read 200 ns after it starts (power-up: after the ramp)
RAMP_FAST_US = 1.0
RAMP_SLOW_US = 100.0
IREF_UA = 8.0
IIN_TOP_UA = 60.0
# (name, device path in the deck, kit device inside it, design current in uA)
IU_UA = IREF_UA / 7     # one PMOS unit on VBP (tf_bias: the VBP diode is 28 units at 4 IREF)
BIAS = [("vbp", "xcore.xbias.xpb", "pfet", 28 * IU_UA),
        ("vbnfeed", "xcore.xbias.xpf", "pfet", 112 * IU_UA),
        ("vcn", "xcore.xbias.xvcn", "nfet", 14 * IU_UA),
        ("vcp", "xcore.xbias.xvcp", "pfet", 4 * 2.0),
        ("vbc", "xcore.xbias.xvbc0", "nfet", 7 * IU_UA),
        ("ped", "xcore.xsplit.xpp", "pfet", 7 * IU_UA)]


def id_vector(path, kind):
    return f"@m.{path}.msky130_fd_pr__{kind}_01v8[id]"


def x_vectors():
    return [f"v({tfbench.x_node(k)})" for k in range(N)]


def expected(iin_ua):
    """V[k] as it should read at this IIN: 1 iff IIN is above the ideal threshold."""
    return np.array([iin_ua > (k + 0.5) * LSB for k in range(N)])


def run_phase(s, e, name, tran, iin_ua, with_bias, shift):
    """One transient; returns (V[0..14], X[0..14], both against VSSA, bias currents in uA or
    None, end time) at its end. shift: the bench ground's potential (Vgnd, V)."""
    vecs = [f"v(v{k})" for k in range(N)] + x_vectors()
    if with_bias:
        vecs += [id_vector(p, kind) for _, p, kind, _ in BIAS]
    out = f"{name}.txt"
    s.cmd([f"alter ipwl dc={iin_ua * 1e-6:.6e}", tran,
           f"wrdata {out} " + " ".join(vecs), "destroy all"])
    data = io.read_columns(os.path.join(e["SIGNOFF_DIR"], out), 2 * len(vecs))
    last = data[-1, 1::2]
    cur = np.abs(last[2 * N:]) * 1e6 if with_bias else None
    return last[:N] - shift, last[N:2 * N] - shift, cur, data[-1, 0]


def main():
    e = tfbench.env()
    vdd = e["vdd"]
    lines = tfbench.fixture(e, [4] * N, flop_load=True, ramp=True)
    # X held at 0 V through each X phase's operating point; node 0 is VSSA while Vgnd = 0 and
    # VDDA once Vgnd = -VDD (tfbench.fixture, ramp form)
    lines.append(".ic " + " ".join(f"{v}=0" for v in x_vectors()))
    ends = {}
    s = tfbench.Session(e, "startup", lines, minutes=25)
    try:
        s.cmd(["save " + " ".join(f"v(v{k})" for k in range(N)) + " " + " ".join(x_vectors())
               + " " + " ".join(id_vector(p, kind) for _, p, kind, _ in BIAS)])
        for name, ramp in (("pup_1us", RAMP_FAST_US), ("pup_100us", RAMP_SLOW_US)):
            # from every node at 0 V (uic; the .ic of X is 0 V too); the step is capped at
            # 1/500 of the ramp (2 ns, 200 ns), which the truncation-error control shortens
            # wherever a node moves fast
            cap = ramp * 2e-3
            s.cmd([f"alter @vsup[pwl] = [ 0 0 {ramp:g}e-6 {vdd:g} ]",
                   f"alter @iref[pwl] = [ 0 0 {ramp:g}e-6 {IREF_UA:g}e-6 ]"])
            stop_us = ramp + HOLD_NS * 1e-3
            ends[name] = (0.0,) + run_phase(
                s, e, name, f"tran {cap:g}u {stop_us:g}u 0 {cap:g}u uic", 0.0, True, 0.0)
        # supply and IREF constant; each X phase starts from its operating point with X held
        s.cmd([f"alter @vsup[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
               f"alter @iref[pwl] = [ 0 {IREF_UA:g}e-6 1 {IREF_UA:g}e-6 ]"])
        for shift, side in ((0.0, "xlo"), (-vdd, "xhi")):
            s.cmd([f"alter vgnd dc={shift:g}"])
            for iin in (0.0, IIN_TOP_UA):
                name = f"{side}_iin{iin:g}"
                ends[name] = (iin,) + run_phase(s, e, name, f"tran 2n {HOLD_NS:g}n 0 2n", iin,
                                                False, shift)
    finally:
        s.close()

    wrong, margin, lines, errs = 0, np.inf, [], []
    for name, (iin, v, x, cur, t_end) in ends.items():
        want = expected(iin)
        stop = (RAMP_FAST_US if name == "pup_1us" else RAMP_SLOW_US if name == "pup_100us"
                else 0.0) * 1e3 + HOLD_NS
        if t_end * 1e9 < stop - 0.01:
            raise tfbench.BenchError(f"{name}: transient ended at {t_end * 1e9:.2f} ns, not "
                                     f"{stop:g} ns")
        bad = int(np.sum((v > vdd / 2) != want))
        wrong += bad
        margin = min(margin, float(np.min(np.where(want, v - vdd / 2, vdd / 2 - v))))
        lines += [f"wrong_{name} = {bad}", f"x_lo_v_{name} = {np.min(x):.4f}",
                  f"x_hi_v_{name} = {np.max(x):.4f}"]
        if cur is not None:
            for (bname, _, _, design), i in zip(BIAS, cur):
                errs.append(abs(i / design - 1) * 100)
                lines.append(f"i_{bname}_{name}_ua = {i:.4f}")
    print(f"wrong_outputs = {wrong}")
    print(f"out_margin_v = {margin:.4f}")
    print(f"bias_err_pct = {max(errs):.3f}")
    print("\n".join(lines))


if __name__ == "__main__":
    tfbench.main_guard(main)
