#!/usr/bin/env python3
"""Draws tf_slice3: tatflash slices 12, 13 and 14 (comparator, trim DAC, PMOS branch, reference
units), on SKY130 layers, with gdstk. Schematic: cells/tf_slice3.spice. Notes:
doc/notes/layout-three-slices.md.

Usage: python3 layout/tf_slice3.py build/layout/tf_slice3.gds

The devices and their sizes are read from the four blocks' schematics (cells/tf_cmp.spice,
tf_trim.spice, tf_branch.spice, tf_refunit.spice): a kit instance with m = mult = N is drawn as N
unit devices of its W and L. Every device is one finger drawn here: diffusion, gate, contacts.

Floorplan (bottom to top), one band a row of devices with its routing channel above it:
  ref0..ref2  reference units (nfet), the three slices' 29 + 31 + 33 units interdigitated, one
              dummy unit (all pins on VSSA) at both ends of every row
  br          the three PMOS branches (W=16 mirror, W=32 cascode) side by side, same orientation
  n           the comparators' and trim DACs' nfets, slice 12 | 13 | 14 in columns
  pt, pc      the trim DACs' and the comparators' pfets, same columns
  r1, r2      the comparators' poly resistors XMFB (l=54) and XRPS (l=27), straight, same columns
Wiring: every device pin rises on met1 to the channel above its row; a channel holds one met2
track per net, packed left to right (pins enter only from below, so any order of tracks is
legal); a net in more than one channel gets a met3 spine at a column of its own. Each node X runs
between grounded tracks (VSSA on both sides in every channel, VSSA spines on both sides of its
spine). Taps: a ptap (nfet rows) or ntap (pfet rows) rail under every row, on met1, tied to the
VSSA or VDDA spines at the block's edges. Ports are labelled on met3 (or met2) in the top cell.
"""
import math
import os
import re
import sys

import gdstk

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CELL = "tf_slice3"
SLICES = (12, 13, 14)

# GDS layers (sky130A.lyp / Magic's sky130A.tech, cifoutput)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
M2PIN, M3PIN, M2LBL, M3LBL = (69, 16), (70, 16), (69, 5), (70, 5)
POLYRES, RPM = (66, 13), (86, 20)

# Rules used (um), sky130 periphery rules
G = 0.005                 # grid
SD = 0.29                 # diffusion beyond the gate: licon 0.17 + 0.06 to the gate + 0.06 enclosure
ENDCAP = 0.13             # poly beyond diffusion (poly.8)
CT = 0.17                 # licon and mcon
CT_PITCH = 0.34           # licon pitch (space 0.17)
MC_PITCH = 0.36           # mcon pitch (space 0.19)
STRIP = 0.26              # met1 pin strip: via1 0.15 + 2 x 0.055
TRACK_W, TRACK_PITCH = 0.30, 0.60   # met2 tracks in a channel
SPINE_W, SPINE_PITCH = 0.36, 0.80   # met3 spines
V1, V2 = 0.15, 0.20


def snap(v):
    return round(round(v / G) * G, 4)


class Drawing:
    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.top = self.lib.new_cell(CELL)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, a):
        self.rect(layer, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def centred(n_max_span, pitch, lo, hi):
    """Centres of as many cuts of pitch `pitch` as fit between lo and hi (cut centres)."""
    n = max(1, int(math.floor((hi - lo) / pitch + 1e-9)) + 1)
    span = (n - 1) * pitch
    start = snap((lo + hi) / 2 - span / 2)
    return [snap(start + i * pitch) for i in range(n)]


# --- schematics: the devices to draw -------------------------------------------------------------

def read_subckt(name):
    """Ports and device lines of one block's subcircuit."""
    path = os.path.join(ROOT, "cells", name + ".spice")
    lines, joined = open(path).read().splitlines(), []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    ports, devs, inside = None, [], False
    for ln in joined:
        ln = ln.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        words = ln.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            devs.append(words)
    if ports is None:
        raise SystemExit(f"no subcircuit {name} in {path}")
    return ports, devs


def expand(block, prefix, netmap, params=None):
    """Unit devices of a block: (name, kind, W, L, nets) with nets mapped to the top cell's."""
    ports, devs = read_subckt(block)
    out = []
    for words in devs:
        name = words[0]
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        i_model = words.index(model)
        nets = words[1:i_model]
        kv = dict(w.split("=", 1) for w in words[i_model + 1:] if "=" in w)
        for k, v in kv.items():
            if v.startswith("{") and v.endswith("}"):
                kv[k] = str(params[v[1:-1]])
        m = int(kv.get("m", "1"))
        if "mult" in kv and int(kv["mult"]) != m:
            raise SystemExit(f"{block} {name}: m and mult differ")

        def net(n):
            return netmap[n] if n in ports else f"{prefix}_{n}"
        nets = [net(n) for n in nets]
        if "nfet" in model or "pfet" in model:
            kind = "n" if "nfet" in model else "p"
            for u in range(m):
                out.append(dict(name=f"{prefix}.{name}.{u}", kind=kind, W=float(kv["W"]),
                                L=float(kv["L"]), d=nets[0], g=nets[1], s=nets[2], b=nets[3]))
        elif "res_high_po" in model:
            out.append(dict(name=f"{prefix}.{name}", kind="r", W=float(kv["w"]), L=float(kv["l"]),
                            a=nets[0], c=nets[1], b=nets[2]))
        else:
            raise SystemExit(f"{block} {name}: no drawing for {model}")
    return out


def slice_devices(k):
    """The devices of slice k, by block; nets named as in cells/tf_slice3.spice."""
    x = f"X{k}"
    t = [f"T{3 * k + 2}", f"T{3 * k + 1}", f"T{3 * k}"]
    cmp_ = expand("tf_cmp", f"cmp{k}", dict(VDDA="VDDA", VSSA="VSSA", X=x, VBC="VBC", V=f"V{k}"))
    trim = expand("tf_trim", f"trim{k}", dict(VDDA="VDDA", VSSA="VSSA", X=x, VBP="VBP", VCP="VCP",
                                              VBN="VBN", VCN="VCN", T2=t[0], T1=t[1], T0=t[2]))
    br = expand("tf_branch", f"br{k}", dict(VDDA="VDDA", VGP="VGP", VCP="VCP", D=x))
    ref = expand("tf_refunit", f"ref{k}", dict(VSSA="VSSA", VBN="VBN", VCN="VCN", D=x),
                 params=dict(n=5 + 2 * k))
    return cmp_, trim, br, ref


# --- devices -------------------------------------------------------------------------------------

def mos_width(dev):
    """Pitch of one device in its row: diffusion, gate pad and the next device's clearance."""
    return snap(dev["L"] + 1.24)


def draw_mos(dr, dev, x0, y0):
    """One single-finger transistor, gate vertical. Source left, drain right, the gate's contact
    right of the drain above the diffusion. Returns its pins: (net, x, y_top_of_contact)."""
    W, L = dev["W"], dev["L"]
    xs, xd = snap(x0 + 0.145), snap(x0 + SD + L + 0.145)
    xg = snap(x0 + L + 0.85)
    dr.rect(DIFF, x0, y0, x0 + 2 * SD + L, y0 + W)
    # gate, bar above the diffusion to the contact pad
    ybar = y0 + W + 0.17
    dr.rect(POLY, x0 + SD, y0 - ENDCAP, x0 + SD + L, ybar + 0.33)
    dr.rect(POLY, x0 + SD, ybar, xg + 0.135, ybar + 0.33)
    dr.square(LICON, xg, ybar + 0.165, CT)
    dr.rect(NPC, xg - 0.185, ybar - 0.02, xg + 0.185, ybar + 0.35)
    dr.rect(LI, xg - 0.085, ybar - 0.005, xg + 0.085, ybar + 0.335)
    dr.square(MCON, xg, ybar + 0.165, CT)
    pins = [(dev["g"], xg, ybar + 0.165 - 0.145)]
    # source and drain contacts
    cuts = centred(None, CT_PITCH, y0 + 0.06 + 0.085, y0 + W - 0.06 - 0.085)
    mcs = centred(None, MC_PITCH, cuts[0], cuts[-1])
    for net, xc in ((dev["s"], xs), (dev["d"], xd)):
        for yc in cuts:
            dr.square(LICON, xc, yc, CT)
        dr.rect(LI, xc - 0.085, cuts[0] - 0.085 - 0.08, xc + 0.085, cuts[-1] + 0.085 + 0.08)
        for yc in mcs:
            dr.square(MCON, xc, yc, CT)
        pins.append((net, xc, mcs[0] - 0.085 - 0.06))
    return pins


def draw_res(dr, dev, x0, y0):
    """res_high_po, straight along x: body (POLYRES) of the schematic's l, a 2 um contact slot
    at each end (as the kit's own cell), p+ implant, RPM and NPC around it. Returns its pins."""
    w, l = dev["W"], dev["L"]
    head = 2.08
    x1 = x0 + 2 * head + l
    dr.rect(POLY, x0, y0, x1, y0 + w)
    dr.rect(POLYRES, x0 + head, y0, x0 + head + l, y0 + w)
    dr.rect(RPM, x0 - 0.2, y0 - 0.46, x1 + 0.2, y0 + w + 0.46)
    dr.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + w + 0.11)
    dr.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + w + 0.095)
    pins = []
    yc = y0 + w / 2
    for net, xa in ((dev["a"], x0 + 0.08), (dev["c"], x1 - 2.08)):
        dr.rect(LICON, xa, yc - 0.095, xa + 2.0, yc + 0.095)
        dr.rect(LI, xa - 0.08, y0, xa + 2.08, y0 + w)
        for i in range(6):
            dr.square(MCON, xa + 0.095 + i * 0.36, yc, CT)
        dr.rect(M1, xa - 0.055, yc - 0.145, xa + 2.05, yc + 0.145)
        pins.append((net, snap(xa + 1.0), yc - 0.145))
    return pins


# --- rows, channels, spines ----------------------------------------------------------------------

class Row:
    def __init__(self, name, kind):
        self.name, self.kind = name, kind       # kind: "n", "p" or "r"
        self.items = []                         # (device, x)
        self.pins = []                          # (net, x, y_from, device name)

    def place(self, devs, x):
        for d in devs:
            self.items.append((d, x))
            x = snap(x + (mos_width(d) if d["kind"] != "r" else d["L"] + 4.16 + 1.5))
        return x

    def extent(self):
        x0 = min(x for _, x in self.items)
        x1 = max(x + (mos_width(d) if d["kind"] != "r" else d["L"] + 4.16) for d, x in self.items)
        return x0, x1

    def height(self):
        return max(d["W"] for d, _ in self.items) + (0.7 if self.kind != "r" else 0.0)


def draw_row(dr, row, y0, x_left, x_right):
    """Taps, implants and well of one row whose diffusions start at y0 (the devices are drawn
    by row_pins). Returns the tap rail's centre, or None for the resistor rows."""
    if row.kind == "r":
        return None
    rx0, rx1 = row.extent()
    wmax = max(d["W"] for d, _ in row.items)
    # tap rail under the row, tied at both ends to the block's edge spines
    dr.rect(TAP, rx0, y0 - 0.79, rx1, y0 - 0.37)
    for xc in centred(None, 2 * CT_PITCH, rx0 + 0.2, rx1 - 0.2):
        dr.square(LICON, xc, y0 - 0.58, CT)
    dr.rect(LI, rx0 + 0.03, y0 - 0.665, rx1 - 0.03, y0 - 0.495)
    for xc in centred(None, 2 * MC_PITCH, rx0 + 0.2, rx1 - 0.2):
        dr.square(MCON, xc, y0 - 0.58, CT)
    dr.rect(M1, x_left, y0 - 0.725, x_right, y0 - 0.435)
    dev_impl, tap_impl = (NSDM, PSDM) if row.kind == "n" else (PSDM, NSDM)
    dr.rect(dev_impl, rx0 - 0.13, y0 - 0.245, rx1 + 0.13, y0 + wmax + 0.13)
    dr.rect(tap_impl, rx0 - 0.13, y0 - 0.915, rx1 + 0.13, y0 - 0.245)
    wx0, wx1 = rx0, rx1
    if wmax > 10.0:
        # a tall row (the branches): a tap column at both ends as well, so that no diffusion
        # lies 15 um or more from a tap (latch-up rule LU.3)
        for c0 in (rx0 - 0.92, rx1 + 0.5):
            dr.rect(TAP, c0, y0 - 0.79, c0 + 0.42, y0 + wmax)
            for yc in centred(None, 2 * CT_PITCH, y0 - 0.58, y0 + wmax - 0.2):
                dr.square(LICON, c0 + 0.21, yc, CT)
                dr.square(MCON, c0 + 0.21, yc, CT)
            dr.rect(LI, c0 + 0.125, y0 - 0.665, c0 + 0.295, y0 + wmax - 0.03)
            dr.rect(M1, c0 + 0.065, y0 - 0.725, c0 + 0.355, y0 + wmax + 0.03)
        dr.rect(tap_impl, rx0 - 1.05, y0 - 0.915, rx0 - 0.13, y0 + wmax + 0.13)
        dr.rect(tap_impl, rx1 + 0.13, y0 - 0.915, rx1 + 1.05, y0 + wmax + 0.13)
        wx0, wx1 = rx0 - 1.05, rx1 + 1.05
    if row.kind == "p":
        dr.rect(NWELL, wx0 - 0.2, y0 - 0.99, wx1 + 0.2, y0 + wmax + 0.2)
    return y0 - 0.58   # rail centre


def pack_tracks(pins, spine_x, shield_nets):
    """Channel tracks of one row: {net: (level, x0, x1)}, x0 = x1 = None for a full-width track,
    and the levels of the full-width VSSA tracks. Level 0 is VSSA; each X net sits between two
    VSSA tracks (X nets whose spans are apart share a level); VDDA has a full-width level; the
    other nets are packed by the left-edge rule (pins enter from below only, so any order is
    legal). A net's span covers its pins and its spine."""
    span = {}
    for net, x, _, _ in pins:
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))
    for net in span:
        if net in spine_x:
            lo, hi = span[net]
            span[net] = (min(lo, spine_x[net]), max(hi, spine_x[net]))
    tracks, shields = {"VSSA": (0, None, None)}, [0]
    top = 0
    placed = []
    for net in sorted(n for n in span if n in shield_nets):
        lo, hi = span[net]
        lvl = 1
        while any(l == lvl and not (hi + 1.5 < a or lo - 1.5 > b) for l, a, b in placed):
            lvl += 2
        placed.append((lvl, lo, hi))
        tracks[net] = (lvl, lo, hi)
        shields += [lvl - 1, lvl + 1]
        top = max(top, lvl + 1)
    level = top + 1
    if "VDDA" in span:
        tracks["VDDA"] = (level, None, None)
        level += 1
    busy = []
    for net in sorted((n for n in span if n not in shield_nets and n not in ("VSSA", "VDDA")),
                      key=lambda n: (span[n][0], n)):
        lo, hi = span[net]
        lvl = level
        while any(l == lvl and not (hi + 1.0 < a or lo - 1.0 > b) for l, a, b in busy):
            lvl += 1
        busy.append((lvl, lo, hi))
        tracks[net] = (lvl, lo, hi)
    if "VSSA" not in span and len(tracks) == 1:
        pass
    return tracks, sorted(set(shields))


class Spines:
    """met3 columns; a column holds spines whose row ranges do not meet."""

    def __init__(self, x0):
        self.x0 = x0
        self.used = {}      # column index -> [(first row, last row)]

    def column_x(self, i):
        return snap(self.x0 + i * SPINE_PITCH)

    def free(self, i, r0, r1):
        return all(r1 < a or r0 > b for a, b in self.used.get(i, []))

    def take(self, i, r0, r1):
        self.used.setdefault(i, []).append((r0, r1))

    def near(self, x, r0, r1, shielded=False):
        """The free column nearest x (three neighbours for a shielded net)."""
        want = int(round((x - self.x0) / SPINE_PITCH))
        for d in range(0, 4000):
            for i in (want + d, want - d):
                if i < 1:
                    continue
                cols = (i - 1, i, i + 1) if shielded else (i,)
                if all(self.free(c, r0, r1) for c in cols):
                    for c in cols:
                        self.take(c, r0, r1)
                    return i
        raise SystemExit("no free spine column")


def via1(dr, x, y):
    dr.square(VIA1, x, y, V1)


def via2(dr, x, y):
    dr.square(VIA2, x, y, V2)


PORTS = (["VDDA", "VSSA", "VGP", "VCP", "VBN", "VCN", "VBP", "VBC"]
         + [f"T{i}" for i in range(44, 35, -1)] + [f"V{k}" for k in (14, 13, 12)])


def floorplan():
    """The rows with their devices placed in x."""
    per = {k: slice_devices(k) for k in SLICES}
    col_w = 82.0                 # one slice's column in the n, pt, pc and r rows
    cols = {k: 6.0 + i * col_w for i, k in enumerate(SLICES)}
    rows = []
    # reference units: interdigitated over three rows, a dummy unit at both ends of each row
    units = {k: [d for d in per[k][3] if ".XM." in d["name"]] for k in SLICES}
    cascs = {k: [d for d in per[k][3] if ".XC." in d["name"]] for k in SLICES}
    total = sum(len(units[k]) for k in SLICES)
    order, given = [], {k: 0 for k in SLICES}
    for p in range(total):
        # the slice furthest behind its share of the positions so far takes the next one
        k = max(SLICES, key=lambda s: ((p + 1) * len(units[s]) / total - given[s], -s))
        order.append(k)
        given[k] += 1
    n_rows = 3
    per_row = int(math.ceil(total / n_rows))
    dummy_m = dict(kind="n", W=1.0, L=2.0, d="VSSA", g="VSSA", s="VSSA", b="VSSA")
    dummy_c = dict(kind="n", W=1.0, L=0.5, d="VSSA", g="VSSA", s="VSSA", b="VSSA")
    taken = {k: 0 for k in SLICES}
    for r in range(n_rows):
        row = Row(f"ref{r}", "n")
        seq = [dict(dummy_m, name=f"dummy.ref{r}.l.m"), dict(dummy_c, name=f"dummy.ref{r}.l.c")]
        for k in order[r * per_row:(r + 1) * per_row]:
            i = taken[k]
            taken[k] += 1
            seq += [units[k][i], cascs[k][i]]
        seq += [dict(dummy_m, name=f"dummy.ref{r}.r.m"), dict(dummy_c, name=f"dummy.ref{r}.r.c")]
        row.place(seq, cols[SLICES[0]])
        rows.append(row)
    # the three branches side by side, same orientation, in the middle column
    row = Row("br", "p")
    x = cols[SLICES[1]] + 30.0
    for k in SLICES:
        x = row.place(per[k][2], x)
    rows.append(row)
    # nfets and pfets of comparators and trim DACs, and the resistors: one column a slice
    rn, rpt, rpc = Row("n", "n"), Row("pt", "p"), Row("pc", "p")
    rr1, rr2 = Row("r1", "r"), Row("r2", "r")
    for k in SLICES:
        cmp_, trim, _, _ = per[k]
        rn.place([d for d in cmp_ + trim if d["kind"] == "n"], cols[k])
        rpt.place([d for d in trim if d["kind"] == "p"], cols[k])
        rpc.place([d for d in cmp_ if d["kind"] == "p"], cols[k])
        rr1.place([d for d in cmp_ if d["kind"] == "r" and d["L"] > 40], cols[k] + 4.0)
        rr2.place([d for d in cmp_ if d["kind"] == "r" and d["L"] < 40], cols[k] + 4.0)
    rows += [rn, rpt, rpc, rr1, rr2]
    return rows


class Null:
    """Stands in for the drawing while the pins' x positions are found."""

    def rect(self, *a):
        pass

    def square(self, *a):
        pass


def row_pins(row, y0, dr):
    pins = []
    for d, x in row.items:
        got = draw_mos(dr, d, x, y0) if d["kind"] != "r" else draw_res(dr, d, x, y0)
        pins += [(net, xp, yp, d["name"]) for net, xp, yp in got]
    return pins


def build(out_path):
    dr = Drawing()
    rows = floorplan()
    shield_nets = {f"X{k}" for k in SLICES}
    x_left = 0.0
    x_right = snap(max(r.extent()[1] for r in rows) + 5.0)

    # 1. pins in x, and the rows each net reaches
    xpins = [row_pins(r, 0.0, Null()) for r in rows]
    reach = {}
    for ri, pins in enumerate(xpins):
        for net, x, _, _ in pins:
            reach.setdefault(net, {}).setdefault(ri, []).append(x)
    # 2. spines: VSSA and VDDA at both edges, full height; a met3 spine for every other net
    #    in two or more rows, at the free column nearest its pins (three columns for X)
    spines = Spines(x_left + 0.6)
    last = len(rows) - 1
    right0 = int((x_right - 3.4 - spines.x0) / SPINE_PITCH)
    edge = {"VSSA": [1, 3, right0, right0 + 2], "VDDA": [2, right0 + 1]}
    for cs in edge.values():
        for c in cs:
            spines.take(c, 0, last)
    spine_col = {}
    for net in sorted(reach, key=lambda n: (n not in shield_nets, n)):
        if net in ("VSSA", "VDDA") or len(reach[net]) < 2:
            continue
        xs = sorted(x for v in reach[net].values() for x in v)
        r0, r1 = min(reach[net]), max(reach[net])
        spine_col[net] = spines.near(xs[len(xs) // 2], r0, r1, net in shield_nets)
    spine_x = {n: spines.column_x(i) for n, i in spine_col.items()}
    # 3. channel tracks
    packs = [pack_tracks(p, spine_x, shield_nets) for p in xpins]

    # 4. rows and channels, bottom to top
    y = 1.5
    chan, rails = [], []
    for row, (tracks, shields) in zip(rows, packs):
        y0 = snap(y + (1.0 if row.kind != "r" else 0.6))
        row.pins = row_pins(row, y0, dr)
        rail = draw_row(dr, row, y0, x_left, x_right)
        if rail is not None:
            rails.append(("VSSA" if row.kind == "n" else "VDDA", rail))
        levels = max(lv for lv, _, _ in tracks.values()) + 1
        base = snap(y0 + row.height() + 0.8)
        chan.append((row, tracks, shields, base))
        y = base + levels * TRACK_PITCH + 0.3
    height = snap(y + 1.0)

    def track_y(base, lvl):
        return snap(base + lvl * TRACK_PITCH + TRACK_W / 2)

    # 5. tracks, pin strips and their vias
    labelled = set()
    for row, tracks, shields, base in chan:
        full = set(shields) | {lv for n, (lv, a, b) in tracks.items() if a is None}
        for lvl in sorted(full):
            yt = track_y(base, lvl)
            dr.rect(M2, x_left, yt - TRACK_W / 2, x_right, yt + TRACK_W / 2)
        for net, (lvl, lo, hi) in tracks.items():
            if lo is None:
                continue
            yt = track_y(base, lvl)
            dr.rect(M2, lo - 0.3, yt - TRACK_W / 2, hi + 0.3, yt + TRACK_W / 2)
            if net in PORTS and net not in spine_x and net not in labelled:
                dr.rect(M2PIN, lo - 0.3, yt - TRACK_W / 2, hi + 0.3, yt + TRACK_W / 2)
                dr.label(M2LBL, net, (lo + hi) / 2, yt)
                labelled.add(net)
        for net, xp, yp, dname in row.pins:
            yt = track_y(base, tracks[net][0])
            dr.rect(M1, xp - STRIP / 2, yp, xp + STRIP / 2, yt + V1 / 2 + 0.085)
            via1(dr, xp, yt)

    # 6. spines, each with a via to its net's track in every channel it reaches
    for net, xs in spine_x.items():
        ys = [track_y(base, tracks[net][0]) for _, tracks, _, base in chan if net in tracks]
        y0s, y1s = min(ys) - 0.3, max(ys) + 0.3
        dr.rect(M3, xs - SPINE_W / 2, y0s, xs + SPINE_W / 2, y1s)
        for yt in ys:
            via2(dr, xs, yt)
        if net in PORTS:
            dr.rect(M3PIN, xs - SPINE_W / 2, y0s, xs + SPINE_W / 2, y1s)
            dr.label(M3LBL, net, xs, (y0s + y1s) / 2)
        if net in shield_nets:
            # grounded spines on both sides, tied to every VSSA track they cross
            for c in (spine_col[net] - 1, spine_col[net] + 1):
                xg = spines.column_x(c)
                dr.rect(M3, xg - SPINE_W / 2, y0s - 0.3, xg + SPINE_W / 2, y1s + 0.3)
                for _, tracks, shields, base in chan:
                    for lvl in shields:
                        yt = track_y(base, lvl)
                        if y0s - 0.1 < yt < y1s + 0.1:
                            via2(dr, xg, yt)
    # 7. edge spines: VSSA to every VSSA track and ptap rail, VDDA to its tracks and ntap rails
    for net, cs in edge.items():
        for c in cs:
            xs = spines.column_x(c)
            dr.rect(M3, xs - SPINE_W / 2, 0.0, xs + SPINE_W / 2, height)
            if net not in labelled:
                dr.rect(M3PIN, xs - SPINE_W / 2, 0.0, xs + SPINE_W / 2, height)
                dr.label(M3LBL, net, xs, height / 2)
                labelled.add(net)
            for _, tracks, shields, base in chan:
                lvls = shields if net == "VSSA" else ([tracks["VDDA"][0]] if "VDDA" in tracks else [])
                for lvl in lvls:
                    via2(dr, xs, track_y(base, lvl))
            for rnet, yr in rails:
                if rnet == net:
                    via1(dr, xs, yr)
                    dr.rect(M2, xs - 0.2, yr - 0.2, xs + 0.2, yr + 0.2)
                    via2(dr, xs, yr)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    dr.lib.write_gds(out_path)
    n_dev = sum(1 for r in rows for _ in r.items)
    print(f"{CELL}: {x_right:.1f} x {height:.1f} um, {n_dev} devices drawn, {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tf_slice3.py OUTPUT.gds")
    build(sys.argv[1])
