"""Plans of the non-uniform DC sweeps of IIN that find the comparator thresholds.

A sweep runs an index s = 0, 1, 2, ... N (up or down); IIN(s) is piecewise linear in s: `coarse`
uA a step between windows, `fine` uA a step inside them, and `medium` uA a step over a taper of
`lead` uA on either side of each window. A window is an IIN interval (uA) where a threshold is
expected; the bench puts one around each slice's threshold, so a crossing found inside a window
is bracketed by two points `fine` apart, and linear interpolation between them is within fine/2
of the crossing.

Why the tapers (the benches now sweep with no taper, lead = 0: 0.24 uA between 0.08 uA windows,
doc/notes/ci-sweep-cost.md): ngspice predicts each point of a DC sweep by repeating the last step, and where
the step size jumps (a coarse step before a window, or a coarse step after fine ones) Newton often
failed from that prediction and fell back to gmin stepping, about 100 times the cost of a point.
A step that changes by 2.5 to 5 times did not.

The bench's source makes

    IIN(s) = lo + coarse*s + sum_j [ (medium - coarse) * max(0, s - l_j)
                                   + (fine - medium) * max(0, s - a_j)
                                   + (medium - fine) * max(0, s - b_j)
                                   + (coarse - medium) * max(0, s - o_j) ]

with l_j, a_j, b_j, o_j the taper's start, the window's edges and the taper's end in s; `plan`
gives them and the IIN of every point.
"""

import math

import numpy as np

from . import MeasureError
from ._check import number


def merge_windows(windows, lo, hi, lead=0.0):
    """Windows (a, b) in uA clipped to [lo, hi], sorted, overlapping or touching ones merged.
    (lead is checked only: tapers of neighbouring windows may meet; plan shares the medium
    steps between them.) Fails on a window with b <= a or a
    non-numeric edge; drops a window wholly outside [lo, hi]."""
    lo, hi, lead = number(lo, "lo"), number(hi, "hi"), number(lead, "lead")
    if hi <= lo:
        raise MeasureError(f"sweep: hi {hi} must be above lo {lo}")
    if lead < 0:
        raise MeasureError(f"sweep: negative lead-in {lead}")
    ws = []
    for w in windows:
        try:
            a, b = w
        except (TypeError, ValueError):
            raise MeasureError(f"window {w!r}: expected a pair (a, b)") from None
        a, b = number(a, "window start"), number(b, "window end")
        if b <= a:
            raise MeasureError(f"window ({a}, {b}): end not above start")
        a, b = max(a, lo), min(b, hi)
        if b > a:
            ws.append((a, b))
    ws.sort()
    out = []
    for a, b in ws:
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def plan(windows, lo, hi, coarse, fine, medium=None, lead=0.0):
    """The sweep through [lo, hi] (uA) with the given windows.

    Returns (edges, iin): edges, a list of (l_j, a_j, b_j, o_j) in the index s (taper start,
    window start and end, taper end of the merged windows, in order); iin, the IIN of every point
    s = 0..N, where N is the first integer with IIN(N) >= hi. Tapers stop at the range's ends and
    where the next window's taper begins. Fails unless 0 < fine <= medium <= coarse (medium
    defaults to fine, and is unused without tapers).
    """
    coarse, fine = number(coarse, "coarse"), number(fine, "fine")
    medium = fine if medium is None else number(medium, "medium")
    if not 0 < fine <= medium <= coarse:
        raise MeasureError(f"sweep: need 0 < fine ({fine}) <= medium ({medium}) <= coarse "
                           f"({coarse})")
    ws = merge_windows(windows, lo, hi, lead)
    edges, s, x = [], 0.0, float(lo)
    for j, (a, b) in enumerate(ws):
        start = max(a - lead, x)
        sl = s + (start - x) / coarse
        sa = sl + (a - start) / medium
        sb = sa + (b - a) / fine
        nxt = ws[j + 1][0] if j + 1 < len(ws) else hi
        end = min(b + lead, (b + nxt) / 2 if j + 1 < len(ws) else hi)
        so = sb + (end - b) / medium
        edges.append((sl, sa, sb, so))
        s, x = so, end
    s_end = s + (hi - x) / coarse
    n = int(math.ceil(s_end - 1e-9))
    return edges, iin_at(np.arange(n + 1, dtype=float), lo, coarse, fine, medium, edges)


def iin_at(s, lo, coarse, fine, medium, edges):
    """IIN (uA) at index values s, by the source's formula (module docstring)."""
    s = np.asarray(s, dtype=float)
    out = lo + coarse * s
    for sl, sa, sb, so in edges:
        out = (out + (medium - coarse) * np.maximum(0.0, s - sl)
               + (fine - medium) * np.maximum(0.0, s - sa)
               + (medium - fine) * np.maximum(0.0, s - sb)
               + (coarse - medium) * np.maximum(0.0, s - so))
    return out
