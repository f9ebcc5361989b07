#!/usr/bin/env python3
"""tatflash start-up bench (command bench, one run a corner, temperature and mismatch sample).

Circuit: tf_core as transistors with every block listed in the configuration, trim code 4 on
every slice (the code after reset), each comparator output loaded by its 10 fF of wire and the
load of its capture flip-flop's D pin (a kit sky130_fd_sc_hd__inv_1, whose gates exceed the
flip-flop's D-pin pair: tfbench.D_LOAD_CELL), supplied from the bench's supply. Bench conditions
of the other command benches (tfbench.fixture, ramp form): supplies through 1 Ohm and 1 nH, IREF
with 10 MOhm || 0.5 pF, IIN with 200 fF || 10 MOhm, trim pins through 100 Ohm, here tied to the
supply or ground so that they rise with it.

Every output is judged against its slice's own threshold at code 4 (design review R22): a slice
whose threshold lies below 0 uA in a mismatch draw rightly reads 1 at IIN = 0 (mismatch, which
the trim rows judge), and a start-up state is an output that disagrees with its own threshold.

Analyses, all in one ngspice session on one deck (one parse, one circuit and mismatch draw):
  thresholds  one upward DC sweep of IIN from -6 to 66 uA at 0.08 uA steps (tfbench.Core.
              thresholds with no predicted thresholds: 901 points, each crossing bracketed
              within 0.08 uA and interpolated, tfmeas.thresholds), supply and IREF at their dc
              values VDD and 8 uA; the 15 thresholds T'_k at code 4. Not windowed: why in
              doc/notes/bench-startup-own-thresholds.md. A slice with no
              single crossing fails the bench (the phases below still run and print what they
              can, wrong_outputs is not printed, and the command exits non-zero); so does an
              IIN level read below that lies within 0.08 uA (one step) of a T'_k, where the
              output is undecided.
  pup_1us     supply ramped 0 -> VDD and IREF's source 0 -> 8 uA together in 1 us, from every
              node at 0 V (uic), IIN = 0; then, in the same transient, IIN held at 0 for 200 ns,
              stepped to 60 uA (1 ns edge) for 200 ns and back to 0 (1 ns edge) for 200 ns;
              outputs read at the end of each level: levels iin0 (1.2 us), iin60 (1.4 us) and
              iin0_back (1.6 us), so that a comparator left dead by the ramp, which reads 0 at
              IIN = 0, shows at 60 uA (design review R30)
  pup_100us   the same with a 100 us ramp; read at 100.2, 100.4 and 100.6 us
  xlo_iin0    supply at VDD; every comparator's input node X held at VSSA (0 V) by initial
              condition (.ic) through the operating point, then released; IIN = 0; read 200 ns on
  xlo_iin60   the same at IIN = 60 uA
  xhi_iin0    X held at VDDA (VDD) instead; IIN = 0
  xhi_iin60   the same at IIN = 60 uA
The sweep runs first, with the bench's ground at 0 V and the supply's and IREF's dc values set
(the transients use their pwl forms; the dc values go back to 0 after it). .ic holds every X
at 0 V in the X phases' operating points (it acts in no DC sweep), and for the X-at-VDDA phases
the whole circuit is moved down by VDD (the bench's ground g0 to -VDD: tfbench.fixture, ramp
form), so that node 0, where the .ic holds X, is then VDDA (ngspice has no command that changes
an .ic). The power-ups start from every node at 0 V (uic) with the step capped at 1/500 of the
ramp (2 ns, 200 ns; every level's end is a pwl corner, where ngspice puts a time point); the X
phases with a 2 ns cap (what is read is the state that each phase settles to, not its path).
Everything is read in VSSA's frame.

Figures printed (a read is one level of a power-up phase or one X phase: 10 reads of 15 outputs):
  wrong_outputs      count of V[k] over all reads that disagree with IIN against the slice's own
                     threshold: V[k] reads 1 when above VDD/2 and should read 1 iff IIN > T'_k
                     (tfmeas.startup.judge)
  wrong_ideal        the same count against the ideal thresholds (k + 0.5) x 4 uA (not the
                     row's figure: it counts a slice's mismatch as well)
  wrong_R, wrong_ideal_R   the two counts for read R (pup_1us_iin0, pup_1us_iin60,
                     pup_1us_iin0_back, the same for pup_100us, xlo_iin0, ..., xhi_iin60)
  out_margin_v       smallest (V[k] - VDD/2) toward the level that its own threshold asks, over
                     all reads and slices, V (negative where an output is wrong)
  th_gap_ua          smallest |IIN - T'_k| over the read levels (0 and 60 uA) and slices, uA
  th_ua_K            T'_K, slice K's own threshold at code 4, uA
  sweeps, sweep_points   threshold sweeps run and their points
  x_lo_v_R, x_hi_v_R lowest and highest comparator input X at read R, V
  bias_err_pct       largest |I / I_design - 1| x 100 of the currents below (the six of the bias
                     block and the 15 comparators' idle currents) at two reads of each power-up
                     phase, both at IIN = 0: its first level's end (1.2 us, 100.2 us) and the
                     phase's end (1.6 us, 100.6 us)
  bias_err_block_pct, bias_err_cmp_pct   the same over the six bias currents alone and over the
                     comparators' alone
  i_NAME_P_ua        each of the six bias currents at the first read of power-up phase P, uA
  i_cmp_min_ua, i_cmp_max_ua   smallest and largest comparator idle current at any of the four
                     reads, uA; i_cmpK_P_ua: slice K's at the first read of phase P
Bias currents (drain currents of the devices; design values from what each device is built to
carry, as the headers of tf_bias, tf_split and tf_cmp give it; every PMOS unit on VBP carries
IREF/7 = 8/7 uA):
  vbp     tf_bias XPB, the VBP diode's 28 units (4 IREF)                 32 uA
  vbnfeed tf_bias XPF, the 112 PMOS units that feed the VBN diode        128 uA
  vcn     tf_bias XVCN, the VCN diodes (14 units), fed by 14 units (XPN0)  14 x 8/7 = 16 uA
  vcp     tf_bias XVCP, the VCP generator's PMOS (8 units), whose drain
          current is 4 ladder units (2 uA each, cascoded) by KCL         8 uA
  vbc     tf_bias XVBC0, the two VBC diodes (one instance, m = 2), fed by 7 units  8 uA
  ped     tf_split XPP, the pedestal's 7 units                          8 uA
  cmpK    tf_cmp XMRP of slice K: the comparator's bias diode VPL, which carries XMRN's copy
          of one 4 uA VBC diode and which every pfet unit of the comparator copies (stage 1's
          20 uA, stage 2's 8 uA, the clamps' replicas): its current is the comparator's
          idle current in units                                         4 uA
          In the drawn slices' extraction (no device names) it is the one pfet whose gate and
          one end are on net xcmpK_vpl and whose other end is on VDDA.
On stderr (the run's log, no figures): the slices read wrong at each read, against either set of
thresholds, and the current and read that set bias_err_pct.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
from tfmeas import MeasureError, io, startup as su  # noqa: E402

N = tfbench.SLICES
LSB = tfbench.LSB_UA
HOLD_NS = 200.0         # every level is read 200 ns after it starts (power-up: after the ramp)
EDGE_NS = 1.0           # IIN's steps after a ramp
RAMP_FAST_US = 1.0
RAMP_SLOW_US = 100.0
IREF_UA = 8.0
IIN_TOP_UA = 60.0
GUARD_UA = tfbench.FINE_UA
CMP_UA = 4.0            # tf_cmp: VBC's 4 uA into the pfet diode VPL (XMRN -> XMRP)
# (name, device path in the deck, kit device inside it, design current in uA)
IU_UA = IREF_UA / 7     # one PMOS unit on VBP (tf_bias: the VBP diode is 28 units at 4 IREF)
BIAS = [("vbp", "xcore.xbias.xpb", "pfet", 28 * IU_UA),
        ("vbnfeed", "xcore.xbias.xpf", "pfet", 112 * IU_UA),
        ("vcn", "xcore.xbias.xvcn", "nfet", 14 * IU_UA),
        ("vcp", "xcore.xbias.xvcp", "pfet", 4 * 2.0),
        ("vbc", "xcore.xbias.xvbc0", "nfet", 7 * IU_UA),
        ("ped", "xcore.xsplit.xpp", "pfet", 7 * IU_UA)]
# each power-up's IIN levels after its ramp, as (read name, IIN in uA)
LEVELS = [("iin0", 0.0), ("iin60", IIN_TOP_UA), ("iin0_back", 0.0)]
BIAS_READS = ("iin0", "iin0_back")


def id_vector(path, kind):
    return f"@m.{path}.msky130_fd_pr__{kind}_01v8[id]"


def x_vectors():
    return [f"v({tfbench.x_node(k)})" for k in range(N)]


def subckt_body(text, cell):
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not m:
        raise tfbench.BenchError(f"no {cell} subcircuit in the netlist")
    return m.group(0)


def cmp_bias_paths(text):
    """Instance path of every slice's XMRP (tf_cmp's VPL diode) in the deck, slice 0 first.
    text: the listed cells' netlist as the deck includes it (fingers merged)."""
    # the undrawn slices' tf_cmp_wired is tf_cmp's device text with loads added
    # (tools/gen_slices.py), so tf_cmp's XMRP is theirs too
    if not re.search(r"(?im)^XMRP\s+VPL\s+VPL\s+VDDA\s", subckt_body(text, "tf_cmp")):
        raise tfbench.BenchError("tf_cmp has no XMRP diode VPL VPL VDDA")
    paths = [f"xcore.xs{k}.xcmp.xmrp" for k in range(N) if k not in tfbench.DRAWN]
    drawn = subckt_body(text, "tf_slice3")
    for k in sorted(tfbench.DRAWN):
        block = tfbench.DRAWN[k]
        if re.search(rf"(?im)^Xcmp{k}\s", drawn):      # the drawn block's schematic
            paths.append(f"xcore.{block}.xcmp{k}.xmrp")
            continue
        vpl = f"xcmp{k}_vpl"
        found = []
        for line in drawn.splitlines():
            f = line.split()
            if len(f) >= 6 and f[0][0] in "xX" and f[5].lower() == "sky130_fd_pr__pfet_01v8" \
                    and f[2].lower() == vpl and {f[1].lower(), f[3].lower()} == {vpl, "vdda"}:
                found.append(f[0].lower())
        if len(found) != 1:
            raise tfbench.BenchError(f"tf_slice3: {len(found)} pfet diodes on {vpl} to VDDA, "
                                     f"not one (slice {k}'s XMRP)")
        paths.append(f"xcore.{block}.{found[0]}")
    return paths


def run_tran(core, name, tran, vecs, pwl, iin_dc):
    """One transient with IIN's pwl (time s, current A pairs) and dc value; returns the time
    (s) and the columns of vecs."""
    out = f"{name}.txt"
    core.cmd([f"alter ipwl dc={iin_dc * 1e-6:.6e}",
              "alter @ipwl[pwl] = [ " + " ".join(f"{x:.9e}" for x in pwl) + " ]",
              tran, f"wrdata {out} " + " ".join(vecs), "destroy all"])
    data = io.read_columns(os.path.join(core.e["SIGNOFF_DIR"], out), 2 * len(vecs))
    return data[:, 0], data[:, 1::2]


def main():
    e = tfbench.env()
    vdd = e["vdd"]
    merged, _, _ = tfbench.merged_cells(e, e["SIGNOFF_NETLIST"])
    with open(merged) as f:
        cmp_paths = cmp_bias_paths(f.read())
    ids = [id_vector(p, kind) for _, p, kind, _ in BIAS] + [id_vector(p, "pfet")
                                                            for p in cmp_paths]
    design = [d for *_, d in BIAS] + [CMP_UA] * N
    vecs = [f"v(v{k})" for k in range(N)] + x_vectors()
    # X held at 0 V through each X phase's operating point; node 0 is VSSA while Vgnd = 0 and
    # VDDA once Vgnd = -VDD (tfbench.fixture, ramp form)
    ic = [".ic " + " ".join(f"{v}=0" for v in x_vectors())]
    reads = {}      # read name -> (IIN uA, V[0..14], X[0..14], currents uA or None)
    core = tfbench.Core(e, "startup", [4] * N, minutes=25, flop_load=True, ramp=True,
                        save=x_vectors() + ids, extra=ic)
    try:
        # 0. the own thresholds at code 4: supply and IREF at their dc values
        core.cmd([f"alter vsup dc={vdd:g}", f"alter iref dc={IREF_UA:g}e-6"])
        try:
            th = np.array(core.thresholds([4] * N))
            th_error = None
        except (tfbench.BenchError, MeasureError) as err:
            # no own thresholds: the phases still run and print what they can (the counts
            # against the ideal thresholds, the bias), and the bench then fails
            th, th_error = None, str(err)
        core.cmd(["alter ven dc=0", "alter vsup dc=0", "alter iref dc=0"])
        for name, ramp in (("pup_1us", RAMP_FAST_US), ("pup_100us", RAMP_SLOW_US)):
            # from every node at 0 V (uic; the .ic of X is 0 V too); the step is capped at
            # 1/500 of the ramp (2 ns, 200 ns), which the truncation-error control shortens
            # wherever a node moves fast
            cap = ramp * 2e-3
            core.cmd([f"alter @vsup[pwl] = [ 0 0 {ramp:g}e-6 {vdd:g} ]",
                      f"alter @iref[pwl] = [ 0 0 {ramp:g}e-6 {IREF_UA:g}e-6 ]"])
            t_lv = [ramp * 1e-6 + (j + 1) * HOLD_NS * 1e-9 for j in range(len(LEVELS))]
            pwl = [0.0, 0.0]
            for j in range(1, len(LEVELS)):
                pwl += [t_lv[j - 1], LEVELS[j - 1][1] * 1e-6,
                        t_lv[j - 1] + EDGE_NS * 1e-9, LEVELS[j][1] * 1e-6]
            pwl += [t_lv[-1], LEVELS[-1][1] * 1e-6]
            t, cols = run_tran(core, name, f"tran {cap:g}u {t_lv[-1] * 1e6:.6g}u 0 {cap:g}u uic",
                               vecs + ids, pwl, 0.0)
            if t[-1] < t_lv[-1] * (1 - 1e-9):
                raise tfbench.BenchError(f"{name}: transient ended at {t[-1] * 1e9:.2f} ns, "
                                         f"not {t_lv[-1] * 1e9:.2f} ns")
            at = su.values_at(t, cols, np.minimum(t_lv, t[-1]))
            for j, (lv, iin) in enumerate(LEVELS):
                cur = np.abs(at[j, 2 * N:]) * 1e6 if lv in BIAS_READS else None
                reads[f"{name}_{lv}"] = (iin, at[j, :N], at[j, N:2 * N], cur)
        # supply and IREF constant; each X phase starts from its operating point with X held
        core.cmd([f"alter @vsup[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
                  f"alter @iref[pwl] = [ 0 {IREF_UA:g}e-6 1 {IREF_UA:g}e-6 ]"])
        for shift, side in ((0.0, "xlo"), (-vdd, "xhi")):
            core.cmd([f"alter vgnd dc={shift:g}"])
            for iin in (0.0, IIN_TOP_UA):
                name = f"{side}_iin{iin:g}"
                t, cols = run_tran(core, name, f"tran 2n {HOLD_NS:g}n 0 2n", vecs,
                                   [0.0, iin * 1e-6, 1.0, iin * 1e-6], iin)
                if t[-1] * 1e9 < HOLD_NS - 0.01:
                    raise tfbench.BenchError(f"{name}: transient ended at {t[-1] * 1e9:.2f} "
                                             f"ns, not {HOLD_NS:g} ns")
                last = cols[-1] - shift
                reads[name] = (iin, last[:N], last[N:], None)
    finally:
        core.close()

    ideal = (np.arange(N) + 0.5) * LSB
    wrong, wrong_ideal, margin, lines = 0, 0, np.inf, []
    errs, where = [], []
    for name, (iin, v, x, cur) in reads.items():
        bad_ideal, _ = su.judge(v, iin, ideal, vdd / 2, GUARD_UA)
        wrong_ideal += len(bad_ideal)
        if th is not None:
            bad, m = su.judge(v, iin, th, vdd / 2, GUARD_UA)
            wrong += len(bad)
            margin = min(margin, m)
            lines.append(f"wrong_{name} = {len(bad)}")
            if bad:
                print(f"{name}: wrong slices {bad}", file=sys.stderr)
        if bad_ideal:
            print(f"{name}: wrong slices against the ideal thresholds {bad_ideal}",
                  file=sys.stderr)
        lines += [f"wrong_ideal_{name} = {len(bad_ideal)}",
                  f"x_lo_v_{name} = {np.min(x):.4f}", f"x_hi_v_{name} = {np.max(x):.4f}"]
        if cur is not None:
            errs.append(cur)
            where.append(name)
            if name.endswith("_iin0"):
                phase = name[:-len("_iin0")]
                lines += [f"i_{b}_{phase}_ua = {i:.4f}" for (b, *_), i in zip(BIAS, cur)]
                lines += [f"i_cmp{k}_{phase}_ua = {cur[len(BIAS) + k]:.4f}" for k in range(N)]
    allcur = np.concatenate(errs)
    err, j = su.bias_error_pct(allcur, design * len(errs))
    nb = len(BIAS)
    err_block = max(su.bias_error_pct(c[:nb], design[:nb])[0] for c in errs)
    err_cmp = max(su.bias_error_pct(c[nb:], design[nb:])[0] for c in errs)
    names = [b for b, *_ in BIAS] + [f"cmp{k}" for k in range(N)]
    cmp_all = np.concatenate([c[nb:] for c in errs])
    if th is not None:
        gap = min(abs(lv - t) for lv in (0.0, IIN_TOP_UA) for t in th)
        print(f"wrong_outputs = {wrong}")
        print(f"out_margin_v = {margin:.4f}")
        print(f"th_gap_ua = {gap:.4f}")
    print(f"wrong_ideal = {wrong_ideal}")
    print(f"bias_err_pct = {err:.3f}")
    print(f"bias_err_pct set by {names[j % len(names)]} at {where[j // len(names)]}",
          file=sys.stderr)
    print(f"bias_err_block_pct = {err_block:.3f}")
    print(f"bias_err_cmp_pct = {err_cmp:.3f}")
    print(f"i_cmp_min_ua = {np.min(cmp_all):.4f}")
    print(f"i_cmp_max_ua = {np.max(cmp_all):.4f}")
    print(f"sweeps = {core.sweeps}")
    print(f"sweep_points = {core.points}")
    if th is not None:
        for k in range(N):
            print(f"th_ua_{k} = {th[k]:.4f}")
    print("\n".join(lines))
    if th_error is not None:
        raise tfbench.BenchError(f"own thresholds at code 4 not found: {th_error}")


if __name__ == "__main__":
    tfbench.main_guard(main)
