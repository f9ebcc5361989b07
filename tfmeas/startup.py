"""Reading the start-up bench: comparator outputs at read times, judged against thresholds, and
the bias currents' error.

An output V[k] reads 1 when above the decision level vth, and it should read 1 exactly when IIN
lies above the threshold that it is judged against: the slice's own threshold (found by a DC
sweep of the same circuit and sample) or the ideal one, (k + 0.5) LSB. A level that lies within
`guard` uA of a threshold cannot be judged (the threshold is known only within its sweep's
bracket, and a transient read near the threshold has no overdrive to settle with): it fails,
never counts as right or wrong.
"""

import numpy as np

from . import MeasureError, NSLICES
from ._check import array, increasing, number


def values_at(t, v, t_read):
    """Each column of v linearly interpolated at each read time.

    t: transient time (strictly increasing, >= 2 points); v: (points x n) values in the same
    rows; t_read: read times, each inside t. Returns a (reads x n) array.
    """
    t = array(t, "t", 1, min_len=2)
    increasing(t, "t")
    v = array(v, "v", 2)
    if v.shape[0] != t.size:
        raise MeasureError(f"v: {v.shape[0]} rows, t has {t.size}")
    tr = array(np.atleast_1d(t_read), "t_read", 1)
    out = np.empty((tr.size, v.shape[1]))
    for j, tj in enumerate(tr):
        if tj < t[0] or tj > t[-1]:
            raise MeasureError(f"read time {tj:.6g} outside the transient {t[0]:.6g} .. "
                               f"{t[-1]:.6g}")
        out[j] = [np.interp(tj, t, v[:, c]) for c in range(v.shape[1])]
    return out


def judge(v, iin, th, vth, guard):
    """The 15 outputs at one IIN level against thresholds th.

    v: the 15 outputs V[0..14] (V); iin: the level (uA); th: the 15 thresholds (uA); vth: the
    decision level (V, > 0); guard: the nearest that iin may lie to a threshold (uA, >= 0).
    Returns (wrong, margin): wrong, the slices whose output disagrees with IIN (V[k] > vth
    while IIN <= th[k], or the reverse); margin, the smallest (V[k] - vth) toward the level
    that slice k should read, over the 15 (negative where an output is wrong). Fails if iin
    lies within guard of a threshold.
    """
    v = array(v, "v", 1)
    th = array(th, "th", 1)
    if v.size != NSLICES or th.size != NSLICES:
        raise MeasureError(f"v and th: {v.size} and {th.size} values, expected {NSLICES} each")
    iin, vth, guard = number(iin, "iin"), number(vth, "vth"), number(guard, "guard")
    if vth <= 0 or guard < 0:
        raise MeasureError(f"vth must be positive and guard not negative ({vth}, {guard})")
    near = [k for k in range(NSLICES) if abs(iin - th[k]) <= guard]
    if near:
        raise MeasureError(f"IIN {iin:g} uA lies within {guard:g} uA of the threshold of "
                           f"slice(s) {near} ({', '.join(f'{th[k]:.4g}' for k in near)} uA): "
                           f"undecided")
    want = iin > th
    toward = np.where(want, v - vth, vth - v)
    wrong = [k for k in range(NSLICES) if toward[k] < 0]
    return wrong, float(np.min(toward))


def bias_error_pct(current, design):
    """Largest |I / I_design - 1| x 100 over the currents and their design values (uA, each
    design value positive), and the index of the current that sets it."""
    i = array(current, "current", 1)
    d = array(design, "design", 1)
    if i.size != d.size:
        raise MeasureError(f"current ({i.size}) and design ({d.size}) differ in length")
    if np.any(d <= 0):
        raise MeasureError("design currents must be positive")
    err = np.abs(i / d - 1) * 100
    j = int(np.argmax(err))
    return float(err[j]), j
