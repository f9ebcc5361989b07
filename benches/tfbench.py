"""Deck writer and ngspice driver shared by tatflash's command benches (delay, trim, tempco,
stability, start-up, model).

A command bench runs once for each corner and sample. It writes its own deck into the run folder
$SIGNOFF_DIR, which includes the corner's header ($SIGNOFF_HEADER: models, corner, mismatch
switch and seed, .temp, .param vdd) and the listed cells ($SIGNOFF_NETLIST), then the levels
above them (the slices and tf_core) from cells/. Nothing is shared between benches or kept
between runs.

Cost (tf_core with the drawn block's extraction, at tt, doc/ci-budget.md): ngspice copies the
kit's model cards into every transistor instance, and in the plain mode that these benches run
in (write_spiceinit) its expansion grows faster than the instance count, so a bench includes the
listed cells with their parallel fingers merged into one kit instance each (merged_cells,
tools/spice_parallel.py: 871 kit instances in tf_core instead of 1234; parse 12 s instead of 31 s
in the trim deck); each DC analysis starts with a fresh
operating point, and often falls back to a fresh one at its next point too (DC_OPTIONS: a
second or two each, by source stepping), while a sweep point costs about 12 ms. So a bench parses its
deck once and drives one ngspice process (Session) through all its analyses, sets the trim codes
by `alter`, and finds thresholds by windowed sweeps: coarse steps between the slices'
thresholds, 0.08 uA steps in a window about each (tfmeas.sweep).

The fixture around tf_core has the bench conditions of the plain decks' fixture
(benches/tatflash_fixture.inc, which wraps the whole tatflash top with its logic): supplies through 1 Ohm and
1 nH, IREF 8 uA with 10 MOhm || 0.5 pF, IIN with 200 fF || 10 MOhm, trim pins through 100 Ohm.
IIN comes from two ideal sources in parallel: the DC sweep source (sweep_source) and Ipwl, the
pwl source with 1 ns edges of the transients (and the fixed IIN of the AC runs); each is zero
while the other acts. Each comparator output carries its 10 fF of wiring to the logic and, in
transient decks, the load of its capture flip-flop's D pin, drawn as a kit inverter
(sky130_fd_sc_hd__inv_1, output open; D_LOAD_CELL below).
"""
import os
import queue
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "tools"))

from tfmeas import MeasureError  # noqa: E402
import netlist_to_spice  # noqa: E402
import spice_parallel  # noqa: E402

SLICES = 15
LSB_UA = 4.0
# slices drawn as one leaf block (cells/tf_slice3.spice, instance Xs12_14 of tf_core); their
# comparator nodes are nets X12..X14 of that block in the schematic and in the extraction alike
DRAWN = {12: "xs12_14", 13: "xs12_14", 14: "xs12_14"}


def x_node(k):
    """Instance path of slice k's comparator node X in the deck (xcore = tf_core)."""
    if not 0 <= k < SLICES:
        raise BenchError(f"no slice {k}")
    if k in DRAWN:
        return f"xcore.{DRAWN[k]}.x{k}"
    return f"xcore.xs{k}.x"
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class BenchError(RuntimeError):
    """A bench could not make its figure: the command then exits non-zero."""


def env():
    """The run's settings from signoff's environment; every one must be there."""
    keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER"]
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    e = {k: os.environ[k] for k in keys}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(e[k]):
            raise BenchError(f"{k} names no file: {e[k]}")
    e["vdd"] = float(e["SIGNOFF_VDD"])
    e["temp"] = float(e["SIGNOFF_TEMP"])
    return e


# The capture flip-flop's D pin (kit sky130_fd_sc_hd__dfrtp_1) is the gates of one nfet and one
# pfet, each 0.42/0.15 um, and nothing else; the kit's inv_1 has gates of 0.65/0.15 (n) and
# 1.0/0.15 (p) um, about twice that gate area, so it loads the comparator at least as much as the
# flip-flop does, with 2 transistors in place of the flip-flop's 28. Each transistor instance
# costs a run its evaluation at every time point and its share of ngspice's subcircuit expansion,
# which in the plain mode grows faster than the instance count (doc/notes/bench-flop-load.md: the
# 15 flip-flops took about half of a delay run).
D_LOAD_CELL = "sky130_fd_sc_hd__inv_1"


def kit_cell(name):
    """The text of one kit standard cell's subcircuit (for the capture flip-flop's D-pin load), read by
    the same reader that builds the logic's netlist (tools/netlist_to_spice.py)."""
    if not os.path.isfile(KIT_CELLS):
        raise BenchError(f"kit cell netlist missing: {KIT_CELLS}")
    with open(KIT_CELLS) as f:
        cells = netlist_to_spice.kit_cells(f.read())
    if name not in cells:
        raise BenchError(f"kit cell {name} not found in {KIT_CELLS}")
    return cells[name][1]


def t_pins():
    """Core trim pin names, T44 first, as tf_core's port order."""
    return [f"T{i}" for i in range(3 * SLICES - 1, -1, -1)]


def v_pins():
    return [f"V{i}" for i in range(SLICES - 1, -1, -1)]


def v_vectors():
    """The comparator outputs as ngspice vectors, V[0] first: what every bench saves and writes."""
    return " ".join(f"v(v{k})" for k in range(SLICES))


FINE_UA = 0.08      # step inside a threshold window: interpolation within 0.04 uA = 0.01 LSB
COARSE_UA = 0.24    # step between windows, 3 x FINE_UA, with no taper. Measured on the collapsed
MEDIUM_UA = 0.24    # tf_core (tt, scratch runs of the trim bench's first three sweeps,
LEAD_UA = 0.0       # doc/notes/ci-sweep-cost.md): a point costs about 12 ms and each fall-back
                    # to gmin stepping about 3 s; 1 uA steps with 0.2 uA tapers fell back at the
                    # sweep's second and third points and at several bends (27 to 31 s a windowed
                    # sweep), 0.24 uA steps only at a sweep's first point (8 to 14 s)
END_UA = 0.4        # a fine window at both ends of every sweep: a sweep that began with coarse
                    # steps fell back to gmin stepping at its second and third points as well
                    # (seen before the cause was known: every `dc` does, whatever its steps;
                    # kept, as the figures were made with it)
# Each `dc` starts with a fresh operating point, and up to its next two points fall back to a
# fresh operating point as well (doc/notes/ci-sweep-fallbacks.md: 1.1 to 3 fall-backs a sweep in
# the whole run's trim runs), most likely because the state vectors that ngspice recycles there
# still hold the previous analysis. With maxord=1 at most one such point follows (measured); DC
# has no integration order, so the sweep is unchanged, and the transient and AC runs get the
# default (2) back. gminsteps=0 finds those operating points by source stepping alone, in one
# third to two thirds of the time of dynamic gmin stepping on the trim deck (scratch runs, same
# note). These restore values are ngspice's defaults (gminsteps=1: dynamic gmin stepping;
# maxord=2); no bench deck sets either option.
DC_OPTIONS = "gminsteps=0 maxord=1"
DEFAULT_OPTIONS = "gminsteps=1 maxord=2"
SWEEP_FROM_UA = -6.0
SWEEP_TO_UA = 66.0
WINDOWS = 18        # window sources in the fixture (one a slice, the two ends, one spare)
RAMP_WINDOWS = 1    # in the start-up form, whose one sweep is fine from end to end: the 17
                    # unused windows' 68 sources made its operating points after the sweep fall
                    # back more (X phases at tt: 34.0 s with 18 windows, 25.0 s with 2, 24.2 s
                    # with no sweep source; doc/notes/bench-startup-own-thresholds.md)


def code4_thresholds():
    """Nominal thresholds at trim code 4 (uA): (k + 0.5) LSB less the 0.5 uA that code 4 sources
    (architecture.md); where a bench's first sweep puts its windows."""
    return [(k + 0.5) * LSB_UA - 0.5 for k in range(SLICES)]


def sweep_source(g="0", windows=WINDOWS):
    """The DC sweep source of IIN: an ideal current of a swept index s (source Vsw), piecewise
    linear with alterable steps and window edges (tfmeas.sweep gives the formula and the plan),
    enabled by V(en); its current is measured by Vim. With V(en) = 0 it gives nothing and Ipwl
    (dc value or pwl) drives IIN alone. g: the node that the current returns to (the bench's
    ground); windows: how many window sources."""
    terms = [f"(V(pm)-V(pc))*max(0,V(sw)-V(wl{j}))+(V(pf)-V(pm))*max(0,V(sw)-V(wa{j}))"
             f"+(V(pm)-V(pf))*max(0,V(sw)-V(wb{j}))+(V(pc)-V(pm))*max(0,V(sw)-V(wo{j}))"
             for j in range(windows)]
    lines = ["Vsw sw 0 dc 0", "Ven en 0 dc 1", f"Vplo plo 0 dc {SWEEP_FROM_UA}",
             f"Vpc pc 0 dc {COARSE_UA}", f"Vpm pm 0 dc {MEDIUM_UA}", f"Vpf pf 0 dc {FINE_UA}"]
    for j in range(windows):
        lines += [f"Vwl{j} wl{j} 0 dc 0", f"Vwa{j} wa{j} 0 dc 0", f"Vwb{j} wb{j} 0 dc 0",
                  f"Vwo{j} wo{j} 0 dc 0"]
    lines.append(f"Bin {g} iinb I=V(en)*1e-6*(V(plo)+V(pc)*V(sw)")
    lines += ["+ +" + t for t in terms]
    lines += ["+ )", "Vim iinb IIN dc 0"]
    return lines


def fixture(e, codes, flop_load, temp=None, netlist=None, ramp=False, slices=None):
    """The deck text around tf_core: header, cells, supplies, IREF, IIN (the sweep source and an
    independent pwl source, in parallel; a bench sets the pwl by `alter`), trim pins, loads.
    netlist: a modified copy of $SIGNOFF_NETLIST to include in its place (stability probe);
    slices: likewise, a modified copy of cells/tf_slices.spice.
    ramp: the start-up bench's form: the supply Vsup and IREF's source are pwl sources (a bench
    sets their ramps by `alter`; as written, 0 -> {vdd} and 0 -> 8 uA in 1 us; their dc values,
    0 as written, are what a DC sweep sees), the trim pins sit through their 100 Ohm on Vsup or
    on the bench's ground, so that they rise with the supply as the logic's would (codes fixed:
    set_codes cannot change them), and the bench's ground is node g0, held at ground by the 0 V
    source Vgnd: every element of the bench returns to g0, and nothing of tf_core names node 0,
    so `alter vgnd dc=-{vdd}` moves the whole circuit down by VDD without changing it (VDDA then
    sits at node 0: an .ic of 0 V on a node is then VDDA instead of VSSA). IIN has the sweep
    source (returning to g0, with RAMP_WINDOWS windows) and Ipwl, as in the other form."""
    g = "g0" if ramp else "0"
    lines = [f"* tatflash command-bench deck, corner {e['SIGNOFF_CORNER']}",
             f".include {e['SIGNOFF_HEADER']}",
             "* KLU: the sparse default spends most of these runs factoring",
             ".option klu"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    cells, before, after = merged_cells(e, netlist or e["SIGNOFF_NETLIST"])
    lines += [f"* listed cells with parallel fingers merged: {before} kit transistors, "
              f"{after} instances (tools/spice_parallel.py)",
              f".include {cells}",
              f".include {slices or os.path.join(ROOT, 'cells', 'tf_slices.spice')}",
              f".include {ROOT}/cells/tf_core.spice"]
    if ramp:
        lines += ["Vgnd g0 0 dc 0", "Vsup vsup g0 dc 0 pwl(0 0 1u {vdd})"]
    else:
        lines += ["Vsup vsup 0 {vdd}"]
    lines += ["Rpa vsup pa 1", "Lpa pa VDDA 1n", f"Rga {g} ga 1", "Lga ga VSSA 1n"]
    if ramp:
        lines += ["Iref g0 IREF dc 0 pwl(0 0 1u 8u)"]
    else:
        lines += ["Iref 0 IREF 8u"]
    lines += [f"Rref IREF {g} 10meg", f"Cref IREF {g} 0.5p"]
    if ramp:
        lines += sweep_source(g, RAMP_WINDOWS)
        lines += ["Ipwl g0 IIN dc 0 pwl(0 0 1u 0)", "Rin IIN g0 10meg", "Cin IIN g0 200f"]
        for i, v in enumerate(pin_levels(codes, e["vdd"])):
            lines.append(f"RT{i} {'vsup' if v > 0 else 'g0'} T{i} 100")
    else:
        lines += sweep_source()
        lines += ["Ipwl 0 IIN dc 0 pwl(0 0 1u 0)", "Rin IIN 0 10meg", "Cin IIN 0 200f"]
        for i, v in enumerate(pin_levels(codes, e["vdd"])):
            lines.append(f"VT{i} ts{i} 0 dc {v:g}")
            lines.append(f"RT{i} ts{i} T{i} 100")
    lines.append("Xcore VDDA VSSA IIN IREF " + " ".join(t_pins()) + " " + " ".join(v_pins())
                 + " tf_core")
    for k in range(SLICES):
        lines.append(f"Cw{k} V{k} {g} 10f")
        if flop_load:
            # inv_1 pins: A VGND VNB VPB VPWR Y; Y is left open
            lines.append(f"Xdl{k} V{k} {g} {g} vsup vsup dl{k} {D_LOAD_CELL}")
    if flop_load:
        lines.append(kit_cell(D_LOAD_CELL))
    return lines


def merged_cells(e, path):
    """A copy of the listed cells' netlist in the run folder with the parallel fingers of kit
    transistors merged into one instance each (tools/spice_parallel.py): the drawn block's
    extraction writes every gate finger as its own transistor (523 where its schematic has
    160), and each costs the run its share of ngspice's model-card copies and device
    evaluations (doc/notes/extraction-finger-merge.md). Returns (path, fingers, instances)."""
    try:
        with open(path) as f:
            text, before, after = spice_parallel.merge_parallel(f.read())
    except (OSError, spice_parallel.SpiceParallelError) as err:
        raise BenchError(f"{path}: {err}") from None
    out = os.path.join(e["SIGNOFF_DIR"],
                       os.path.splitext(os.path.basename(path))[0] + ".merged.spice")
    with open(out, "w") as f:
        f.write(text)
    return out, before, after


def pin_levels(codes, vdd):
    """Voltage of every trim source VT<i> (pin T<i>; T[3k+2:3k] = code of slice k)."""
    try:
        ok = len(codes) == SLICES and all(int(c) == c and 0 <= c <= 7 for c in codes)
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise BenchError(f"15 trim codes 0..7 expected, got {codes}")
    codes = [int(c) for c in codes]
    return [vdd * ((codes[i // 3] >> (i % 3)) & 1) for i in range(3 * SLICES)]


# a warning that one convergence aid failed before the next one succeeded is not a failure;
# an aborted analysis, an error, or a vector that was never made is
# ("source stepping failed" is not one: ngspice then finds the point by a transient operating
# point, "Transient op finished successfully", seen at ss_cold; a sweep that still fails is
# aborted, and a missing point fails the bench's count of the sweep's points)
FATAL = ("simulation(s) aborted", "no such vector", "timestep too small", "transient op failed",
         "is not available", "can't find", "cannot find", "too many args", "unknown parameter",
         "no such device", "not in the circuit")


def fatal_lines(out):
    return [ln for ln in out.splitlines()
            if ln.lower().lstrip().startswith(("error", "fatal"))
            or any(f in ln.lower() for f in FATAL)]


def write_spiceinit(e):
    # ngspice reads .spiceinit from its working folder: one thread, and no compatibility mode
    # (measured on tf_bias alone: with ngbehavior=hs every point of a DC sweep fell back to gmin
    # stepping, 26 000 Newton iterations for 21 points, against 1 700 in the plain mode)
    with open(os.path.join(e["SIGNOFF_DIR"], ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")


class Session:
    """One ngspice process in pipe mode (`ngspice -p DECK`) on one deck: the circuit is parsed
    once (about two minutes for tf_core with the kit's models), then analyses are sent batch by
    batch. Every batch ends with an echoed marker; its output is logged to DIR/name.log and
    checked like a batch run's. The whole session has one deadline; a crash, an ngspice error or
    the deadline fails the bench."""

    def __init__(self, e, name, lines, minutes):
        self.e, self.name = e, name
        path = os.path.join(e["SIGNOFF_DIR"], name + ".sp")
        write_spiceinit(e)
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n.end\n")
        self.log = open(os.path.join(e["SIGNOFF_DIR"], name + ".log"), "w")
        self.deadline = time.monotonic() + 60 * minutes
        self.minutes = minutes
        self.count = 0
        try:
            self.p = subprocess.Popen(["ngspice", "-p", path], cwd=e["SIGNOFF_DIR"],
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise BenchError("ngspice not found")
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.cmd(["set num_threads=1"])

    def _read(self):
        for line in self.p.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def cmd(self, commands):
        """Send ngspice control commands; return their output once the marker comes back."""
        self.count += 1
        tag = f"@@tfbench_done_{self.count}"
        try:
            self.p.stdin.write("\n".join(list(commands) + [f"echo {tag}"]) + "\n")
            self.p.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"{self.name}: ngspice has exited") from None
        out = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.01))
            except queue.Empty:
                self.p.kill()
                raise BenchError(f"{self.name}: ngspice ran past {self.minutes} minutes") from None
            if line is None:
                self.log.write("".join(out))
                self.log.flush()
                raise BenchError(f"{self.name}: ngspice exited (code {self.p.wait()}) before "
                                 f"finishing: " + "; ".join(fatal_lines("".join(out))[:5]))
            if line.strip() == tag:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        bad = fatal_lines(text)
        if bad:
            raise BenchError(f"{self.name}: ngspice failed: " + "; ".join(bad[:5]))
        return text

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
            self.p.wait(timeout=60)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.p.kill()
        self.log.close()


class Core:
    """tf_core in its fixture, in one ngspice session: trim codes set by `alter`, thresholds found
    by windowed DC sweeps of IIN (tfmeas.sweep), and transient or AC runs on the same circuit and
    mismatch sample."""

    def __init__(self, e, name, codes, minutes, flop_load=False, temp=None, netlist=None,
                 save=(), slices=None, ramp=False, extra=()):
        """save: vectors that the bench's own analyses need besides IIN and V[0..14]. Only
        these are kept: every node of tf_core saved at every point took about 1 GB for the
        delay transient and 90 MB a sweep, and 8 such runs side by side ran this machine's
        24 GB out of memory. ramp: the fixture's start-up form (fixed trim codes; a DC sweep
        needs the supply's and IREF's dc values set first). extra: deck lines after the
        fixture's (an .ic)."""
        self.e = e
        self.session = Session(e, name, fixture(e, codes, flop_load, temp=temp,
                                                netlist=netlist, slices=slices, ramp=ramp)
                               + list(extra), minutes)
        self.ramp = ramp
        self.windows = RAMP_WINDOWS if ramp else WINDOWS
        self.cmd([f"save vim#branch {v_vectors()} " + " ".join(save)])
        self.levels = pin_levels(codes, e["vdd"])
        self.n = 0
        self.sweeps = 0
        self.points = 0
        self.at_top = False     # the last sweep ended at its top: the next one runs down

    def cmd(self, commands):
        return self.session.cmd(commands)

    def close(self):
        self.session.close()

    def set_codes(self, codes):
        new = pin_levels(codes, self.e["vdd"])
        if self.ramp and new != self.levels:
            raise BenchError("the start-up fixture's trim codes are fixed")
        alters = [f"alter vt{i} dc={v:g}" for i, (v, old) in enumerate(zip(new, self.levels))
                  if v != old]
        if alters:
            self.cmd(alters)
        self.levels = new

    def sweep(self, windows, temp=None, lo=SWEEP_FROM_UA, hi=SWEEP_TO_UA, lead=LEAD_UA,
              coarse=COARSE_UA):
        """One DC sweep of IIN between lo and hi uA (-6 and 66), fine inside the windows and in
        END_UA at both ends, `coarse` uA a step elsewhere; returns (iin in uA, ascending, and
        V[0..14] as a points x 15 array). temp: the sweep's temperature (C), else the deck's.
        Each sweep runs from the end where the last one stopped (up, then down, ...). Fails if
        the source's current is not the plan's."""
        from tfmeas import io, sweep
        ends = [(lo, lo + END_UA), (hi - END_UA, hi)]
        edges, plan = sweep.plan(list(windows) + ends, lo, hi, coarse, FINE_UA, coarse, lead)
        if len(edges) > self.windows:
            raise BenchError(f"{len(edges)} sweep windows, the fixture has {self.windows}")
        self.n += 1
        out = f"sweep_{self.n}.txt"
        cmds = [f"alter vplo dc={lo:.9g}", f"alter vpc dc={coarse:.9g}",
                f"alter vpm dc={coarse:.9g}", "alter ven dc=1", "alter ipwl dc=0"]
        for j in range(self.windows):
            sl, sa, sb, so = edges[j] if j < len(edges) else (0.0, 0.0, 0.0, 0.0)
            cmds += [f"alter vwl{j} dc={sl:.12g}", f"alter vwa{j} dc={sa:.12g}",
                     f"alter vwb{j} dc={sb:.12g}", f"alter vwo{j} dc={so:.12g}"]
        down = self.at_top
        dc = f"dc vsw {plan.size - 1} 0 -1" if down else f"dc vsw 0 {plan.size - 1} 1"
        if temp is not None:
            dc += f" temp {temp:g} {temp:g} 1"
        # DC_OPTIONS for the sweep only, the defaults back for the transient and AC runs
        cmds += [f"option {DC_OPTIONS}", dc, f"option {DEFAULT_OPTIONS}",
                 f"wrdata {out} vim#branch {v_vectors()}", "destroy all"]
        self.cmd(cmds)
        data = io.read_columns(os.path.join(self.e["SIGNOFF_DIR"], out), 2 * (SLICES + 1))
        if down:
            data = data[::-1]
        iin = data[:, 1] * 1e6
        # IIN is the current that the circuit took (Vim's), and the thresholds are read against
        # it. ngspice converges the source's current to its relative tolerance (0.1%), so a
        # point just past a bend of the plan can sit up to about 0.04 uA off it (seen: 0.036);
        # inside a window the steps are exact. Anything further off is a wrong source.
        if iin.size != plan.size:
            raise BenchError(f"sweep {self.n}: {iin.size} points, {plan.size} planned")
        off = float(np.max(np.abs(iin - plan)))
        if off > 0.1 or np.any(np.diff(iin) <= 0):
            raise BenchError(f"sweep {self.n}: IIN is not the planned sweep (up to {off:.3g} uA "
                             f"off, or not increasing)")
        self.at_top = not down
        self.sweeps += 1
        self.points += iin.size
        return iin, data[:, 3::2]

    def thresholds(self, codes, predicted=None, temp=None, window=0.3, tries=3,
                   coarse=COARSE_UA, top=SWEEP_TO_UA):
        """The 15 thresholds (uA) at these trim codes: IIN where V[k] crosses VDD/2, each
        bracketed by two sweep points at most FINE_UA apart and interpolated between them. A
        slice whose output crosses more than once in a sweep (rises, falls back, rises again)
        fails the bench (tfmeas.thresholds, design review R19).

        predicted: expected thresholds (uA); the first sweep then has a window of +-window uA
        about each. Without, the first sweep is fine from end to end (901 points): at ss_cold,
        -10 C, a sweep at 1 uA steps through the thresholds made ngspice fall back to gmin
        and source stepping and a transient operating point at nearly every crossing (197 s for
        73 points, against 33 s for 901 fine ones). A crossing bracketed wider than FINE_UA
        gets a window about its bracket in the next sweep; fails after `tries` sweeps or if any
        slice has no crossing. coarse: the step between windows (uA); top: the sweeps' upper
        end (uA), SWEEP_TO_UA unless a bench needs thresholds beyond it."""
        from tfmeas import thresholds as thr
        self.set_codes(codes)
        vth = self.e["vdd"] / 2
        if predicted is None:
            windows = [(SWEEP_FROM_UA, top)]
        else:
            windows = [(p - window, p + window) for p in predicted]
        for _ in range(tries):
            iin, v = self.sweep(windows, temp, hi=top, coarse=coarse)
            th, below, above = thr.bracketed_thresholds(iin, v, vth)
            wide = [k for k in range(SLICES) if above[k] - below[k] > FINE_UA * (1 + 1e-6)]
            if not wide:
                return list(th)
            windows = [(lo - 0.3, hi + FINE_UA) for lo, hi in zip(below, above)]
        raise BenchError(f"thresholds of slices {wide} not bracketed within {FINE_UA} uA "
                         f"after {tries} sweeps")


def main_guard(fn):
    """Run a bench's main; any bench or measurement error exits non-zero with its message."""
    try:
        fn()
    except (BenchError, MeasureError) as err:
        sys.exit(f"{os.path.basename(sys.argv[0])}: {err}")
