"""Comparator thresholds from a DC sweep of IIN.

A threshold is a single crossing in the sweep's direction (design review R19): each output must
be below the decision level at the sweep's low-IIN end, at or above it at the high-IIN end, and
cross it exactly once between. An output that rises, falls back and rises again (a comparator
that went into a second DC state and left it, as in the ff, -10 C delay run whose first crossing
read -5.96 uA for slices 2 to 14) is refused with the slice named, never read as its first or
last crossing.
"""

import numpy as np

from . import MeasureError, NSLICES
from ._check import array, number


def find_thresholds(iin, v, vth):
    """The 15 values of IIN (uA) at which each comparator output crosses vth, once.

    iin: the sweep's IIN (1-D, >= 2 points), in the order swept: strictly increasing (an upward
    sweep) or strictly decreasing (a downward one); v: (points x 15) outputs V[0..14] in the same
    order; vth: decision level (V). Linear interpolation between the two sweep points around the
    crossing. Fails if a slice is at or above vth at the low-IIN end, never reaches it, or
    crosses it more than once.
    """
    return bracketed_thresholds(iin, v, vth)[0]


def bracketed_thresholds(iin, v, vth):
    """As find_thresholds, and also the sweep points around each crossing.

    Returns (th, below, above): th the 15 interpolated thresholds; below and above the IIN of
    the last point under vth and the first point at or over it (below < above whatever the
    sweep's direction). above - below bounds the error of th: a bench that needs th within d of
    the crossing checks above - below <= 2 d.
    """
    iin = array(iin, "iin", 1, min_len=2)
    v = array(v, "v", 2)
    vth = number(vth, "vth")
    if v.shape != (iin.size, NSLICES):
        raise MeasureError(f"v: shape {v.shape}, expected ({iin.size}, {NSLICES})")
    d = np.diff(iin)
    if np.all(d > 0):
        sweep = "upward"
    elif np.all(d < 0):
        sweep = "downward"
        iin, v = iin[::-1], v[::-1]     # read from the low-IIN end; the crossings are the same
    else:
        i = int(np.argmax(d * np.sign(d[0]) <= 0))     # the first step against the first
        raise MeasureError(f"iin: neither strictly increasing nor strictly decreasing at index "
                           f"{i + 1} ({iin[i]!r} then {iin[i + 1]!r})")
    th, below, above = np.empty(NSLICES), np.empty(NSLICES), np.empty(NSLICES)
    for k in range(NSLICES):
        y = v[:, k]
        hi = y >= vth
        if hi[0]:
            raise MeasureError(f"slice {k}: output {y[0]:.4g} V at the sweep's low end "
                               f"({iin[0]:.4g} uA) is already at or above {vth:.4g} V")
        flips = np.nonzero(hi[1:] != hi[:-1])[0]       # a crossing between i and i + 1
        if flips.size == 0:
            raise MeasureError(f"slice {k}: no upward crossing of {vth:.4g} V in "
                               f"{iin[0]:.4g} .. {iin[-1]:.4g} uA")
        if flips.size > 1:
            at = ", ".join(f"{'up' if hi[i + 1] else 'down'} near {iin[i + 1]:.4g} uA"
                           for i in flips[:6])
            raise MeasureError(f"slice {k}: output crosses {vth:.4g} V {flips.size} times in "
                               f"the {sweep} sweep ({at}): a threshold is a single crossing")
        i = flips[0] + 1
        th[k] = iin[i - 1] + (vth - y[i - 1]) * (iin[i] - iin[i - 1]) / (y[i] - y[i - 1])
        below[k], above[k] = iin[i - 1], iin[i]
    return th, below, above
