#!/usr/bin/env python3
"""Merge parallel transistor fingers of a SPICE netlist into one kit instance each.

    python3 tools/spice_parallel.py IN.spice OUT.spice

Magic's extraction of a drawn block writes every gate finger as its own kit transistor: the
three drawn slices (tf_slice3) come out as 523 instances where their schematic has 160. ngspice
copies the kit's model cards into every instance, and in the plain mode of the command benches
(no compatibility mode) its subcircuit expansion grows faster than the instance count (measured
on this kit: 200 instances 1.3 s, 800 instances 14 s), so the fingers cost each command bench
about 18 s of parsing and a third of its device evaluations (doc/notes/extraction-finger-merge.md).

Fingers that share all four terminals are one transistor electrically. Within each subcircuit,
kit MOSFET instances (model sky130_fd_pr__nfet_* or sky130_fd_pr__pfet_*) are merged when they
have the same model, gate, bulk, the same pair of drain and source nodes in either order (the
model is symmetric in drain and source), and the same parameters apart from the junction
geometry (ad, as, pd, ps) and the copy counts (m, mult); an instance whose count or geometry is
an expression ({...} or quoted) is left as it is. The merged instance keeps the first
finger's name and orientation, carries m = the sum of the fingers' m and mult = the sum of
their mult (the kit scales one mismatch draw by 1/sqrt(l*w*mult), as for that many separate
units), and the fingers' mean junction geometry weighted by m, each finger's drain and source
junctions taken to the merged drain and source nodes they sit on, so that each node keeps its
total junction area and perimeter. Every other line is written unchanged and in its place; a merged group
stands where its first finger stood.

Fails (SpiceParallelError) on a kit MOSFET line that it can't read: not four nodes and a model,
a parameter that is not NAME=VALUE, a copy count that is not a positive number, or a
subcircuit that is not closed.
"""

import re
import sys

FET = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
GEOMETRY = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")


class SpiceParallelError(Exception):
    pass


def logical_lines(text):
    """Physical lines joined at '+' continuations, each with its first line number."""
    out, last = [], None
    for num, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and last is not None:
            last[1] += " " + line[1:].strip()     # continues the last line that is no comment
        else:
            out.append([num, line])
            if not line.lstrip().startswith("*"):
                last = out[-1]
    return out


def code_part(line):
    """The line without an inline comment ('$' or ';' after a blank)."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0]


def number(value, where):
    try:
        return float(value)
    except ValueError:
        raise SpiceParallelError(f"{where}: '{value}' is not a number") from None


def expression(value):
    return value[:1] in "{'\""


def read_fet(num, line):
    """(name, [d, g, s, b], model, {param: value}) of a kit MOSFET line, else None."""
    words = code_part(line).split()
    if not words or words[0][0] not in "xX":
        return None
    models = [w for w in words[1:] if FET.match(w)]
    if not models:
        return None
    where = f"line {num} ({words[0]})"
    model = models[0]
    if len(words) < 6 or words[5] != model or any("=" in w for w in words[1:5]):
        raise SpiceParallelError(f"{where}: a kit transistor needs four nodes then its model")
    params = {}
    for w in words[6:]:
        key, eq, value = w.partition("=")
        if not eq or not key or not value:
            raise SpiceParallelError(f"{where}: parameter '{w}' is not NAME=VALUE")
        params[key.lower()] = value
    for key in COUNTS:
        if key in params and not expression(params[key]) and number(params[key], where) <= 0:
            raise SpiceParallelError(f"{where}: {key}={params[key]} is not a positive count")
    return words[0], words[1:5], model, params


def group_key(fet, num):
    _, (d, g, s, b), model, params = fet
    if any(expression(params[k]) for k in GEOMETRY + COUNTS if k in params):
        return ("own line", num)        # a count or geometry given by an expression: kept alone
    rest = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY + COUNTS))
    return (model.lower(), tuple(sorted((d, s))), g, b, rest)


def fmt(x):
    return f"{x:.9g}"


def merged_line(fets, num):
    name, nodes, model, params = fets[0]
    where = f"line {num} ({name})"
    m = [number(f[3].get("m", "1"), where) for f in fets]
    mult = [number(f[3].get("mult", "1"), where) for f in fets]
    out = {k: v for k, v in params.items() if k not in GEOMETRY + COUNTS}
    # a finger written the other way round (its drain on the first finger's source) brings its
    # drain junction to the merged source and its source junction to the merged drain
    flip = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    for key in GEOMETRY:
        keys = [key if f[1][0] == nodes[0] else flip[key] for f in fets]
        given = [k in f[3] for k, f in zip(keys, fets)]
        if any(given) and not all(given):
            raise SpiceParallelError(f"{where}: {key} is given on some of its parallel "
                                     f"fingers and not on others")
        if all(given):
            out[key] = fmt(sum(mi * number(f[3][k], where) for mi, k, f in zip(m, keys, fets))
                           / sum(m))
    out["m"] = fmt(sum(m))
    out["mult"] = fmt(sum(mult))
    return " ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in out.items()])


def merge_parallel(text):
    """The netlist with parallel kit MOSFET fingers merged; returns (text, fingers before,
    instances after)."""
    lines = logical_lines(text)
    out, before, after = [], 0, 0
    inside = False          # within a .subckt ... .ends
    groups = {}             # key -> [fets], first line number and slot in `out`
    for num, line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise SpiceParallelError(f"line {num}: .subckt inside an open subcircuit")
            inside, groups = True, {}
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise SpiceParallelError(f"line {num}: .ends without .subckt")
            for fets, first, slot in groups.values():
                out[slot] = fets[0][4] if len(fets) == 1 else merged_line(
                    [f[:4] for f in fets], first)
                after += 1
            inside, groups = False, {}
            out.append(line)
            continue
        fet = read_fet(num, line)
        if fet is None:
            out.append(line)
            continue
        before += 1
        if not inside:              # a top-level transistor: kept as it is
            out.append(line)
            after += 1
            continue
        key = group_key(fet, num)
        if key in groups:
            groups[key][0].append(fet + (line,))
        else:
            groups[key] = ([fet + (line,)], num, len(out))
            out.append(None)
    if inside:
        raise SpiceParallelError("a subcircuit is not closed (.ends missing)")
    return "\n".join(out) + "\n", before, after


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: spice_parallel.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as f:
            text = f.read()
        merged, before, after = merge_parallel(text)
    except (OSError, SpiceParallelError) as err:
        sys.exit(f"spice_parallel: {argv[1]}: {err}")
    with open(argv[2], "w") as f:
        f.write(merged)
    print(f"spice_parallel: {before} kit transistors -> {after} instances, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
