#!/usr/bin/env python3
"""Draws tf_slice3: tatflash slices 12, 13 and 14 at a column pitch, on SKY130 layers, with gdstk.
Schematic: cells/tf_slice3.spice. Notes: doc/notes/layout-column-pitch.md.

Usage: python3 layout/tf_slice3.py build/layout/tf_slice3.gds

Devices and sizes are read from the four blocks' schematics (cells/tf_cmp.spice, tf_trim.spice,
tf_branch.spice, tf_refunit.spice). A kit instance with m = mult = N is one diffusion with N gate
fingers of its W and L, contacts alternating source and drain, the fingers joined by a poly bar
to one gate contact; LVS merges the fingers back. Poly resistors are drawn straight, upright.

Floorplan: each slice is a column COL um wide (12 left, 13, 14 right, abutted); every row holds
the same devices in each column (ROWS). Rows face each other in pairs across one routing channel
(BANDS): the lower row's pins rise to the channel, the upper row is drawn mirrored and its pins
fall to it, so the comparator's stage nodes A, S2, Q0 and V join its nfets (row n1) to its pfets
(row p1) on one short met2 track. The reference mirror devices and the trim DACs' fixed sinks
(the same unit) are interdigitated across the three columns in four rows with a dummy at each
end; each slice's reference cascodes sit in its column, their drains on a met1 bus and their
sources on a met2 bus. XMFB and XRPS stand upright in two lanes at each column's right edge.
Wiring: in a channel each net has one met2 track; a role (a net without its slice) has one level
in all three columns, the lowest that clears the strips it must (a rising strip ends below a
falling one beside it) and no other track of that level; a slice's own nets span their pins in
its column, shared nets and the mirror rows' nets the block's width. A net in more than one
channel has a met3 spine in its column near its pins; X's spine runs between two VSSA spines.
Each tap row has a met2 rail over its met1 rail, tied to the VSSA and VDDA spines at the edges.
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

G = 0.005                 # grid (um); sky130 periphery rules below
SD = 0.29                 # diffusion beyond the gate: licon 0.17 + 0.06 to the gate + 0.06 enclosure
ENDCAP = 0.13             # poly beyond diffusion (poly.8)
CT, CT_PITCH, MC_PITCH = 0.17, 0.34, 0.36
STRIP = 0.26              # met1 pin strip: via1 0.15 + 2 x 0.055
TRACK_W, TRACK_PITCH = 0.30, 0.60
SPINE_W = 0.36
V1, V2 = 0.15, 0.20
RES_HEAD = 2.08           # poly beyond the resistor body at each end: the kit cell's contact slot
COL = 26.1                # column pitch: one slice
DEV_W = 21.3              # room for devices in a column; the rest holds the resistor lanes
LANE_FB, LANE_PS = 23.0, 24.1
CH_GAP = 0.8              # a row's diffusion to its channel's first track: the gate bar and 0.3   # x of XMFB and XRPS in a column


def snap(v):
    return round(round(v / G) * G, 4)


class Drawing:
    """The top cell; rect() maps local row coordinates through `flip` (a mirror about y)."""

    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.top = self.lib.new_cell(CELL)
        self.flip, self.buses = None, []

    def rect(self, layer, x0, y0, x1, y1):
        if self.flip is not None:
            y0, y1 = 2 * self.flip - y0, 2 * self.flip - y1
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
    start = snap((lo + hi) / 2 - (n - 1) * pitch / 2)
    return [snap(start + i * pitch) for i in range(n)]


# --- schematics: the devices to draw -------------------------------------------------------------

def read_subckt(name):
    """Ports and device lines of one block's subcircuit."""
    path = os.path.join(ROOT, "cells", name + ".spice")
    joined = []
    for ln in open(path).read().splitlines():
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    ports, devs, inside = None, [], False
    for ln in joined:
        words = ln.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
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
    """The kit instances of a block by name, nets mapped to the top cell's: MOS as
    dict(kind "n"/"p", W, L, m, d, g, s), res_high_po as dict(kind "r", W, L, a, c)."""
    ports, devs = read_subckt(block)
    out = {}
    for words in devs:
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        i = words.index(model)
        kv = dict(w.split("=", 1) for w in words[i + 1:] if "=" in w)
        kv = {k: str(params[v[1:-1]]) if v.startswith("{") else v for k, v in kv.items()}
        m = int(kv.get("m", "1"))
        if int(kv.get("mult", m)) != m:
            raise SystemExit(f"{block} {words[0]}: m and mult differ")
        nets = [netmap[n] if n in ports else f"{prefix}_{n}" for n in words[1:i]]
        name = f"{prefix}.{words[0]}"
        if "nfet" in model or "pfet" in model:
            out[words[0]] = dict(name=name, kind=model[14], W=float(kv["W"]), L=float(kv["L"]),
                                 m=m, d=nets[0], g=nets[1], s=nets[2])
        elif "res_high_po" in model:
            out[words[0]] = dict(name=name, kind="r", W=float(kv["w"]), L=float(kv["l"]),
                                 a=nets[0], c=nets[1])
        else:
            raise SystemExit(f"{block} {words[0]}: no drawing for {model}")
    return out


def slice_devices(k):
    """The kit instances of slice k by block; nets named as in cells/tf_slice3.spice."""
    x, t = f"X{k}", [f"T{3 * k + b}" for b in (2, 1, 0)]
    return dict(
        cmp=expand("tf_cmp", f"cmp{k}", dict(VDDA="VDDA", VSSA="VSSA", X=x, VBC="VBC", V=f"V{k}")),
        trim=expand("tf_trim", f"trim{k}", dict(VDDA="VDDA", VSSA="VSSA", X=x, VBP="VBP",
                                                VCP="VCP", VBN="VBN", VCN="VCN",
                                                T2=t[0], T1=t[1], T0=t[2])),
        br=expand("tf_branch", f"br{k}", dict(VDDA="VDDA", VGP="VGP", VCP="VCP", D=x)),
        ref=expand("tf_refunit", f"ref{k}", dict(VSSA="VSSA", VBN="VBN", VCN="VCN", D=x),
                   params=dict(n=5 + 2 * k)))


def role(net):
    """A net's name without its slice: X12 -> X, cmp13_A -> cmp_A, T40 -> T1 (its bit)."""
    for k in SLICES:
        net = net.replace(f"cmp{k}_", "cmp_").replace(f"trim{k}_", "trim_") \
                 .replace(f"br{k}_", "br_").replace(f"ref{k}_", "ref_")
    if net[:1] in "XV" and net[1:].isdigit():
        return net[0]
    if net[:1] == "T" and net[1:].isdigit():
        return f"T{int(net[1:]) % 3}"
    return net


# --- devices -------------------------------------------------------------------------------------
# A chain: one diffusion with N gate fingers of one W and L, contacts nets[0..N] between and
# beside them, a poly bar above the diffusion to one gate contact right of the last contact.

FAST = ("X", "cmp_A", "cmp_S2", "cmp_Q0", "V")
X_SPACE = 0.45            # more room beside a strip on X or a stage node


def chain(inst, nets=None):
    n = inst["m"]
    return dict(name=inst["name"], kind=inst["kind"], W=inst["W"], L=inst["L"], g=inst["g"],
                nets=nets or [inst["s"] if j % 2 == 0 else inst["d"] for j in range(n + 1)])


def x_room(el):
    fast = lambda n: role(n) in FAST
    return (X_SPACE if fast(el["nets"][0]) else 0.0,
            X_SPACE if fast(el["nets"][-1]) or fast(el["g"]) else 0.0)


def el_width(el):
    n = len(el["nets"]) - 1
    return snap(0.145 + n * (el["L"] + SD) + 0.805 + sum(x_room(el)))


def draw_chain(dr, el, x0, y0, top):
    """One chain at x0 (left edge of its room), its diffusion ending at top (local y; y0 is the
    row's tap side). Returns pins (net, x, y where the met1 strip starts: it covers every mcon)."""
    W, L, nets = el["W"], el["L"], el["nets"]
    n = len(nets) - 1
    pre, gx = x_room(el)
    x0, yd = snap(x0 + pre), snap(top - W)
    pitch = L + SD
    xc = [snap(x0 + 0.145 + j * pitch) for j in range(n + 1)]
    xg = snap(xc[-1] + 0.415 + gx)
    dr.rect(DIFF, x0, yd, xc[-1] + 0.145, top)
    ybar = top + 0.17
    for i in range(n):
        gx0 = x0 + SD + i * pitch
        dr.rect(POLY, gx0, yd - ENDCAP, gx0 + L, ybar + 0.33)
    dr.rect(POLY, x0 + SD, ybar, xg + 0.135, ybar + 0.33)
    dr.square(LICON, xg, ybar + 0.165, CT)
    dr.rect(NPC, xg - 0.185, ybar - 0.02, xg + 0.185, ybar + 0.35)
    dr.rect(LI, xg - 0.085, ybar - 0.005, xg + 0.085, ybar + 0.335)
    dr.square(MCON, xg, ybar + 0.165, CT)
    pins = [(el["g"], xg, ybar + 0.165 - 0.145)]
    cuts = centred(CT_PITCH, yd + 0.145, top - 0.145)
    mcs = centred(MC_PITCH, cuts[0], cuts[-1])
    for net, x in zip(nets, xc):
        for yc in cuts:
            dr.square(LICON, x, yc, CT)
        dr.rect(LI, x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)
        for yc in mcs:
            dr.square(MCON, x, yc, CT)
        if net not in el.get("bus", ()):
            pins.append((net, x, mcs[0] - 0.145))
    if el.get("bus"):
        # the reference cascodes: the drains (X) on a met1 bus past the gate bar, the sources on
        # a met2 bus over the diffusion, so that no X strip runs beside a source strip
        d, s = el["bus"]
        xd = [x for net, x in zip(nets, xc) if net == d]
        xs = [x for net, x in zip(nets, xc) if net == s]
        ym = (mcs[0] + mcs[-1]) / 2
        for x in xd:
            dr.rect(M1, x - STRIP / 2, mcs[0] - 0.145, x + STRIP / 2, top + 0.46)
        dr.rect(M1, xd[0] - STRIP / 2, top + 0.2, xd[-1] + STRIP / 2, top + 0.46)
        for x in xs:
            dr.rect(M1, x - STRIP / 2, mcs[0] - 0.145, x + STRIP / 2, mcs[-1] + 0.145)
            dr.square(VIA1, x, ym, V1)
        dr.rect(M2, xs[0] - 0.16, ym - 0.16, xs[-1] + 0.16, ym + 0.16)
        pins.append((d, xd[-1], top + 0.2))
        dr.buses.append((s, xs[0], xs[-1], 2 * dr.flip - ym if dr.flip is not None else ym))
    return pins


def draw_res(dr, el, xl, y0):
    """res_high_po upright at x = xl from y0, as the kit's cell: body of the schematic's l, a
    2 um contact slot at each end. Returns its two heads: (net, bottom of its met1, top)."""
    w, l = el["W"], el["L"]
    y1 = y0 + 2 * RES_HEAD + l
    dr.rect(POLY, xl - w / 2, y0, xl + w / 2, y1)
    dr.rect(POLYRES, xl - w / 2, y0 + RES_HEAD, xl + w / 2, y0 + RES_HEAD + l)
    dr.rect(RPM, xl - w / 2 - 0.46, y0 - 0.2, xl + w / 2 + 0.46, y1 + 0.2)
    dr.rect(PSDM, xl - w / 2 - 0.11, y0 - 0.11, xl + w / 2 + 0.11, y1 + 0.11)
    dr.rect(NPC, xl - w / 2 - 0.095, y0 - 0.095, xl + w / 2 + 0.095, y1 + 0.095)
    heads = []
    for net, ya in ((el["a"], y0 + 0.08), (el["c"], y1 - 2.08)):
        dr.rect(LICON, xl - 0.095, ya, xl + 0.095, ya + 2.0)
        dr.rect(LI, xl - w / 2, ya - 0.08, xl + w / 2, ya + 2.08)
        for i in range(6):
            dr.square(MCON, xl, ya + 0.095 + i * 0.36, CT)
        dr.rect(M1, xl - 0.145, ya - 0.055, xl + 0.145, ya + 2.05)
        heads.append((net, snap(ya), snap(ya + 2.0)))
    return heads


# --- floorplan -----------------------------------------------------------------------------------
# ROWS: the devices of each row in one column, left to right (block: key "cmp", "trim", "br",
# "ref" and the device's name). BANDS: bottom to top, (row whose pins rise, row whose pins fall)
# about one channel. The four mirror rows (mir0..mir3) are the three columns' units, dealt out
# by interdigit(); c1 and c2 hold each slice's reference cascodes (two chains, drains on X).

ROWS = {
    "c1": [("ref", "XC", 1)],
    "c2": [("ref", "XC", 0), ("trim", "XMKC")],
    "n2": [("cmp", "XMN1R"), ("cmp", "XMCNR"), ("cmp", "XMCN"), ("cmp", "XMN1P")],
    "n3": [("trim", "XMIN2"), ("trim", "XMDN2"), ("trim", "XMIN1"), ("trim", "XMDN1"),
           ("trim", "XMIN0"), ("trim", "XMDN0"), ("trim", "XMHN"), ("cmp", "XMRN"),
           ("cmp", "XMNP")],
    "n1": [("cmp", "XMNO1"), ("cmp", "XMNO0"), ("cmp", "XMN2"), ("cmp", "XMN1")],
    "p1": [("cmp", "XMPO1"), ("cmp", "XMPO0"), ("cmp", "XMPL2"), ("cmp", "XMPL1")],
    "p2": [("cmp", "XMPN"), ("cmp", "XMCP"), ("cmp", "XMCPR"), ("cmp", "XMRP"), ("cmp", "XMPP")],
    "p3": [("trim", "XMIP2"), ("trim", "XMDP2"), ("trim", "XMSX2"), ("trim", "XMSD2"),
           ("trim", "XMIP1"), ("trim", "XMDP1"), ("trim", "XMSX1"), ("trim", "XMSD1"),
           ("trim", "XMIP0"), ("trim", "XMDP0"), ("trim", "XMSX0"), ("trim", "XMSD0")],
    "p4": [("trim", "XMU2"), ("trim", "XMU1"), ("trim", "XMU0")],
    "p5": [("trim", "XMHP"), ("trim", "XMC0"), ("trim", "XMC1"), ("trim", "XMC2"), ("br", "XM"),
           ("br", "XC")],
}
BANDS = [("mir0", "mir1"), ("mir2", "mir3"), ("c1", "c2"), ("n2", "n3"), ("n1", "p1"),
         ("p2", "p3"), ("p4", "p5")]
KIND = dict(mir0="n", mir1="n", mir2="n", mir3="n", c1="n", c2="n", n1="n", n2="n", n3="n",
            p1="p", p2="p", p3="p", p4="p", p5="p")
X0 = 3.0                  # left edge of column 12


class Row:
    def __init__(self, name):
        self.name, self.kind, self.items = name, KIND[name], []    # items: (element, x)

    def segments(self):
        """x ranges of the row's tap, implant and well: one per column, or the block's width."""
        if self.name.startswith("mir"):
            return [(min(x for _, x in self.items), max(x + el_width(e) for e, x in self.items))]
        segs = []
        for c in range(len(SLICES)):
            xs = [(x, x + el_width(e)) for e, x in self.items
                  if X0 + c * COL <= x < X0 + (c + 1) * COL]
            segs.append((min(a for a, _ in xs), max(b for _, b in xs)))
        return segs

    def wmax(self):
        return max(e["W"] for e, _ in self.items)


def interdigit(per):
    """The mirror rows: the reference units and the trim DACs' fixed sinks (XMK: the same W=1
    L=2 device on VBN), in pairs round a shared drain contact, the pairs dealt out by the largest
    remainder of each drain's share, one odd unit at the end of each of the first rows, and a
    dummy (every pin on VSSA) at both ends of every row."""
    ref = per[SLICES[0]]["ref"]["XM"]
    units = {}
    for k in SLICES:
        for d in (per[k]["ref"]["XM"], per[k]["trim"]["XMK"]):
            if (d["W"], d["L"], d["g"], d["s"]) != (ref["W"], ref["L"], "VBN", "VSSA"):
                raise SystemExit(f"{d['name']} is not a reference mirror unit")
            units[d["d"]] = d["m"]
    pairs = {n: u // 2 for n, u in units.items()}
    total = sum(pairs.values())
    order, given = [], {n: 0 for n in units}
    for p in range(total):
        n = max(units, key=lambda d: ((p + 1) * pairs[d] / total - given[d], d))
        order.append(n)
        given[n] += 1
    odd = [n for n in units if units[n] % 2]
    rows, cut = [], [total * r // 4 for r in range(5)]
    for r in range(4):
        nets = ["VSSA"]
        for n in order[cut[r]:cut[r + 1]]:
            nets += [n, "VSSA"]
        nets += odd[r::4]
        dummy = lambda s: dict(name=f"ref.dummy{r}{s}", kind="n", W=ref["W"], L=ref["L"],
                               g="VSSA", nets=["VSSA", "VSSA"])
        els = [dummy("l"), dict(name=f"ref.m{r}", kind="n", W=ref["W"], L=ref["L"], g="VBN",
                                nets=nets), dummy("r")]
        row = Row(f"mir{r}")
        # rows of up to 66 um from one left edge near the block's middle; the falling rows half
        # a finger over, so that no gate strip meets a contact's strip
        x = X0 + 3 * COL / 2 - 33.0 + (r % 2) * (ref["L"] + SD) / 2
        for e in els:
            row.items.append((e, snap(x)))
            x += el_width(e)
        rows.append(row)
    return rows


PAIRED = dict(n1=ROWS["p1"], p1=ROWS["n1"])


def element(per, key):
    """The chain of one device of a slice; ("ref", "XC", h): half h of the reference cascodes."""
    inst = per[key[0]][key[1]]
    if len(key) == 3:
        h = (inst["m"] + 1) // 2
        inst = dict(inst, m=h if key[2] == 0 else inst["m"] - h, name=f"{inst['name']}{key[2]}")
        return dict(chain(inst), bus=(inst["d"], inst["s"]))
    return chain(inst)


def floorplan():
    """Rows by name, each element placed; each column's elements left to right from its edge."""
    per = {k: slice_devices(k) for k in SLICES}
    rows = {r.name: r for r in interdigit(per)}
    for name, devs in ROWS.items():
        row = Row(name)
        for c, k in enumerate(SLICES):
            x = X0 + c * COL + 1.2
            if name in PAIRED:   # the stages at the column's right, near XMFB's A end
                x = X0 + c * COL + DEV_W - sum(
                    max(el_width(element(per[k], a)), el_width(element(per[k], b)))
                    for a, b in zip(devs, PAIRED[name]))
            elif name == "p5":   # the branch's drain near XMFB's X end; room for the tap column
                x = X0 + c * COL + DEV_W - 1.0 - sum(el_width(element(per[k], d)) for d in devs)
            for i, key in enumerate(devs):
                el = element(per[k], key)
                row.items.append((el, snap(x)))
                # n1 and p1: each device above its partner of the same stage
                x += max(el_width(el), el_width(element(per[k], PAIRED[name][i]))) \
                    if name in PAIRED else el_width(el)
            if x > 1e-6 + X0 + c * COL + (DEV_W if name not in ("c1", "c2") else COL - 0.6):
                raise SystemExit(f"row {name}: column {k} is {x - X0 - c * COL:.2f} um wide")
        rows[name] = row
    res = {k: (per[k]["cmp"]["XMFB"], per[k]["cmp"]["XRPS"]) for k in SLICES}
    return rows, res


def draw_row(dr, row, top):
    """Taps, implants and wells of a row whose diffusions end at local y = top (the devices are
    drawn by draw_chain). Returns the local y of its tap rail's centre."""
    wmax = row.wmax()
    y0 = top - wmax
    dev_impl, tap_impl = (NSDM, PSDM) if row.kind == "n" else (PSDM, NSDM)
    for rx0, rx1 in row.segments():
        dr.rect(TAP, rx0, y0 - 0.79, rx1, y0 - 0.37)
        for xc in centred(2 * CT_PITCH, rx0 + 0.2, rx1 - 0.2):
            dr.square(LICON, xc, y0 - 0.58, CT)
        dr.rect(LI, rx0 + 0.03, y0 - 0.665, rx1 - 0.03, y0 - 0.495)
        for xc in centred(2 * MC_PITCH, rx0 + 0.2, rx1 - 0.2):
            dr.square(MCON, xc, y0 - 0.58, CT)
        dr.rect(M1, rx0, y0 - 0.725, rx1, y0 - 0.435)
        dr.rect(dev_impl, rx0 - 0.13, y0 - 0.245, rx1 + 0.13, top + 0.13)
        dr.rect(tap_impl, rx0 - 0.13, y0 - 0.915, rx1 + 0.13, y0 - 0.245)
        wx0, wx1 = rx0, rx1
        if wmax > 10.0:
            # a tall row: a tap column at both ends too, so that no diffusion lies 15 um or more
            # from a tap (latch-up rule LU.3)
            for c0 in (rx0 - 0.92, rx1 + 0.5):
                dr.rect(TAP, c0, y0 - 0.79, c0 + 0.42, top)
                for yc in centred(2 * CT_PITCH, y0 - 0.58, top - 0.2):
                    dr.square(LICON, c0 + 0.21, yc, CT)
                    dr.square(MCON, c0 + 0.21, yc, CT)
                dr.rect(LI, c0 + 0.125, y0 - 0.665, c0 + 0.295, top - 0.03)
                dr.rect(M1, c0 + 0.065, y0 - 0.725, c0 + 0.355, top + 0.03)
            dr.rect(tap_impl, rx0 - 1.05, y0 - 0.915, rx0 - 0.13, top + 0.13)
            dr.rect(tap_impl, rx1 + 0.13, y0 - 0.915, rx1 + 1.05, top + 0.13)
            wx0, wx1 = rx0 - 1.05, rx1 + 1.05
        if row.kind == "p":
            dr.rect(NWELL, wx0 - 0.2, y0 - 0.99, wx1 + 0.2, top + 0.2)
    return y0 - 0.58


class Null:
    """Stands in for the drawing while the pins' x positions are found."""
    flip, buses = None, []

    def rect(self, *a):
        pass

    def square(self, *a):
        pass


GLOBAL = ("VSSA", "VDDA", "VBN", "VCN", "VCP", "VBP", "VBC", "VGP")


def slice_of(net):
    """The slice whose column holds a slice's own net."""
    m = re.match(r"(?:cmp|trim|br|ref)(\d+)_|[XV](\d+)$|T(\d+)$", net)
    return int(m.group(1) or m.group(2)) if not m.group(3) else int(m.group(3)) // 3


def column_of(x):
    return min(len(SLICES) - 1, max(0, int((x - X0) // COL)))


def build(out_path):
    dr = Drawing()
    rows, res = floorplan()
    width = snap(X0 + len(SLICES) * COL + 2.4)
    # 1. pins in x, by band: (net, x, y, side), side 0 = lower row, 1 = upper row, 2 = a head
    def pins_of(row):
        return [p for el, x in row.items for p in draw_chain(Null(), el, x, 0.0, 0.0)]
    bandpins = []
    for lo, hi in BANDS:
        # the supplies: one track for each row's pins (lowest and highest), so that their
        # strips never cross the other row's
        sup = lambda n, s: f"{n}.{s}" if n in ("VSSA", "VDDA") else n
        bandpins.append([(sup(n, 0), x, 0.0, 0) for n, x, _ in pins_of(rows[lo])]
                        + [(sup(n, 1), x, 0.0, 1) for n, x, _ in pins_of(rows[hi])])
    # heads anchored in a channel: XMFB's A end in the stage channel, XRPS's PR end below it
    lane = {}
    for c, k in enumerate(SLICES):
        fb, ps = res[k]
        lane[fb["name"]] = X0 + c * COL + LANE_FB
        lane[ps["name"]] = X0 + c * COL + LANE_PS
        bandpins[BANDS.index(("n1", "p1"))].append((fb["c"], lane[fb["name"]], None, 2))
        bandpins[BANDS.index(("n2", "n3"))].append((ps["c"], lane[ps["name"]], None, 2))
        bandpins[BANDS.index(("p2", "p3"))].append((ps["a"], lane[ps["name"]], None, 2))
    # 2. spines: nets in more than one channel
    where = {}
    for b, pins in enumerate(bandpins):
        for n, x, _, _ in pins:
            where.setdefault(n, {}).setdefault(b, []).append(x)
    spine_nets = sorted(n for n in where if n[:4] not in ("VSSA", "VDDA") and len(where[n]) > 1)
    spine_x, taken = {}, []          # taken: (x, net) of every met3 column
    for n in sorted(spine_nets, key=lambda n: role(n) != "X"):
        meds = sorted(sorted(v)[len(v) // 2] for v in where[n].values())
        want = meds[len(meds) // 2]         # each channel's pins weigh as one
        c0 = X0 + SLICES.index(slice_of(n)) * COL if n not in GLOBAL else 0.0
        lo, hi = (0.6, width - 0.6) if n in GLOBAL else (c0 + 0.6, c0 + DEV_W)
        bus = [(a, c) for m, a, c, _ in Null.buses if m == n]
        if bus:      # the spine lands on every bus of its net
            lo, hi = max(a for a, _ in bus) + 0.2, min(c for _, c in bus) - 0.2
            want = (lo + hi) / 2
        grid = [snap(lo + 0.8 * i) for i in range(int((hi - lo) / 0.8) + 1)]
        # X between two grounded spines 1.2 um away
        sides = (-1.2, 0.0, 1.2) if role(n) == "X" else (0.0,)
        free = [g for g in grid if all(abs(g + d - t) > 0.75 for t, _ in taken for d in sides)]
        spine_x[n] = min(free, key=lambda g: abs(g - want))
        taken += [(spine_x[n] + d, n if d == 0 else "VSSA") for d in sides]
    # 3. channel tracks: one level a role
    chans = []
    for b, pins in enumerate(bandpins):
        rk = (lambda n: n) if BANDS[b][0].startswith("mir") else role
        roles = {}
        for n, x, _, side in pins:
            roles.setdefault(rk(n), set()).add(side)
        roles.setdefault("VSSA.0", {0})
        for n in spine_x:
            if b in where.get(n, {}):
                roles.setdefault(rk(n), {0, 1})
        # a rising strip must end below a falling strip beside it: order the roles so
        after = {r: set() for r in roles}
        for n1, x1, _, s1 in pins:
            for n2, x2, _, s2 in pins:
                if s1 == 0 and s2 == 1 and rk(n1) != rk(n2) and abs(x1 - x2) < 0.45:
                    after[rk(n2)].add(rk(n1))
        side = lambda r: (-1 if r in ("VSSA.0", "VDDA.0") else 3 if r in ("VSSA.1", "VDDA.1")
                          else 0 if roles[r] == {0} else 2 if roles[r] == {1} else 1, r)
        order = []
        while len(order) < len(roles):
            ready = [r for r in roles if r not in order and after[r] <= set(order)]
            if not ready:
                raise SystemExit(f"band {BANDS[b]}: crossing strips among {after} "
                                 f"{sorted(r for r in roles if r not in order)}")
            order.append(min(ready, key=side))
        # levels: in that order, each role at the lowest level above the roles it must clear
        # whose span (within a column) does not meet another role's on that level
        rspan = {}
        for n, x, _, _ in pins + [(n, xs, 0, 0) for n, xs in spine_x.items()
                                  if b in where.get(n, {})]:
            r = rk(n)
            rel = x - X0 - column_of(x) * COL
            if n[:4] in GLOBAL or BANDS[b][0].startswith("mir"):
                rspan[r] = (-99.0, 99.0)
            lo, hi = rspan.get(r, (rel, rel))
            rspan[r] = (min(lo, rel), max(hi, rel))
        rspan.setdefault("VSSA.0", (-99.0, 99.0))
        level = {}
        for r in order:
            lv = max([level[a] + 1 for a in after[r]] + [0])
            while any(level[q] == lv and not (rspan[r][1] + 1.0 < rspan[q][0]
                                              or rspan[r][0] - 1.0 > rspan[q][1])
                      for q in level):
                lv += 1
            level[r] = lv
        span = {}
        for n, x, _, _ in pins:
            lo, hi = span.get(n, (x, x))
            span[n] = (min(lo, x), max(hi, x))
        span["VSSA.0"] = (0.0, width)
        for n, xs in spine_x.items():
            if n in span or b in where.get(n, {}):
                lo, hi = span.get(n, (xs, xs))
                span[n] = (min(lo, xs), max(hi, xs))
        chans.append(dict(level=level, span=span, n=max(level.values()) + 1, role=rk))
    # 4. the stack, bottom to top
    y, tops, rail_y = 2.0, {}, []
    for b, (lo, hi) in enumerate(BANDS):
        top_lo = snap(y + 1.0 + rows[lo].wmax())
        base = snap(top_lo + CH_GAP)
        chans[b]["base"] = base
        top_hi = snap(base + (chans[b]["n"] - 1) * TRACK_PITCH + TRACK_W + CH_GAP)
        tops[lo], tops[hi] = (top_lo, False), (top_hi, True)
        y = snap(top_hi + rows[hi].wmax() + 1.4)
    height = snap(y + 1.0)


    def track_y(b, net):
        ch = chans[b]
        return snap(ch["base"] + ch["level"][ch["role"](net)] * TRACK_PITCH + TRACK_W / 2)
    met2_ys, labelled, drain_x = [], set(), []
    # 5. rows, pins and tracks
    for b, (lo, hi) in enumerate(BANDS):
        vias = []
        for name in (lo, hi):
            top, flip = tops[name]
            row = rows[name]
            dr.flip = top if flip else None
            pins = [p for el, x in row.items for p in draw_chain(dr, el, x, 0.0, top)]
            rail = draw_row(dr, row, top)
            dr.flip = None
            rail = snap(2 * top - rail) if flip else rail
            rail_y.append(("VDDA" if row.kind == "p" else "VSSA", rail, row))
            drain_x += [(n, x) for n, x, _ in pins] if name == "p5" else []
            for n, x, yp in pins:
                n = f"{n}.{int(flip)}" if n in ("VSSA", "VDDA") else n
                yp = 2 * top - yp if flip else yp
                yt = track_y(b, n)
                dr.rect(M1, x - STRIP / 2, min(yp, yt - 0.16), x + STRIP / 2, max(yp, yt + 0.16))
                vias.append((yt, x))
        # a via a strip; two strips of one net closer than a strip's room share one via
        last = (None, -9.0)
        for yt, x in sorted(vias):
            if yt == last[0] and x - last[1] < 0.45:
                dr.rect(M1, last[1] - STRIP / 2, yt - 0.16, x + STRIP / 2, yt + 0.16)
                continue
            dr.square(VIA1, x, yt, V1)
            last = (yt, x)
        for n, (a, c) in chans[b]["span"].items():
            yt = track_y(b, n)
            if n[:4] in GLOBAL or BANDS[b][0].startswith("mir"):
                a, c = 0.0, width
            dr.rect(M2, a - 0.3, yt - TRACK_W / 2, c + 0.3, yt + TRACK_W / 2)
            met2_ys.append(yt)
            if n in PORTS and n not in spine_x and n not in labelled:
                labelled.add(n)
                dr.rect(M2PIN, a - 0.3, yt - TRACK_W / 2, c + 0.3, yt + TRACK_W / 2)
                dr.label(M2LBL, n, (a + c) / 2, yt)
    # back-to-back pfet rows: one well across the gap between their taps
    for (_, hi), (lo, _) in zip(BANDS, BANDS[1:]):
        if rows[hi].kind == rows[lo].kind == "p":
            for (a0, a1), (b0, b1) in zip(rows[hi].segments(), rows[lo].segments()):
                y_hi = tops[hi][0] + rows[hi].wmax() + 0.5
                dr.rect(NWELL, min(a0, b0) - 0.2, y_hi, max(a1, b1) + 0.2,
                        tops[lo][0] - rows[lo].wmax() - 0.5)
    # 6. tap rails: a met2 rail over every met1 rail, vias along each segment
    for net, yr, row in rail_y:
        dr.rect(M2, 0.0, yr - 0.15, width, yr + 0.15)
        met2_ys.append(yr)
        for rx0, rx1 in row.segments():
            for xv in centred(3.0, rx0 + 0.3, rx1 - 0.3):
                dr.square(VIA1, xv, yr, V1)
    # 7. resistors: the lower head on its track; XRPS's upper head by a met1 strip in its lane
    #    to PT's track, XMFB's by a met2 stub to the branch's drain
    spine_y = {n: [track_y(b, n) for b in where.get(n, {})] for n in spine_x}
    for n, _, _, yb in dr.buses:
        spine_y[n].append(snap(yb))
    for c, k in enumerate(SLICES):
        fb, ps = res[k]
        for el, band in ((fb, ("n1", "p1")), (ps, ("n2", "n3"))):
            xl = lane[el["name"]]
            ya = track_y(BANDS.index(band), el["c"])
            net, h0, h1 = draw_res(dr, dict(el, a=el["c"], c=el["a"]), xl, snap(ya - 1.08))[1]
            dr.square(VIA1, xl, ya, V1)
            if el is ps:
                yt = track_y(BANDS.index(("p2", "p3")), net)
                dr.rect(M1, xl - 0.145, min(h0, yt - 0.16), xl + 0.145, max(h1, yt + 0.16))
                dr.square(VIA1, xl, yt, V1)
                continue
            free = [snap(h0 + 0.2 + 0.05 * i) for i in range(33)
                    if all(abs(h0 + 0.2 + 0.05 * i - m) > 0.6 for m in met2_ys)]
            if not free:
                raise SystemExit(f"{el['name']}: no room for a stub at its head {h0}..{h1}")
            # to the branch cascode's drain strip (X, the whole height of the device)
            ys = free[len(free) // 2]
            xs = max(x for n, x in drain_x if n == net)
            for xv in (xl, xs):
                dr.square(VIA1, xv, ys, V1)
            dr.rect(M2, min(xl, xs) - 0.25, ys - 0.16, max(xl, xs) + 0.25, ys + 0.16)
            met2_ys.append(ys)
    # 8. spines, with a via to their net's track in every channel; X between two VSSA spines
    for n, xs in spine_x.items():
        y0, y1 = min(spine_y[n]) - 0.3, max(spine_y[n]) + 0.3
        dr.rect(M3, xs - SPINE_W / 2, y0, xs + SPINE_W / 2, y1)
        for yv in spine_y[n]:
            dr.square(VIA2, xs, yv, V2)
        if n in PORTS:
            dr.rect(M3PIN, xs - SPINE_W / 2, y0, xs + SPINE_W / 2, y1)
            dr.label(M3LBL, n, xs, (y0 + y1) / 2)
        if role(n) == "X":
            vss = [track_y(b, v) for b in range(len(BANDS)) for v in ("VSSA.0", "VSSA.1")
                   if v in chans[b]["level"]]
            for xg in (xs - 1.2, xs + 1.2):
                dr.rect(M3, xg - SPINE_W / 2, y0 - 0.3, xg + SPINE_W / 2, y1 + 0.3)
                for yv in vss:
                    if y0 - 0.3 < yv < y1 + 0.3:
                        dr.square(VIA2, xg, yv, V2)
    # 9. edge spines: VSSA and VDDA to their tracks and tap rails
    for net, xs in (("VSSA", 0.6), ("VDDA", 1.4), ("VDDA", width - 1.4), ("VSSA", width - 0.6)):
        dr.rect(M3, xs - SPINE_W / 2, 0.0, xs + SPINE_W / 2, height)
        if xs < 2:
            dr.rect(M3PIN, xs - SPINE_W / 2, 0.0, xs + SPINE_W / 2, height)
            dr.label(M3LBL, net, xs, height / 2)
        for b in range(len(BANDS)):
            for v in (net + ".0", net + ".1"):
                if v in chans[b]["level"]:
                    dr.square(VIA2, xs, track_y(b, v), V2)
        for rnet, yr, _ in rail_y:
            if rnet == net:
                dr.square(VIA2, xs, yr, V2)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    dr.lib.write_gds(out_path)
    n_dev = sum(len(el["nets"]) - 1 for r in rows.values() for el, _ in r.items)
    print(f"{CELL}: {width:.1f} x {height:.1f} um, {n_dev} fingers and 6 resistors, {out_path}")


PORTS = (["VDDA", "VSSA", "VGP", "VCP", "VBN", "VCN", "VBP", "VBC"]
         + [f"T{i}" for i in range(44, 35, -1)] + [f"V{k}" for k in (14, 13, 12)])

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tf_slice3.py OUTPUT.gds")
    build(sys.argv[1])
