#!/usr/bin/env python3
"""tatflash model bench (command bench, one run a corner and mismatch sample): the real-number
model's parameters from transistor simulations of this corner and sample, the full calibration
of the model with the logic's RTL in Icarus, the model's trimmed thresholds against the
transistors' at the codes that calibration chose, and the model's SNDR.

Circuit: tf_core as transistors with every block listed in the configuration (the drawn block
extracted) in the benches' fixture (tfbench.fixture), each comparator output loaded by its 10 fF
of wire and its capture flip-flop's D-pin load, a kit inverter as in the delay bench
(tfbench.D_LOAD_CELL, doc/notes/bench-flop-load.md; whole flip-flops there took half of each
run); one ngspice session (tfbench.Core), so one circuit and one mismatch draw for every
analysis below but the noise run.

1. Thresholds at trim codes 0 and 7 of every slice, by windowed DC sweeps of IIN from -6 to
   TOP_UA, 72 uA (every threshold sweep of this bench; tfbench.Core.thresholds: a first sweep at code 0 at COARSE_UA steps from end to end
   brackets each crossing; then 0.08 uA steps within +-0.4 uA of each bracket's middle, and for
   code 7 within +-0.6 uA of T_k(0) - 8 uA, COARSE_UA between; each threshold bracketed by
   points 0.08 uA apart and interpolated; a crossing outside its window is swept again in a
   window about it; a slice with no crossing, or one that crosses twice, fails the bench). The
   model's line comes from these two alone: tu_k = (T_k(0) + T_k(7)) / 2,
   s_k = (T_k(0) - T_k(7)) / 7.
2. Code 4, the delay steps' code: each slice's own threshold T'_k by one more sweep (windows
   +-0.3 uA about the line's T_k(4)); line_err_lsb, the line's largest error there, is printed
   and used nowhere else. The delay steps (benches/tfsteps.py, the delay bench's schedule) about
   T'_k, with shorter holds (HOLD_NS, MOVE_NS, START_NS, FAR_HOLD_NS) and a looser time-step cap
   (STEP_MAX_NS) than the delay bench's (20, 8, 12, 20 and 0.25 ns): doc/notes/model-bench-cost.md
   gives what they do to t0, q and the model's SNDR against the delay bench's settings. Far steps
   (0 -> T'+2 and 60 -> T'-2 uA) on slices FAR_SLICES, where the far level lies more than 2 uA
   from T' (slice 0's up step and slice 14's down step often do not). Levels are kept inside the
   other benches' sweep range, -6 to 66 uA (where the pedestal keeps the head on): slice 0's T'-8 uA (-6.6 uA
   nominal) becomes -6 uA, and the fit takes that step's own overdrive. Per slice and direction,
   t0 and q by the least-squares fit of delay = t0 + q/|I_od| to the steps ending 0.8, 2 and 8 uA
   past T' from 2 uA before it (tfmeas.delay.fit_t0_q). Recovery: a far step's excess, its delay
   less t0 + q / 2 uA, at its excursion E_far = T'_k (up, from 0 uA) or 60 uA - T'_k (down); zero
   at E = 2 uA (the near steps); each slice's trec is that excess read at its own E_far, linearly
   between the measured points of its direction (held beyond the largest), so that slices
   without a far step carry an interpolated estimate.
3. Noise (an estimate; devices are silent in transient, and KLU breaks .noise): a separate small
   deck without KLU (the run's header with klu taken out of its .option line) of tf_bias,
   tf_split and slice NOISE_SLICE (its branch, reference units, trim DAC at code 4 and
   comparator), IIN at that deck's own threshold of the slice (a DC sweep, 0.02 uA steps);
   .noise at the comparator's first-stage output A (linear about the trip) from the IIN source,
   NOISE_BAND_HZ (10 kHz, about the inverse of the SNDR record, to 10 GHz);
   noise_ua = rms output noise / low-frequency transimpedance (tfmeas.noise.input_noise): the
   noise of the slice's front end and comparator referred to IIN.
4. The parameter file (rtl/model/tf_model.sv's format) into the run folder: model.params.
5. Icarus: tf_logic's RTL (rtl/tf_logic.sv, tf_cal.sv, tf_convert.sv) around tf_model, bench
   benches/tb_model.sv: reset, a rising CAL_START, IIN held at (k + 0.5) x 4 uA while
   CAL_IDX = k and CAL_BUSY; the trim codes read at the end; then coherent sines, 0 to 60 uA,
   4096 samples at 40 MS/s, bins 409 and 2039 (fin = 3.99 and 19.91 MHz), CODE read each clock,
   IIN updated every 1 ns and 0.5 ns respectively (IIN_STEP_NS; `python3 benches/model.py
   --step-check RUN_DIR` runs them again at half those steps: doc/notes/model-time-step.md).
   Noise seed: the run's $SIGNOFF_SEED.
6. The transistors swept again at the codes that the calibration chose (a fresh DC sweep,
   windows +-0.25 uA about the model's thresholds at those codes).

Figures printed (1 LSB = 4 uA; the model's figures come from the model with these parameters):
  agree_lsb       largest |model threshold - transistor threshold| over the slices, at the
                  calibrated codes, LSB (transistors: step 6's sweep)
  sndr_db         model with the logic after that calibration: SNDR of the 3.99 MHz sine, dB;
                  sfdr_db and enob beside it
  sndr_nyq_db     the same at 19.91 MHz; sfdr_nyq_db beside it
  sndr_static_db  SNDR of the 3.99 MHz sine through ideal comparators at the model's trimmed
                  thresholds (no delay, no noise), sampled at the capture edges: the delay and the
                  noise cost sndr_static_db - sndr_db
  inl_model_lsb, dnl_model_lsb   largest |INL|, |DNL| of the model's trimmed thresholds
  line_err_lsb    largest |T'_k - (tu_k - 0.5 s_k)| at code 4 (step 2), LSB
  noise_ua        input noise estimate (step 3), uA rms; noise_th_ua the noise deck's threshold
  q_max_uans, t0_max_ns, trec_max_ns, fit_err_max_ns   over slices and directions
  per slice K: tu_ua_K, s_ua_K, code_K, th_model_ua_K, th_tr_ua_K; t0_D_K, q_D_K, trec_D_K for
  D = up, dn
A failed or missing simulation, a threshold not found, a missing crossing, a noise deck whose
slice has no single threshold, or a failed Icarus run exits non-zero. The CPU time of each part
(ngspice parse, sweeps, transient, noise run, Icarus) goes to cpu.txt in the run folder and to
standard error.
"""
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tfbench  # noqa: E402
import tfsteps  # noqa: E402
from tfmeas import io, linearity, noise, spectrum  # noqa: E402

N = tfbench.SLICES
LSB = tfbench.LSB_UA
ROOT = tfbench.ROOT

HOLD_NS = 12.0            # a measured step (the delay bench: 20)
MOVE_NS = 6.0             # a move that crosses no threshold (8)
START_NS = 8.0            # a slice's first level (12)
FAR_HOLD_NS = 10.0        # the far levels 0 and 60 uA (20)
FAR_SLICES = (0, 7, 14)   # the delay bench's
STEP_MAX_NS = 0.5         # transient time-step cap (0.25)
COARSE_UA = 0.48          # sweep step between the threshold windows (the other benches: 0.24)
# the sweeps' upper end: slice 14's threshold at code 0 lies about 62 uA nominal, and a draw
# of its mismatch can put it past the other benches' 66 uA (seen at ss_cold, sample 5, once a
# changed trim DAC moved the draws: a crossing at 66.3 uA that a sweep to 66 uA cannot bracket)
TOP_UA = 72.0
BINS = (409, 2039)
IIN_STEP_NS = {409: 1.0, 2039: 0.5}   # Icarus: IIN updated every step of its sine
NREC = 4096
NOISE_SLICE = 7
NOISE_BAND_HZ = (1e4, 1e10)
RTL = ["rtl/tf_convert.sv", "rtl/tf_cal.sv", "rtl/tf_logic.sv", "rtl/model/tf_model.sv",
       "benches/tb_model.sv"]


class Cpu:
    """CPU time (user + system, s) of each part of the run."""

    def __init__(self):
        self.parts = []

    @staticmethod
    def of_pid(pid):
        """An ngspice process's CPU time so far, from /proc (NaN once it has gone)."""
        try:
            with open(f"/proc/{pid}/stat") as f:
                fields = f.read().rsplit(")", 1)[1].split()
        except OSError:
            return float("nan")
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    @staticmethod
    def children():
        """CPU time of the child processes waited for so far (Icarus, the noise run)."""
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    def add(self, name, seconds):
        self.parts.append((name, seconds))

    def text(self):
        lines = [f"{name} {s:.2f}" for name, s in self.parts]
        r = resource.getrusage(resource.RUSAGE_SELF)
        lines.append(f"python {r.ru_utime + r.ru_stime:.2f}")
        return "\n".join(lines) + "\n"


def coarse_pass(core, codes):
    """Where the thresholds at these codes lie, from one sweep at COARSE_UA steps from end to
    end (each bracketed within COARSE_UA): the windows of the fine sweep that follows. The
    mismatch moves a slice's untrimmed threshold by up to about 2 uA, so windows about the
    nominal thresholds miss and cost a second windowed sweep anyway."""
    from tfmeas import thresholds as thr
    core.set_codes(codes)
    iin, v = core.sweep([], hi=TOP_UA, coarse=COARSE_UA)
    _, below, above = thr.bracketed_thresholds(iin, v, core.e["vdd"] / 2)
    return [(a + b) / 2 for a, b in zip(below, above)]


def line(tu, s, c):
    """The model's thresholds at codes c (one for all, or a list)."""
    cs = c if isinstance(c, (list, tuple)) else [c] * N
    return [u - (ck - 3.5) * x for u, x, ck in zip(tu, s, cs)]


def far_excursion(t_prime, k, d):
    """E_far of slice k's far step in direction d (uA): from 0 uA up, from 60 uA down."""
    return t_prime[k] - tfsteps.FAR_LO_UA if d == "up" else tfsteps.FAR_HI_UA - t_prime[k]


def far_skip(t_prime):
    """The far steps left out: those whose excursion is no farther than a near step's (slice 0
    up, whose threshold sits within 2 uA of 0 uA, or below it in some draws; slice 14 down)."""
    return {(k, d) for k in FAR_SLICES for d in ("up", "dn")
            if far_excursion(t_prime, k, d) <= tfsteps.E_NEAR_UA}


def recovery(got, fits, t_prime):
    """trec per (slice, direction): the far steps' excess over t0 + q / 2 uA against their
    excursion, zero at the near steps' 2 uA, read at each slice's own far excursion."""
    out = {}
    for d in ("up", "dn"):
        pts = [(tfsteps.E_NEAR_UA, 0.0)]
        for k in FAR_SLICES:
            if far_excursion(t_prime, k, d) > tfsteps.E_NEAR_UA:
                e_far = far_excursion(t_prime, k, d)
                t0, q, _ = fits[(k, d)]
                pts.append((e_far, got[(k, d, 2.0, "far")] - (t0 + q / 2.0)))
        pts.sort()
        es, xs = [p[0] for p in pts], [p[1] for p in pts]
        for k in range(N):
            e_far = far_excursion(t_prime, k, d)
            out[(k, d)] = float(np.interp(e_far, es, xs)) if e_far > tfsteps.E_NEAR_UA else 0.0
    return out


def write_params(path, tu, s, fits, trec, noise_ua):
    lines = ["# tatflash model parameters, written by benches/model.py from transistor runs of",
             "# this corner and mismatch sample; noise_ua is an estimate from .noise",
             "tatflash_model 1", f"lsb_ua {LSB:g}", f"noise_ua {noise_ua:.6g}"]
    for k in range(N):
        t0u, qu, _ = fits[(k, "up")]
        t0d, qd, _ = fits[(k, "dn")]
        lines.append(f"slice {k} {tu[k]:.6f} {s[k]:.6f} {t0u:.6f} {qu:.6f} {t0d:.6f} {qd:.6f} "
                     f"{trec[(k, 'up')]:.6f} {trec[(k, 'dn')]:.6f}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def header_without_klu(e):
    """The run's header with klu taken out of its .option lines (KLU breaks .noise)."""
    with open(e["SIGNOFF_HEADER"]) as f:
        text = f.read()
    out = []
    for ln in text.splitlines():
        if re.match(r"\s*\.options?\b", ln, re.I):
            ln = re.sub(r"\bklu\b", "", ln, flags=re.I)
            if not ln.split()[1:]:
                continue
        out.append(ln)
    text = "\n".join(out) + "\n"
    if re.search(r"\bklu\b", text, re.I):
        raise tfbench.BenchError("the header names klu outside an .option line")
    path = os.path.join(e["SIGNOFF_DIR"], "header_noklu.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def noise_run(e, near_ua):
    """Step 3: (noise_ua, the deck's threshold of slice NOISE_SLICE in uA, transimpedance in
    Ohm). near_ua: where to look for the threshold (the core's, +-6 uA)."""
    k = NOISE_SLICE
    cells, _, _ = tfbench.merged_cells(e, e["SIGNOFF_NETLIST"])
    lines = ["* tatflash model bench: noise of one slice with the bias and the splitter (no KLU)",
             f".include {header_without_klu(e)}",
             f".include {cells}",
             f".include {ROOT}/cells/tf_slices.spice",
             "Vsup vsup 0 {vdd}", "Rpa vsup pa 1", "Lpa pa VDDA 1n", "Rga 0 ga 1",
             "Lga ga VSSA 1n",
             "Iref 0 IREF 8u", "Rref IREF 0 10meg", "Cref IREF 0 0.5p",
             f"Iin 0 IIN dc {near_ua * 1e-6:.6e} ac 1", "Rin IIN 0 10meg", "Cin IIN 0 200f",
             "Xbias VDDA VSSA IREF VBN VBP VCN VCP VBC tf_bias",
             "Xsplit VDDA VSSA IIN VBP VCP VCN VGP tf_split",
             f"Xs VDDA VSSA VGP VCP VBN VCN VBP VBC t2 t1 t0 V tf_slice_{k}",
             "* trim code 4 through 100 Ohm, the comparator's 10 fF of wire",
             "VT2 ts2 0 dc {vdd}", "RT2 ts2 t2 100", "VT1 ts1 0 dc 0", "RT1 ts1 t1 100",
             "VT0 ts0 0 dc 0", "RT0 ts0 t0 100",
             "Cw V 0 10f"]
    ses = tfbench.Session(e, "noise", lines, minutes=5)
    try:
        lo, hi = near_ua - 6.0, near_ua + 6.0
        ses.cmd([f"dc iin {lo * 1e-6:.6e} {hi * 1e-6:.6e} 2e-8",
                 "wrdata noise_sweep.txt v(v)", "destroy all"])
        d = io.read_columns(os.path.join(e["SIGNOFF_DIR"], "noise_sweep.txt"), 2)
        iin, v = d[:, 0] * 1e6, d[:, 1]
        vth = e["vdd"] / 2
        up = np.nonzero((v[:-1] < vth) & (v[1:] >= vth))[0]
        down = np.nonzero((v[:-1] >= vth) & (v[1:] < vth))[0]
        if up.size != 1 or down.size != 0 or v[0] >= vth:
            raise tfbench.BenchError(f"noise deck: slice {k}'s output does not cross VDD/2 once, "
                                     f"upward, in {lo:.2f} .. {hi:.2f} uA")
        i = up[0]
        th = iin[i] + (vth - v[i]) * (iin[i + 1] - iin[i]) / (v[i + 1] - v[i])
        f0, f1 = NOISE_BAND_HZ
        ses.cmd([f"alter iin dc={th * 1e-6:.6e}", "op",
                 f"noise v(xs.xcmp.a) iin dec 20 {f0:g} {f1:g}",
                 "setplot noise1", "wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum",
                 "destroy all"])
    finally:
        ses.close()
    d = io.read_columns(os.path.join(e["SIGNOFF_DIR"], "noise_spectrum.txt"), 4)
    i_rms, h0 = noise.input_noise(d[:, 0], d[:, 1], d[:, 3])
    return i_rms * 1e6, th, h0


def icarus(folder, cpu, params, prefix, seed, scale=1.0, bins=BINS):
    """Compile (once a run folder) and run the calibration and the sines, IIN updated every
    IIN_STEP_NS times scale; returns (the 15 trim codes, {bin: the 4096 codes})."""
    folder, params, prefix = (os.path.abspath(p) for p in (folder, params, prefix))
    vvp = os.path.join(folder, "tb_model.vvp")
    srcs = [os.path.join(ROOT, p) for p in RTL]
    missing = [p for p in srcs if not os.path.isfile(p)]
    if missing:
        raise tfbench.BenchError("missing RTL: " + ", ".join(missing))
    before = Cpu.children()
    if not os.path.isfile(vvp):
        try:
            r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp] + srcs,
                               capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as err:
            raise tfbench.BenchError(f"iverilog: {err}") from None
        if r.returncode != 0 or not os.path.isfile(vvp):
            raise tfbench.BenchError("iverilog failed: " + (r.stdout + r.stderr)[-2000:])
    args = ["vvp", "-N", vvp, f"+tf_model_params={params}", f"+tf_model_seed={seed}",
            f"+out={prefix}", f"+iin_scale={scale:g}",
            "+bins=" + ",".join(f"{b}:{IIN_STEP_NS[b]:g}" for b in bins)]
    try:
        r = subprocess.run(args, capture_output=True, text=True, timeout=1200, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise tfbench.BenchError(f"vvp: {err}") from None
    cpu.add(f"icarus_{os.path.basename(prefix)}", Cpu.children() - before)
    with open(prefix + ".log", "w") as f:
        f.write(r.stdout + r.stderr)
    out = r.stdout.splitlines()
    if r.returncode != 0 or "DONE" not in out:
        raise tfbench.BenchError(f"Icarus run failed (exit {r.returncode}): "
                                 + (r.stdout + r.stderr)[-1500:])
    codes = [ln.split()[1:] for ln in out if ln.startswith("CODES")]
    if len(codes) != 1 or len(codes[0]) != N or not all(c.isdigit() and int(c) < 8
                                                        for c in codes[0]):
        raise tfbench.BenchError(f"Icarus run: no 15 trim codes in its output ({codes})")
    recs = {}
    for b in bins:
        path = f"{prefix}_{b}.txt"
        d = io.read_columns(path, 1)[:, 0]
        if d.size != NREC or np.any((d < 0) | (d > 15) | (d != np.round(d))):
            raise tfbench.BenchError(f"{path}: not {NREC} codes 0..15")
        recs[b] = d
    return [int(c) for c in codes[0]], recs


def static_codes(th, bin_):
    """The codes of ideal comparators at thresholds th (uA; no delay, no noise) for the bench's
    sine sampled at the capture edges (the bench starts each sine 1 ns after an edge)."""
    n = np.arange(NREC)
    w = 2 * np.pi * bin_ / NREC
    iin = 30.0 + 30.0 * np.sin(w * n - w / 25.0)
    return np.sum(iin[:, None] > np.asarray(th)[None, :], axis=1)


def main():
    e = tfbench.env()
    cpu = Cpu()
    core = tfbench.Core(e, "model", [0] * N, minutes=25, flop_load=True)
    pid = core.session.p.pid
    try:
        cpu.add("ngspice_parse", Cpu.of_pid(pid))
        mark = Cpu.of_pid(pid)
        # 1. the line from codes 0 and 7
        t_0 = core.thresholds([0] * N, predicted=coarse_pass(core, [0] * N), window=0.4,
                              coarse=COARSE_UA, top=TOP_UA)
        t_7 = core.thresholds([7] * N, predicted=[t - 8.0 for t in t_0], window=0.6,
                              coarse=COARSE_UA, top=TOP_UA)
        tu = [(a + b) / 2 for a, b in zip(t_0, t_7)]
        s = [(a - b) / 7 for a, b in zip(t_0, t_7)]
        now = Cpu.of_pid(pid)
        cpu.add("ngspice_sweeps_codes_0_7", now - mark)
        mark = now
        # 2. the delay steps at code 4, about each slice's own threshold there
        t_prime = core.thresholds([4] * N, predicted=line(tu, s, 4), window=0.3,
                                  coarse=COARSE_UA, top=TOP_UA)
        line_err = max(abs(a - b) for a, b in zip(line(tu, s, 4), t_prime)) / LSB
        now = Cpu.of_pid(pid)
        cpu.add("ngspice_sweep_code_4", now - mark)
        mark = now
        levels, steps = tfsteps.schedule(t_prime, HOLD_NS, MOVE_NS, START_NS, FAR_SLICES,
                                         FAR_HOLD_NS, far_skip(t_prime), tfbench.SWEEP_FROM_UA,
                                         tfbench.SWEEP_TO_UA)
        t_ns, data = tfsteps.play(core, levels, STEP_MAX_NS)
        now = Cpu.of_pid(pid)
        cpu.add("ngspice_transient", now - mark)
        mark = now
        got = tfsteps.delays(t_ns, data, levels, steps, e["vdd"] / 2)
        fits = tfsteps.fits(got, N, tfsteps.overdrives(t_prime, levels, steps))
        trec = recovery(got, fits, t_prime)
        # 3. noise, in its own small deck
        before = Cpu.children()
        noise_ua, noise_th, noise_h0 = noise_run(e, t_prime[NOISE_SLICE])
        cpu.add("ngspice_noise_deck", Cpu.children() - before)
        # 4. the parameter file
        params = os.path.join(e["SIGNOFF_DIR"], "model.params")
        write_params(params, tu, s, fits, trec, noise_ua)
        # 5. calibration and sines in Icarus
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        with open(os.path.join(e["SIGNOFF_DIR"], "model.seed"), "w") as f:
            f.write(f"{seed}\n")
        codes, recs = icarus(e["SIGNOFF_DIR"], cpu, params,
                             os.path.join(e["SIGNOFF_DIR"], "codes"), seed)
        th_model = line(tu, s, codes)
        # 6. the transistors at the calibrated codes, swept again
        mark = Cpu.of_pid(pid)
        th_tr = core.thresholds(codes, predicted=th_model, window=0.25, coarse=COARSE_UA,
                              top=TOP_UA)
        cpu.add("ngspice_sweep_calibrated", Cpu.of_pid(pid) - mark)
        cpu.add("ngspice_total", Cpu.of_pid(pid))
    finally:
        core.close()
        text = cpu.text()
        with open(os.path.join(e["SIGNOFF_DIR"], "cpu.txt"), "w") as f:
            f.write(text)
        sys.stderr.write(text)
    agree = max(abs(a - b) for a, b in zip(th_model, th_tr)) / LSB
    main_rec = spectrum.analyse(recs[BINS[0]], BINS[0])
    nyq = spectrum.analyse(recs[BINS[1]], BINS[1])
    static = spectrum.analyse(static_codes(th_model, BINS[0]), BINS[0])
    qs = [f[1] for f in fits.values()]
    t0s = [f[0] for f in fits.values()]
    errs = [f[2] for f in fits.values()]
    print(f"agree_lsb = {agree:.4f}")
    print(f"sndr_db = {main_rec['sndr_db']:.4f}")
    print(f"sfdr_db = {main_rec['sfdr_db']:.4f}")
    print(f"enob = {main_rec['enob']:.4f}")
    print(f"sndr_nyq_db = {nyq['sndr_db']:.4f}")
    print(f"sfdr_nyq_db = {nyq['sfdr_db']:.4f}")
    print(f"sndr_static_db = {static['sndr_db']:.4f}")
    print(f"inl_model_lsb = {abs(linearity.worst(linearity.inl(th_model, LSB))):.4f}")
    print(f"dnl_model_lsb = {abs(linearity.worst(linearity.dnl(th_model, LSB))):.4f}")
    print(f"line_err_lsb = {line_err:.4f}")
    print(f"noise_ua = {noise_ua:.4f}")
    print(f"noise_th_ua = {noise_th:.4f}")
    print(f"noise_h0_kohm = {noise_h0 / 1e3:.3f}")
    print(f"q_max_uans = {max(qs):.4f}")
    print(f"t0_max_ns = {max(t0s):.4f}")
    print(f"trec_max_ns = {max(trec.values()):.4f}")
    print(f"fit_err_max_ns = {max(errs):.4f}")
    for k in range(N):
        print(f"tu_ua_{k} = {tu[k]:.4f}")
        print(f"s_ua_{k} = {s[k]:.4f}")
        print(f"code_{k} = {codes[k]}")
        print(f"th_model_ua_{k} = {th_model[k]:.4f}")
        print(f"th_tr_ua_{k} = {th_tr[k]:.4f}")
        for d in ("up", "dn"):
            print(f"t0_{d}_{k} = {fits[(k, d)][0]:.4f}")
            print(f"q_{d}_{k} = {fits[(k, d)][1]:.4f}")
            print(f"trec_{d}_{k} = {trec[(k, d)]:.4f}")


def step_check(run_dir):
    """The time-step check of design review R8: the calibration and the sines again on a model
    run's parameter file (RUN_DIR/model.params, the same noise seed), with IIN updated at the
    bench's step and at half of it; prints the SNDR, SFDR and trim codes of both."""
    params = os.path.join(run_dir, "model.params")
    seed_file = os.path.join(run_dir, "model.seed")
    if not (os.path.isfile(params) and os.path.isfile(seed_file)):
        raise tfbench.BenchError(f"no model.params and model.seed in {run_dir}: run the model "
                                 f"bench first")
    with open(seed_file) as f:
        seed = int(f.read().strip())
    folder = os.path.join(run_dir, "step_check")
    os.makedirs(folder, exist_ok=True)
    cpu = Cpu()
    for scale in (1.0, 0.5):
        codes, recs = icarus(folder, cpu, params, os.path.join(folder, f"codes_x{scale:g}"),
                             seed, scale=scale)
        steps = ", ".join(f"bin {b} every {IIN_STEP_NS[b] * scale:g} ns" for b in BINS)
        print(f"IIN updated {steps}: trim codes {' '.join(map(str, codes))}")
        for b in BINS:
            r = spectrum.analyse(recs[b], b)
            print(f"  bin {b}: SNDR {r['sndr_db']:.4f} dB, SFDR {r['sfdr_db']:.4f} dB")
    sys.stdout.write(cpu.text())


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--step-check":
        tfbench.main_guard(lambda: step_check(sys.argv[2]))
    elif len(sys.argv) == 1:
        tfbench.main_guard(main)
    else:
        sys.exit("usage: benches/model.py (as a signoff command bench), or "
                 "benches/model.py --step-check RUN_DIR")
