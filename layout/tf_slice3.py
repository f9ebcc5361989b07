#!/usr/bin/env python3
"""Draws tf_slice3: tatflash slices 12, 13 and 14 (comparator, trim DAC, PMOS branch, reference
units), on SKY130 layers, with gdstk. Schematic: cells/tf_slice3.spice. Notes:
doc/notes/layout-three-slices.md.

Usage: python3 layout/tf_slice3.py build/layout/tf_slice3.gds

The devices and their sizes are read from the four blocks' schematics (cells/tf_cmp.spice,
tf_trim.spice, tf_branch.spice, tf_refunit.spice). A kit instance with m = mult = N is drawn as
one diffusion with N gate fingers of its W and L (a chain: contacts alternate source and drain,
the fingers joined by a poly bar to one gate contact); each finger extracts as one unit device,
and LVS merges them back. The poly resistors are drawn straight, as the kit's cell draws them.

Floorplan (bottom to top), each row of devices with its routing channel above it: the reference
mirror devices (interdigitated, two rows), the three branches, the trim DACs' pfets, the nfets
(comparators, reference cascodes, trim DACs), the comparators' pfets, two rows of resistors;
floorplan() says how and why.
Wiring, drawn here: every pin rises on met1 to the channel above its row; a channel holds one
met2 track a net, packed left to right (pins enter only from below, so any order of tracks is
legal); a net in more than one channel gets a met3 spine at a free column near its pins. Each node
X runs between grounded tracks (VSSA on both sides one level away in every channel, VSSA spines on
both sides one column away of its spine). Taps: a ptap (nfet rows) or ntap (pfet rows) rail under
every row on met1, tied to the VSSA or VDDA spines at the block's edges. Ports are labelled on
met3 (VGP on met2) in the top cell.
"""
import math
import os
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


def centred(pitch, lo, hi):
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
    """The kit instances of a block, nets mapped to the top cell's: MOS as
    dict(name, kind "n"/"p", W, L, m, d, g, s), res_high_po as dict(name, kind "r", W, L, a, c)."""
    ports, devs = read_subckt(block)
    out = []
    for words in devs:
        name = words[0]
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        i_model = words.index(model)
        kv = dict(w.split("=", 1) for w in words[i_model + 1:] if "=" in w)
        for k, v in kv.items():
            if v.startswith("{") and v.endswith("}"):
                kv[k] = str(params[v[1:-1]])
        m = int(kv.get("m", "1"))
        if "mult" in kv and int(kv["mult"]) != m:
            raise SystemExit(f"{block} {name}: m and mult differ")
        nets = [netmap[n] if n in ports else f"{prefix}_{n}" for n in words[1:i_model]]
        if "nfet" in model or "pfet" in model:
            out.append(dict(name=f"{prefix}.{name}", kind="n" if "nfet" in model else "p",
                            W=float(kv["W"]), L=float(kv["L"]), m=m,
                            d=nets[0], g=nets[1], s=nets[2]))
        elif "res_high_po" in model:
            out.append(dict(name=f"{prefix}.{name}", kind="r", W=float(kv["w"]), L=float(kv["l"]),
                            a=nets[0], c=nets[1]))
        else:
            raise SystemExit(f"{block} {name}: no drawing for {model}")
    return out


def slice_devices(k):
    """The kit instances of slice k, by block; nets named as in cells/tf_slice3.spice."""
    x = f"X{k}"
    t = [f"T{3 * k + 2}", f"T{3 * k + 1}", f"T{3 * k}"]
    cmp_ = expand("tf_cmp", f"cmp{k}", dict(VDDA="VDDA", VSSA="VSSA", X=x, VBC="VBC", V=f"V{k}"))
    trim = expand("tf_trim", f"trim{k}", dict(VDDA="VDDA", VSSA="VSSA", X=x, VBP="VBP", VCP="VCP",
                                              VBN="VBN", VCN="VCN", T2=t[0], T1=t[1], T0=t[2]))
    br = expand("tf_branch", f"br{k}", dict(VDDA="VDDA", VGP="VGP", VCP="VCP", D=x))
    ref = expand("tf_refunit", f"ref{k}", dict(VSSA="VSSA", VBN="VBN", VCN="VCN", D=x),
                 params=dict(n=5 + 2 * k))
    return dict(cmp={d["name"].split(".")[-1]: d for d in cmp_},
                trim={d["name"].split(".")[-1]: d for d in trim},
                br=br, ref={d["name"].split(".")[-1]: d for d in ref})


# --- devices -------------------------------------------------------------------------------------
# A chain is one diffusion with N gate fingers of one W and L and one gate net: contacts
# nets[0..N] between and beside them, the fingers joined by a poly bar above the diffusion to one
# gate contact right of the last contact. A kit instance with m = mult = N is a chain of N fingers
# whose contacts alternate source and drain; each finger extracts as one unit device of the
# schematic's W and L, and LVS merges them back as the kit instance they are.

X_SPACE = 0.45             # more room between a strip on node X and its neighbours' strips


def chain(inst):
    """The chain of a kit MOS instance: m fingers, contacts s, d, s, d, ..."""
    n = inst["m"]
    nets = [inst["s"] if j % 2 == 0 else inst["d"] for j in range(n + 1)]
    return dict(name=inst["name"], kind=inst["kind"], W=inst["W"], L=inst["L"], g=inst["g"],
                nets=nets)


def is_x(net):
    return net[:1] == "X"


def is_signal(net):
    """A comparator's signal node after X: stage-1 and stage-2 outputs, the inverters' nodes."""
    return net.split("_")[-1] in ("A", "S2", "Q0") or net in ("V12", "V13", "V14")


def x_room(el):
    """Extra room (before the chain, gate column offset, after it) for a chain with a strip on
    a node X or a signal node at its ends: that strip then sits 0.6 um from its neighbour
    instead of 0.15 um."""
    fast = lambda n: is_x(n) or is_signal(n)
    return (X_SPACE if fast(el["nets"][0]) else 0.0,
            X_SPACE if fast(el["nets"][-1]) or fast(el["g"]) else 0.0,
            X_SPACE if fast(el["g"]) else 0.0)


def el_width(el):
    """Room of one element in its row, the clearance to the next one included."""
    if el["kind"] == "r":
        return snap(el["L"] + 2 * RES_HEAD + 1.5)
    n = len(el["nets"]) - 1
    return snap(0.145 + n * (el["L"] + SD) + 0.805 + sum(x_room(el)))


def draw_chain(dr, el, x0, y0):
    """One chain at x0 (left edge of its room), diffusion from y0. Returns its pins:
    (net, x, y where the pin's met1 strip starts)."""
    W, L, nets = el["W"], el["L"], el["nets"]
    n = len(nets) - 1
    pre, gx, _ = x_room(el)
    x0 = snap(x0 + pre)
    pitch = L + SD
    xc = [snap(x0 + 0.145 + j * pitch) for j in range(n + 1)]
    xg = snap(xc[-1] + 0.415 + gx)
    dr.rect(DIFF, x0, y0, xc[-1] + 0.145, y0 + W)
    ybar = y0 + W + 0.17
    for i in range(n):
        gx0 = x0 + SD + i * pitch
        dr.rect(POLY, gx0, y0 - ENDCAP, gx0 + L, ybar + 0.33)
    dr.rect(POLY, x0 + SD, ybar, xg + 0.135, ybar + 0.33)
    dr.square(LICON, xg, ybar + 0.165, CT)
    dr.rect(NPC, xg - 0.185, ybar - 0.02, xg + 0.185, ybar + 0.35)
    dr.rect(LI, xg - 0.085, ybar - 0.005, xg + 0.085, ybar + 0.335)
    dr.square(MCON, xg, ybar + 0.165, CT)
    pins = [(el["g"], xg, ybar + 0.165 - 0.145)]
    cuts = centred(CT_PITCH, y0 + 0.06 + 0.085, y0 + W - 0.06 - 0.085)
    mcs = centred(MC_PITCH, cuts[0], cuts[-1])
    for net, x in zip(nets, xc):
        for yc in cuts:
            dr.square(LICON, x, yc, CT)
        dr.rect(LI, x - 0.085, cuts[0] - 0.085 - 0.08, x + 0.085, cuts[-1] + 0.085 + 0.08)
        for yc in mcs:
            dr.square(MCON, x, yc, CT)
        pins.append((net, x, mcs[0] - 0.085 - 0.06))
    return pins


RES_HEAD = 2.08            # poly beyond the body at each end: the kit cell's 2 um contact slot


def straight(inst, flip=False):
    """A res_high_po drawn straight along x, as the kit's own cell: one device of the
    schematic's w and l in the extraction. flip puts terminal a at the right end."""
    return dict(name=inst["name"], kind="r", W=inst["W"], L=inst["L"], a=inst["a"],
                c=inst["c"], flip=flip)


def res_height(el):
    return el["W"]


def draw_res(dr, el, x0, y0):
    """res_high_po along x from x0: body (POLYRES) of the schematic's l, a 2 um contact slot at
    each end (as the kit's cell), p+ implant, RPM and NPC around it. Returns its two pins."""
    w, l = el["W"], el["L"]
    x0 = snap(x0 + 0.75)
    x1 = x0 + 2 * RES_HEAD + l
    dr.rect(POLY, x0, y0, x1, y0 + w)
    dr.rect(POLYRES, x0 + RES_HEAD, y0, x0 + RES_HEAD + l, y0 + w)
    dr.rect(RPM, x0 - 0.2, y0 - 0.46, x1 + 0.2, y0 + w + 0.46)
    dr.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + w + 0.11)
    dr.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + w + 0.095)
    pins = []
    yc = y0 + w / 2
    ends = (el["a"], el["c"]) if not el.get("flip") else (el["c"], el["a"])
    for net, xa in zip(ends, (x0 + 0.08, x1 - 2.08)):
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
        self.items = []                         # (element, x)
        self.pins = []                          # (net, x, y_from, element name)

    def place(self, els, x):
        for el in els:
            self.items.append((el, x))
            x = snap(x + el_width(el))
        return x

    def extent(self):
        return (min(x for _, x in self.items),
                max(x + el_width(el) for el, x in self.items))

    def height(self):
        if self.kind == "r":
            return max(res_height(el) for el, _ in self.items)
        return max(el["W"] for el, _ in self.items) + 0.7


def draw_row(dr, row, y0, x_left, x_right):
    """Taps, implants and well of one row whose diffusions start at y0 (the devices are drawn
    by row_pins). Returns the tap rail's centre, or None for the resistor rows."""
    if row.kind == "r":
        return None
    rx0, rx1 = row.extent()
    wmax = max(el["W"] for el, _ in row.items)
    # tap rail under the row, tied at both ends to the block's edge spines
    dr.rect(TAP, rx0, y0 - 0.79, rx1, y0 - 0.37)
    for xc in centred(2 * CT_PITCH, rx0 + 0.2, rx1 - 0.2):
        dr.square(LICON, xc, y0 - 0.58, CT)
    dr.rect(LI, rx0 + 0.03, y0 - 0.665, rx1 - 0.03, y0 - 0.495)
    for xc in centred(2 * MC_PITCH, rx0 + 0.2, rx1 - 0.2):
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
            for yc in centred(2 * CT_PITCH, y0 - 0.58, y0 + wmax - 0.2):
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
    and the levels of the full-width VSSA tracks. From the row up: the comparators' signal nodes
    (A, S2, Q0, V: the shortest pin strips), a VSSA track, each X net between two VSSA tracks one
    free level away on each side (X nets whose spans are apart share a level), VDDA, then the
    other nets. Nets are packed by the left-edge rule (pins enter from below only, so any order
    of tracks is legal). A net's span covers its pins and its spine."""
    span = {}
    for net, x, _, _ in pins:
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))
    for net in span:
        if net in spine_x:
            lo, hi = span[net]
            span[net] = (min(lo, spine_x[net]), max(hi, spine_x[net]))
    tracks = {}

    def pack(nets, level):
        busy = []
        for net in sorted(nets, key=lambda n: (span[n][0], n)):
            lo, hi = span[net]
            lvl = level
            while any(l == lvl and not (hi + 1.0 < a or lo - 1.0 > b) for l, a, b in busy):
                lvl += 1
            busy.append((lvl, lo, hi))
            tracks[net] = (lvl, lo, hi)
        return max([l for l, _, _ in busy], default=level - 1) + 1

    base = pack([n for n in span if is_signal(n)], 0)
    tracks["VSSA"] = (base, None, None)
    shields = [base]
    count = {}
    for net, _, _, _ in pins:
        count[net] = count.get(net, 0) + 1
    top = base
    placed = []
    # the X net with the most pins lowest: its strips are the shortest
    for net in sorted((n for n in span if n in shield_nets), key=lambda n: (-count[n], n)):
        lo, hi = span[net]
        lvl = base + 2
        while any(l == lvl and not (hi + 1.5 < a or lo - 1.5 > b) for l, a, b in placed):
            lvl += 4
        placed.append((lvl, lo, hi))
        tracks[net] = (lvl, lo, hi)
        shields += [lvl - 2, lvl + 2]
        top = max(top, lvl + 2)
    level = top + 1
    if "VDDA" in span:
        tracks["VDDA"] = (level, None, None)
        level += 1
    pack([n for n in span if n not in shield_nets and n not in ("VSSA", "VDDA")
          and not is_signal(n)], level)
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
        """The free column nearest x; a shielded net takes two columns on each side as well
        (a free one, then its grounded spine)."""
        want = int(round((x - self.x0) / SPINE_PITCH))
        for d in range(0, 4000):
            for i in (want + d, want - d):
                if i < 1:
                    continue
                cols = (i - 2, i - 1, i, i + 1, i + 2) if shielded else (i,)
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
    """The rows with their elements placed in x. Bottom to top:
      refm0, refm1  the reference units' mirror devices (W=1 L=2, gate VBN), the three slices'
                    29 + 31 + 33 interdigitated in pairs that share a drain contact (sources on
                    VSSA between them), a dummy device (every pin on VSSA) at both ends
      br            the three PMOS branches side by side, same orientation, in the middle
      pt            the trim DACs' pfets
      n             each slice's reference cascodes (one chain, drains on X), the trim DACs'
                    nfets and the comparators' nfets
      pc            the comparators' pfets
      r1, r2        the comparators' resistors XMFB (l=54) and XRPS (l=27), straight
    Slice 12 takes the left, 13 the middle, 14 the right; each comparator's core (its devices on
    X, A, S2, Q0 and V) lines up in the n and pc rows, 12's and 14's facing 13's, which sits at
    the branches; each XMFB has its A end at its core.
    The reference cascodes sit with their slice, not interdigitated: the mirror devices set the
    currents and their matching; interdigitating the cascodes would put each X on some 200 um
    of track (doc/notes/layout-three-slices.md)."""
    per = {k: slice_devices(k) for k in SLICES}
    rows = []
    # mirror devices: pairs of units (two fingers round one drain contact) dealt out to the
    # slices by the largest remainder of their share, so that each slice's pairs spread evenly
    units = {k: per[k]["ref"]["XM"]["m"] for k in SLICES}
    pairs = {k: units[k] // 2 for k in SLICES}
    singles = [k for k in SLICES if units[k] % 2]
    total = sum(pairs.values())
    order, given = [], {k: 0 for k in SLICES}
    for p in range(total):
        k = max(SLICES, key=lambda s: ((p + 1) * pairs[s] / total - given[s], -s))
        order.append(k)
        given[k] += 1
    half = (total + 1) // 2
    mref = per[SLICES[0]]["ref"]["XM"]
    m_net = {k: per[k]["ref"]["XM"]["d"] for k in SLICES}

    def mirror_chain(name, ks):
        nets = ["VSSA"]
        for k in ks:
            nets += [m_net[k], "VSSA"]
        return dict(name=name, kind="n", W=mref["W"], L=mref["L"], g="VBN", nets=nets)

    def dummy(name):
        """A dummy mirror device: every pin on VSSA (LVS drops it as shorted)."""
        return dict(name=name, kind="n", W=mref["W"], L=mref["L"], g="VSSA", nets=["VSSA"] * 2)

    # the odd unit of each slice: one finger, at the end of a short chain (a drain contact
    # inside a chain would serve two fingers), in the middle of refm1
    odd = []
    for i in range(0, len(singles), 2):
        ks = singles[i:i + 2]
        nets = [m_net[ks[0]], "VSSA"] + ([m_net[ks[1]]] if len(ks) > 1 else [])
        odd.append(dict(name=f"ref.odd{i // 2}", kind="n", W=mref["W"], L=mref["L"], g="VBN",
                        nets=nets))
    m0 = mirror_chain("ref.m0", order[:half])
    q = order[half:]
    m1a = mirror_chain("ref.m1a", q[:len(q) // 2])
    m1b = mirror_chain("ref.m1b", q[len(q) // 2:])
    rows_m = [Row("refm0", "n"), Row("refm1", "n")]
    rows_m[0].place([dummy("ref.d0l"), m0, dummy("ref.d0r")], 0.0)
    rows_m[1].place([dummy("ref.d1l"), m1a] + odd + [m1b, dummy("ref.d1r")], 0.0)
    rows += rows_m

    # the slices' rows: element lists in order (before the X group, X group, after it)
    seg = {}
    for k in SLICES:
        c, t = per[k]["cmp"], per[k]["trim"]
        # n row: the comparator's signal nfets (core: clamp and input on X, stage 2 and the
        # inverters), the reference cascodes with the trim sink's cascodes (on X), and the rest
        # (trim drivers, holder and sink, the comparator's bias replicas)
        n_core = [chain(c[n]) for n in ("XMCN", "XMN1", "XMN2", "XMNO0", "XMNO1")]
        n_casc = [chain(per[k]["ref"]["XC"]), chain(t["XMKC"])]
        n_rest = ([chain(t[n]) for n in ("XMIN2", "XMDN2", "XMIN1", "XMDN1", "XMIN0", "XMDN0",
                                         "XMHN", "XMK")]
                  + [chain(c[n]) for n in ("XMN1P", "XMN1R", "XMCNR", "XMRN", "XMNP")])
        # pt row: the trim DAC's switches to X, then its other pfets
        pt_core = [chain(t[n]) for n in ("XMSX2", "XMSX1", "XMSX0")]
        pt_rest = [chain(t[n]) for n in ("XMSD2", "XMSD1", "XMSD0", "XMC2", "XMC1", "XMC0",
                                         "XMU2", "XMU1", "XMU0", "XMIP2", "XMDP2", "XMIP1",
                                         "XMDP1", "XMIP0", "XMDP0", "XMHP")]
        # pc row: the P clamp (on X), the stage-1 and stage-2 loads and the inverters right
        # above their nfets; then the bias pfets
        pc_core = [chain(c[n]) for n in ("XMCP", "XMPL1", "XMPL2", "XMPO0", "XMPO1")]
        pc_rest = [chain(c[n]) for n in ("XMRP", "XMPN", "XMPP", "XMCPR")]
        seg[k] = dict(n=(n_core, n_casc, n_rest), pt=(pt_core, [], pt_rest),
                      pc=(pc_core, [], pc_rest))

    def width(els):
        return sum(el_width(e) for e in els)

    def mirrored(els):
        return list(reversed(els))

    # Each slice's core (its comparator's signal devices) lines up in the n and pc rows at
    # one x, the slice's meeting point of X; slice 13's core is the block's middle, 12's and
    # 14's face it from either side (mirrored for 12), and the branches sit at 13's.
    rn, rpt, rpc = Row("n", "n"), Row("pt", "p"), Row("pc", "p")
    rowmap = dict(n=rn, pt=rpt, pc=rpc)
    a, b, c3 = SLICES
    core0 = {b: 0.0}
    nb_core, nb_casc, nb_rest = seg[b]["n"]
    b_left = core0[b] - width(nb_rest)
    b_right = core0[b] + width(nb_core) + width(nb_casc)
    core1_a = b_left - 2.0                            # right end of slice 12's core
    core0[c3] = b_right + 2.0
    for name, row in rowmap.items():
        for k in SLICES:
            core, casc, rest = seg[k][name]
            if k == a:        # everything to the left of the core's right end, mirrored
                els = rest + casc + mirrored(core)
                x0 = core1_a - width(els)
            elif k == c3:     # everything to the right of the core's left end
                els = core + casc + rest
                x0 = core0[c3]
            elif name == "n":  # 13: rest on the left, core, cascodes on the right
                els = rest + core + casc
                x0 = core0[b] - width(rest)
            else:             # 13: the rest split about the core
                h = (len(rest) + 1) // 2
                els = rest[:h] + core + casc + rest[h:]
                x0 = core0[b] - width(rest[:h])
            row.place(els, snap(x0))
    # the resistors, straight (58 um for XMFB): each XMFB's A end at its core, its X end away
    # from it (X is the less sensitive node); 12's and 14's XMFB and 13's XRPS in r1, 13's
    # XMFB and 12's and 14's XRPS in r2
    r1, r2 = Row("r1", "r"), Row("r2", "r")
    fb = {k: per[k]["cmp"]["XMFB"] for k in SLICES}
    rp = {k: per[k]["cmp"]["XRPS"] for k in SLICES}
    lf = el_width(straight(fb[a]))
    lp = el_width(straight(rp[a]))
    r1.place([straight(fb[a])], snap(core1_a - lf))
    r1.place([straight(rp[b])], snap(core0[b] + 4.0))
    r1.place([straight(fb[c3], flip=True)], snap(core0[c3]))
    r2.place([straight(rp[a])], snap(core0[b] + 3.0 - lf - 2.0 - lp))
    r2.place([straight(fb[b])], snap(core0[b] + 3.0 - lf))
    r2.place([straight(rp[c3])], snap(core0[c3]))
    # the branches: side by side in one row, same orientation, at slice 13's X group
    br = Row("br", "p")
    brs = [chain(d) for k in SLICES for d in per[k]["br"]]
    br.place(brs, snap(core0[b] - width(brs) / 2))
    # the mirror rows centred on the block
    mid = (min(r.extent()[0] for r in rowmap.values()) + max(r.extent()[1] for r in rowmap.values())) / 2
    for r in rows_m:
        x0, x1 = r.extent()
        shift = snap(mid - (x0 + x1) / 2)
        r.items = [(e, snap(x + shift)) for e, x in r.items]
    rows += [br, rpt, rn, rpc, r1, r2]
    # the whole block from x = 6
    x_min = min(r.extent()[0] for r in rows)
    for r in rows:
        r.items = [(e, snap(x - x_min + 6.0)) for e, x in r.items]
    for r in rows:
        xs = sorted((x, x + el_width(e)) for e, x in r.items)
        for (a0, a1), (b0, b1) in zip(xs, xs[1:]):
            if b0 < a1 - 1e-6:
                raise SystemExit(f"row {r.name}: elements overlap at x = {b0:.2f}")
    return rows


class Null:
    """Stands in for the drawing while the pins' x positions are found."""

    def rect(self, *a):
        pass

    def square(self, *a):
        pass


def row_pins(row, y0, dr):
    pins = []
    for el, x in row.items:
        got = draw_chain(dr, el, x, y0) if el["kind"] != "r" else draw_res(dr, el, x, y0)
        pins += [(net, xp, yp, el["name"]) for net, xp, yp in got]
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
        # at the median of the rows' medians: a row with many pins weighs as one
        meds = sorted(sorted(v)[len(v) // 2] for v in reach[net].values())
        r0, r1 = min(reach[net]), max(reach[net])
        spine_col[net] = spines.near(meds[len(meds) // 2], r0, r1, net in shield_nets)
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
            for c in (spine_col[net] - 2, spine_col[net] + 2):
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
    n_dev = sum(len(el["nets"]) - 1 if el["kind"] != "r" else 1
                for r in rows for el, _ in r.items)
    print(f"{CELL}: {x_right:.1f} x {height:.1f} um, {n_dev} fingers and resistors, {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tf_slice3.py OUTPUT.gds")
    build(sys.argv[1])
