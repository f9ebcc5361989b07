#!/usr/bin/env python3
"""The datasheet's plots, from the outputs of sign-off runs, into small PNGs in doc/.

Usage:
  python3 tools/plot_datasheet.py --run LABEL --from DIR [--from DIR ...] [--corner tt]
                                  [--gds build/layout/tf_slice3.gds] [--out doc]

DIR is what `signoff run` leaves (build/signoff/tatflash) or what `signoff sim` leaves
(build/signoff/tatflash.sim.BENCH): each bench's runs are the folders DIR/spec/BENCH/WHERE/, with
the figures the bench printed in command.log and the netlists it simulated in cells.spice. WHERE
names the corner, then _temp_T and _sample_N where they apply. LABEL names the run in every
title (for example "whole run of 900aaeb").

Plots (each one's title says whether its figures come from the model, the schematic or an
extracted layout, and whether they are trimmed):
  transfer-trim.png       (a) CODE against a DC input IIN, untrimmed and trimmed, every sample at
                          the chosen corner: tf_convert's encoder (tfmeas.transfer) applied to the
                          trim bench's thresholds th_raw_ua_K (zero trim current) and th_ua_K
                          (the final sweep at the chosen codes)
  linearity-trim.png      (b) DNL and INL per slice (tfmeas.linearity), untrimmed and trimmed,
                          every sample at every corner of the trim runs
  delay-overdrive.png     (c) decision delay against overdrive, per slice and direction: the delay
                          bench's fit t0 + q/|I_od| (tfmeas.delay.law) with its measured 2 uA
                          steps (near, and far for slices 0, 7 and 14), at the chosen corner
                          (27 C where that temperature was run)
  spectrum-model.png      (d) the model's output spectrum: the CODE record codes_409.txt (one code
                          a line, 4096 conversions, fin = 409/4096 fs) that the model bench leaves
                          in its run folder, through tfmeas.spectrum; left out, with a message,
                          when no model run has that file
  layout-tf_slice3.png    (e) the drawn slices, from the GDS that `make layout` writes
                          (tools/plot_layout.py)
A plot whose runs are absent is left out with a message; a run that is present but garbled (a
missing figure, a bad value) fails with a non-zero exit.
"""
import argparse
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import numpy as np  # noqa: E402
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tfmeas import MeasureError, NSLICES, delay, io, linearity, transfer  # noqa: E402

LSB = 4.0
DPI = 80
BLOCKS = {"tf_slice3": "tf_slice3 (slices 12 to 14)"}
CODE_RECORD = "codes_409.txt"
SIGNAL_BIN = 409
FS_MHZ = 40.0


class PlotError(Exception):
    """A run is present but its outputs cannot be plotted."""


class Run:
    """One run of a bench: its folder, corner, temperature, sample, figures and netlist."""

    def __init__(self, bench, folder):
        self.bench, self.folder = bench, folder
        where = os.path.basename(folder)
        m = re.search(r"_sample_(\d+)", where)
        self.sample = int(m.group(1)) if m else None
        m = re.search(r"_temp_(-?[0-9.]+)", where)
        self.temp = float(m.group(1)) if m else None
        self.corner = re.sub(r"_(sample|temp)_-?[0-9.]+", "", where)
        try:
            self.fig = io.read_figures(os.path.join(folder, "command.log"))
        except MeasureError as e:
            raise PlotError(f"{bench} run {where}: {e}") from None
        self.netlist = netlist_kind(folder)

    def get(self, name):
        if name not in self.fig:
            raise PlotError(f"{self.bench} run {os.path.basename(self.folder)}: no figure {name}")
        return self.fig[name]

    def per_slice(self, prefix):
        return np.array([self.get(f"{prefix}{k}") for k in range(NSLICES)])

    def where(self):
        s = self.corner
        if self.temp is not None:
            s += f", {self.temp:g} C"
        if self.sample is not None:
            s += f", sample {self.sample}"
        return s


def netlist_kind(folder):
    """'schematic', or 'schematic with X extracted' from the run's cells.spice, whose header names
    each block that signoff took from an extraction."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{folder}: no cells.spice (the netlists the run simulated)")
    extracted = []
    with open(path) as f:
        for line in f:
            m = re.match(r"^\*\s*(\S+), extracted", line)
            if m:
                extracted.append(m.group(1))
    if not extracted:
        return "schematic"
    return "schematic with " + ", ".join(BLOCKS.get(b, b) for b in extracted) + " extracted"


def find_runs(dirs, bench):
    runs = []
    for d in dirs:
        for log in sorted(glob.glob(os.path.join(d, "spec", bench, "*", "command.log"))):
            runs.append(Run(bench, os.path.dirname(log)))
    return runs


def one_netlist(runs):
    kinds = sorted({r.netlist for r in runs})
    return "; ".join(kinds)


def at_corner(runs, corner):
    return [r for r in runs if r.corner == corner]


def samples_text(runs):
    s = sorted(r.sample for r in runs if r.sample is not None)
    if not s:
        return "nominal devices"
    return "mismatch samples " + ", ".join(str(x) for x in s)


def save(fig, out, name):
    path = os.path.join(out, name)
    write_png(fig, path)
    plt.close(fig)
    print(f"plot_datasheet: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def write_png(fig, path):
    """The figure as a PNG of 256 colours (a plot needs no more), a third of the full size."""
    from PIL import Image
    fig.set_dpi(DPI)
    fig.canvas.draw()
    rgba = np.asarray(fig.canvas.buffer_rgba())
    Image.fromarray(rgba[:, :, :3]).quantize(256).save(path, optimize=True)


# --- (a) transfer function --------------------------------------------------------------------

def plot_transfer(runs, label, corner, out):
    runs = at_corner(runs, corner)
    if not runs:
        print(f"plot_datasheet: (a) left out: no trim run at {corner}")
        return
    iin = np.linspace(-2.0, 62.0, 6401)
    ideal = transfer.flash_codes(iin, (np.arange(NSLICES) + 0.5) * LSB)
    fig, axes = plt.subplots(1, 2, figsize=(9.0, 4.2), sharey=True)
    for ax, prefix, what in ((axes[0], "th_raw_ua_", "untrimmed (zero trim current)"),
                             (axes[1], "th_ua_", "trimmed (the sequencer's codes)")):
        ax.plot(iin, ideal, color="0.6", lw=1.0, ls="--", label="ideal thresholds")
        for r in runs:
            th = r.per_slice(prefix)
            ax.plot(iin, transfer.flash_codes(iin, th), lw=1.1,
                    label=f"sample {r.sample}" if r.sample is not None else "nominal")
        ax.set_title(what, fontsize=9)
        ax.set_xlabel("IIN (uA, DC)")
        ax.set_xlim(-2, 62)
        ax.set_xticks(np.arange(0, 61, 8))
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("CODE")
    axes[0].set_yticks(range(0, 16, 3))
    axes[1].legend(fontsize=7, loc="upper left")
    fig.suptitle(f"Transfer function from the trim bench's thresholds, {corner}, "
                 f"{samples_text(runs)}\n{one_netlist(runs)}; {label}", fontsize=9)
    fig.tight_layout()
    save(fig, out, "transfer-trim.png")


# --- (b) DNL and INL --------------------------------------------------------------------------

def plot_linearity(runs, label, out):
    if not runs:
        print("plot_datasheet: (b) left out: no trim run")
        return
    corners = sorted({r.corner for r in runs})
    colours = dict(zip(corners, ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#8c564b"]))
    fig, axes = plt.subplots(2, 2, figsize=(9.0, 5.6), sharex=True, sharey="row")
    shown = set()
    for r in runs:
        for col, prefix in enumerate(("th_raw_ua_", "th_ua_")):
            th = r.per_slice(prefix)
            d = linearity.dnl(th, LSB)
            i = linearity.inl(th, LSB)
            lab = r.corner if (r.corner, col) not in shown else None
            shown.add((r.corner, col))
            axes[0, col].plot(np.arange(1, NSLICES), d, "o-", ms=3, lw=0.8, alpha=0.8,
                              color=colours[r.corner], label=lab)
            axes[1, col].plot(np.arange(NSLICES), i, "o-", ms=3, lw=0.8, alpha=0.8,
                              color=colours[r.corner], label=lab)
    for row, name in enumerate(("DNL (LSB)", "INL (LSB)")):
        axes[row, 0].set_ylabel(name)
        for col in range(2):
            ax = axes[row, col]
            ax.axhline(0.5, color="k", lw=0.8, ls=":")
            ax.axhline(-0.5, color="k", lw=0.8, ls=":")
            ax.grid(alpha=0.3)
    axes[0, 0].set_title("untrimmed (zero trim current)", fontsize=9)
    axes[0, 1].set_title("trimmed (the sequencer's codes); dotted: the 0.5 LSB limit", fontsize=9)
    for col in range(2):
        axes[1, col].set_xlabel("slice k")
        axes[1, col].set_xticks(range(0, NSLICES, 2))
    axes[0, 1].legend(fontsize=7, loc="upper right")
    per_corner = "; ".join(f"{c}: {samples_text([r for r in runs if r.corner == c])}"
                           for c in corners)
    fig.suptitle(f"DNL and INL of the thresholds from the trim bench ({per_corner})\n"
                 f"{one_netlist(runs)}; {label}", fontsize=9)
    fig.tight_layout()
    save(fig, out, "linearity-trim.png")


# --- (c) delay against overdrive --------------------------------------------------------------

def plot_delay(runs, label, corner, out):
    runs = at_corner(runs, corner)
    if not runs:
        print(f"plot_datasheet: (c) left out: no delay run at {corner}")
        return
    nominal = [r for r in runs if r.sample is None] or runs
    at27 = [r for r in nominal if r.temp is not None and abs(r.temp - 27.0) < 0.01]
    r = (at27 or nominal)[0]
    od = np.geomspace(0.5, 10.0, 200)
    cmap = plt.get_cmap("viridis")
    fig, axes = plt.subplots(1, 2, figsize=(9.0, 4.4), sharey=True)
    for ax, d, what in ((axes[0], "up", "IIN rising through the threshold"),
                        (axes[1], "dn", "IIN falling through the threshold")):
        for k in range(NSLICES):
            c = cmap(k / (NSLICES - 1))
            t0, q = r.get(f"t0_{d}_{k}"), r.get(f"q_{d}_{k}")
            ax.plot(od, delay.law(od, t0, q), color=c, lw=0.9,
                    label=f"slice {k}" if k in (0, 7, 14) else None)
            ax.plot([2.0], [r.get(f"t_{d}_{k}")], "o", color=c, ms=3.5)
            if f"far_{d}_{k}" in r.fig:
                ax.plot([2.0], [r.get(f"far_{d}_{k}")], "x", color=c, ms=6, mew=1.4)
        ax.axhline(10.0, color="k", lw=0.8, ls=":")
        ax.set_xscale("log")
        ax.set_xticks([0.5, 1, 2, 4, 8])
        ax.set_xticklabels(["0.5", "1", "2", "4", "8"])
        ax.set_xlabel("overdrive |I_od| at the end of the step (uA)")
        ax.set_title(what, fontsize=9)
        ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("decision delay (ns)")
    axes[0].set_ylim(bottom=0)
    axes[1].plot([], [], "ko", ms=3.5, label="measured, from 2 uA before")
    axes[1].plot([], [], "kx", ms=6, label="measured, far step (0 or 60 uA)")
    axes[1].legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Decision delay: lines t0 + q/|I_od| fitted to 0.8, 2 and 8 uA steps, points "
                 f"measured; dotted: the 10 ns limit\n{r.where()}, trim code 4 (untrimmed), "
                 f"{r.netlist}; {label}", fontsize=9)
    fig.tight_layout()
    save(fig, out, "delay-overdrive.png")


# --- (d) the model's spectrum -----------------------------------------------------------------

def plot_spectrum(dirs, label, corner, out):
    records = []
    for d in dirs:
        records += sorted(glob.glob(os.path.join(d, "spec", "model", "*", CODE_RECORD)))
    chosen = [p for p in records
              if re.sub(r"_(sample|temp)_-?[0-9.]+", "",
                        os.path.basename(os.path.dirname(p))) == corner]
    if not chosen:
        print(f"plot_datasheet: (d) left out: no model run at {corner} with {CODE_RECORD} "
              f"in {', '.join(dirs)}")
        return
    try:
        from tfmeas import spectrum
    except ImportError:
        print("plot_datasheet: (d) left out: tfmeas.spectrum is not in this tree")
        return
    path = chosen[0]
    folder = os.path.dirname(path)
    try:
        codes = io.read_columns(path, 1)[:, 0]
        fig_values = io.read_figures(os.path.join(folder, "command.log"))
        p = spectrum.powers(codes - np.mean(codes))
    except MeasureError as e:
        raise PlotError(f"model run {os.path.basename(folder)}: {e}") from None
    if codes.size != 4096:
        raise PlotError(f"{path}: {codes.size} codes, expected 4096")
    if np.argmax(p[1:]) + 1 != SIGNAL_BIN:
        raise PlotError(f"{path}: the largest bin is not the signal's ({SIGNAL_BIN})")
    db = 10 * np.log10(np.maximum(p / p[SIGNAL_BIN], 1e-12))
    f_mhz = np.arange(p.size) * FS_MHZ / codes.size
    fig, ax = plt.subplots(figsize=(8.0, 4.0))
    ax.plot(f_mhz[1:], db[1:], lw=0.7)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power relative to the signal (dBc)")
    ax.set_xlim(0, FS_MHZ / 2)
    ax.set_ylim(-90, 5)
    ax.grid(alpha=0.3)
    sndr = fig_values.get("sndr_db")
    note = f", SNDR {sndr:.2f} dB as the bench printed it" if sndr is not None else ""
    where = os.path.basename(folder)
    fig.suptitle(f"Model output spectrum, 4096 conversions at 40 MS/s, fin = 409/4096 fs "
                 f"({SIGNAL_BIN * FS_MHZ / 4096:.2f} MHz){note}\nmodel (parameters from the "
                 f"transistors at {where}), trimmed by the model's calibration; {label}",
                 fontsize=9)
    fig.tight_layout()
    save(fig, out, "spectrum-model.png")


# --- (e) layout -------------------------------------------------------------------------------

def plot_layout_png(gds, label, out):
    if not gds:
        print("plot_datasheet: (e) left out: no --gds given")
        return
    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: no GDS (make layout)")
    import plot_layout
    path = os.path.join(out, "layout-tf_slice3.png")
    plot_layout.plot(gds, path, caption=f"drawn layout ({gds}), not a simulation; {label}")
    print(f"plot_datasheet: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="label naming the run, in every title")
    ap.add_argument("--from", dest="dirs", action="append", required=True,
                    help="a sign-off output folder (build/signoff/NAME[.sim.BENCH])")
    ap.add_argument("--corner", default="tt", help="corner of plots (a), (c) and (d)")
    ap.add_argument("--gds", default=None, help="GDS of the drawn slices for plot (e)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    a = ap.parse_args(argv)
    for d in a.dirs:
        if not os.path.isdir(os.path.join(d, "spec")):
            sys.exit(f"plot_datasheet: {d} holds no spec/ folder of a sign-off run")
    os.makedirs(a.out, exist_ok=True)
    try:
        trim_runs = find_runs(a.dirs, "trim")
        plot_transfer(trim_runs, a.run, a.corner, a.out)
        plot_linearity(trim_runs, a.run, a.out)
        plot_delay(find_runs(a.dirs, "delay"), a.run, a.corner, a.out)
        plot_spectrum(a.dirs, a.run, a.corner, a.out)
        plot_layout_png(a.gds, a.run, a.out)
    except (PlotError, MeasureError) as e:
        sys.exit(f"plot_datasheet: {e}")


if __name__ == "__main__":
    main()
