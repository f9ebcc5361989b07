#!/usr/bin/env python3
"""Turn Yosys's cell-level Verilog netlist into a transistor-level SPICE subcircuit.

    python3 tools/netlist_to_spice.py build/logic/tf_logic.v build/logic/tf_logic.spice \
        [--cells FILE] [--ports "VDDD VSSD CLK RST_N V14 ... T1 T0"]

Input: the netlist that `write_verilog -noattr` writes after mapping to sky130_fd_sc_hd (one
flat module, named pin connections). Output: one .subckt named after the module, ports
VDDD VSSD then the module's ports (in the --ports order if given, else as the netlist declares
them), buses MSB first as NAME<bit> (V[14] is V14),
each kit cell an X instance with its pins in the order of the kit's own .subckt line, VPWR/VPB on
VDDD and VGND/VNB on VSSD; then a copy of only the kit cells used, taken from the kit's
standard-cell SPICE (--cells, default
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).

The pins are matched by name, not by position: Yosys's write_spice lists the pins of a Liberty
black box in its own order (B C Y A_N for nand3b), not in the order of the kit's .subckt.

Fails (exit 1, message on stderr) on a missing file, a cell the kit file lacks, a pin the kit
cell lacks or leaves unconnected, a construct it does not read, or ports other than --ports.
"""

import argparse
import os
import re
import sys

POWER = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
KIT_REL = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class ConvertError(Exception):
    pass


def read_text(path, what):
    if not os.path.isfile(path):
        raise ConvertError(f"{what} not found: {path}")
    with open(path) as f:
        text = f.read()
    if not text.strip():
        raise ConvertError(f"{what} is empty: {path}")
    return text


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def parse_verilog(text):
    """Return (module name, ports [(name, msb, lsb or None)], instances, assigns)."""
    text = strip_comments(text)
    mods = re.findall(r"\bmodule\s+(" + IDENT + r")", text)
    if len(mods) != 1:
        raise ConvertError(f"expected one flat module in the netlist, found {len(mods)}")
    m = re.search(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not m:
        raise ConvertError("cannot read the module header")
    name, header, body = m.group(1), m.group(2), m.group(3)
    order = [p.strip() for p in header.split(",") if p.strip()]

    ranges = {}
    dirs = {}
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    instances = []
    assigns = []
    for s in stmts:
        d = re.match(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(" + IDENT + r")$", s)
        if d:
            kind, msb, lsb, sig = d.groups()
            if kind != "wire":
                dirs[sig] = kind
                ranges[sig] = (int(msb), int(lsb)) if msb is not None else None
            continue
        a = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", s, re.S)
        if a:
            assigns.append((a.group(1).strip(), a.group(2).strip()))
            continue
        c = re.match(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", s, re.S)
        if c:
            cell, inst, conns = c.groups()
            pins = {}
            for pm in re.finditer(r"\.(" + IDENT + r")\s*\(\s*([^()]*?)\s*\)", conns):
                if pm.group(2) == "":
                    raise ConvertError(f"{inst} ({cell}): pin {pm.group(1)} left open")
                pins[pm.group(1)] = pm.group(2)
            if not pins:
                raise ConvertError(f"{inst} ({cell}): no named pin connections")
            instances.append((cell, inst, pins))
            continue
        raise ConvertError(f"netlist statement not understood: {s[:80]!r}")

    ports = []
    for p in order:
        if p not in dirs:
            raise ConvertError(f"port {p} has no direction declaration")
        r = ranges[p]
        ports.append((p, r[0], r[1]) if r else (p, None, None))
    return name, ports, instances, assigns


def bits_of(ref, widths):
    """Expand a net reference (x, x[3], x[3:0], {a, b}, constants) to a list of bit names."""
    ref = ref.strip()
    if ref.startswith("{") and ref.endswith("}"):
        out = []
        for part in split_top(ref[1:-1]):
            out += bits_of(part, widths)
        return out
    k = re.match(r"(\d+)'([bh])([0-9a-fA-FxXzZ_]+)$", ref)
    if k:
        n, base, digits = int(k.group(1)), k.group(2), k.group(3).replace("_", "")
        if re.search(r"[xXzZ]", digits):
            raise ConvertError(f"undefined constant {ref} in the netlist")
        val = int(digits, 2 if base == "b" else 16)
        return ["1'1" if (val >> i) & 1 else "1'0" for i in range(n - 1, -1, -1)]
    s = re.match(r"(" + IDENT + r")\s*\[(\d+)(?::(\d+))?\]$", ref)
    if s:
        sig, hi = s.group(1), int(s.group(2))
        lo = int(s.group(3)) if s.group(3) is not None else hi
        step = -1 if hi >= lo else 1
        return [f"{sig}[{i}]" for i in range(hi, lo + step, step)]
    if re.match(IDENT + "$", ref):
        w = widths.get(ref)
        if w is None:
            return [ref]
        hi, lo = w
        step = -1 if hi >= lo else 1
        return [f"{ref}[{i}]" for i in range(hi, lo + step, step)]
    raise ConvertError(f"net reference not understood: {ref!r}")


def split_top(s):
    parts, depth, cur = [], 0, ""
    for ch in s:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        if ch == "," and depth == 0:
            parts.append(cur)
            cur = ""
        else:
            cur += ch
    parts.append(cur)
    return [p.strip() for p in parts if p.strip()]


def wire_widths(text):
    w = {}
    for m in re.finditer(r"\b(?:input|output|inout|wire)\s+\[(\d+):(\d+)\]\s+(" + IDENT + r")\s*;",
                         strip_comments(text)):
        w[m.group(3)] = (int(m.group(1)), int(m.group(2)))
    return w


def spice_name(bit, portbits):
    """Port bits keep their name (V[14] -> V14); internal nets get a safe SPICE name."""
    if bit in portbits:
        return portbits[bit]
    if bit == "1'1":
        return "VDDD"
    if bit == "1'0":
        return "VSSD"
    n = bit.lstrip("\\")
    n = re.sub(r"\[(\d+)\]", r"_\1", n)
    n = re.sub(r"[^A-Za-z0-9_]", "_", n)
    return "n_" + n


def kit_cells(text):
    """Map cell name -> (pin list, subckt text) from the kit's standard-cell SPICE."""
    cells = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        ln = lines[i]
        if ln.lower().startswith(".subckt"):
            head = ln.split()
            j = i
            while j < len(lines) and not lines[j].lower().startswith(".ends"):
                j += 1
            if j == len(lines):
                raise ConvertError(f"kit cell {head[1]} has no .ends")
            cells[head[1]] = (head[2:], "\n".join(lines[i:j + 1]))
            i = j
        i += 1
    return cells


def wrap(head, words, width=100):
    """SPICE lines of head and words, continued with '+' lines of at most width characters."""
    lines, cur = [], head
    for w in words:
        if len(cur) + 1 + len(w) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + w
    lines.append(cur)
    return lines


def convert(vtext, ktext, vpath, kpath, expect_ports=None):
    name, ports, instances, assigns = parse_verilog(vtext)
    widths = wire_widths(vtext)

    portbits = {}
    port_list = ["VDDD", "VSSD"]
    for p, msb, lsb in ports:
        if msb is None:
            portbits[p] = p
            port_list.append(p)
        else:
            step = -1 if msb >= lsb else 1
            for i in range(msb, lsb + step, step):
                portbits[f"{p}[{i}]"] = f"{p}{i}"
                port_list.append(f"{p}{i}")
    if expect_ports is not None:
        # Yosys may write the module's ports in another order than the source: the expected
        # list sets the order, and must hold exactly the same port bits.
        if sorted(port_list) != sorted(expect_ports) or len(set(expect_ports)) != len(expect_ports):
            raise ConvertError("the netlist's ports\n  " + " ".join(port_list)
                               + "\nare not the expected\n  " + " ".join(expect_ports))
        port_list = list(expect_ports)

    # assign lhs = rhs: the two are one net. Merge them, keeping a port name where there is one.
    alias = {}

    def root(b):
        while b in alias:
            b = alias[b]
        return b

    for lhs, rhs in assigns:
        lb, rb = bits_of(lhs, widths), bits_of(rhs, widths)
        if len(lb) != len(rb):
            raise ConvertError(f"assign {lhs} = {rhs}: widths differ")
        for a, b in zip(lb, rb):
            a, b = root(a), root(b)
            if a == b:
                continue
            a_fixed = a in portbits or a.startswith("1'")
            b_fixed = b in portbits or b.startswith("1'")
            if a_fixed and b_fixed:
                raise ConvertError(f"assign joins two ports or constants ({a}, {b}): "
                                   "a SPICE subcircuit cannot short them")
            if a_fixed:
                alias[b] = a
            else:
                alias[a] = b

    kit = kit_cells(ktext)
    used = []
    out = []
    for cell, inst, pins in instances:
        if cell not in kit:
            raise ConvertError(f"cell {cell} (instance {inst}) is not in the kit file {kpath}")
        kpins = kit[cell][0]
        for p in pins:
            if p not in kpins:
                raise ConvertError(f"{inst}: pin {p} is not a pin of the kit's {cell}")
        nodes = []
        for kp in kpins:
            if kp in POWER:
                nodes.append(POWER[kp])
                continue
            if kp not in pins:
                raise ConvertError(f"{inst} ({cell}): kit pin {kp} is not connected")
            b = bits_of(pins[kp], widths)
            if len(b) != 1:
                raise ConvertError(f"{inst}: pin {kp} connected to {len(b)} bits")
            nodes.append(spice_name(root(b[0]), portbits))
        iname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst.lstrip("\\"))
        out.append(f"{iname} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)

    # A port with nothing on it means the netlist is not what was meant.
    connected = set(" ".join(out).split())
    for pb in port_list[2:]:
        if pb not in connected:
            raise ConvertError(f"port {pb} is connected to no cell")

    ntran = 0
    for c in used:
        ntran_c = sum(1 for ln in kit[c][1].splitlines() if ln[:1] in "Xx" or ln[:1] in "Mm")
        ntran += ntran_c * sum(1 for cc, _, _ in instances if cc == c)

    hdr = [
        f"* {name}: transistor netlist of the synthesised logic on sky130_fd_sc_hd.",
        "* Generated file, do not edit: written by tools/netlist_to_spice.py from",
        f"*   {vpath} (Yosys netlist) and",
        f"*   {kpath} (kit standard-cell SPICE).",
        f"* {len(instances)} cells, {ntran} transistors. VPWR/VPB on VDDD, VGND/VNB on VSSD.",
        "",
    ] + wrap(".subckt " + name, port_list)
    body = out + [f".ends {name}", "", "* Kit cells used, copied from the kit's standard-cell SPICE."]
    for c in sorted(used):
        body += ["", kit[c][1]]
    return "\n".join(hdr + body) + "\n", len(instances), ntran


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_verilog -noattr netlist")
    ap.add_argument("out", help="SPICE file to write")
    ap.add_argument("--cells", help="kit standard-cell SPICE (default under $PDK_ROOT)")
    ap.add_argument("--ports", help="expected subcircuit ports, space separated")
    a = ap.parse_args(argv)
    try:
        kpath = a.cells
        if kpath is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise ConvertError("PDK_ROOT is not set and --cells is not given")
            kpath = os.path.join(root, KIT_REL)
        vtext = read_text(a.netlist, "netlist")
        ktext = read_text(kpath, "kit standard-cell SPICE")
        text, ncell, ntran = convert(vtext, ktext, a.netlist, kpath,
                                     a.ports.split() if a.ports else None)
    except ConvertError as e:
        print(f"netlist_to_spice: error: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"netlist_to_spice: wrote {a.out}: {ncell} cells, {ntran} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
