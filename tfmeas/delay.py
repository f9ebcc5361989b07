"""Decision delay: crossing times and the t0 + q/|I_od| fit."""

import numpy as np

from . import MeasureError
from ._check import array, increasing, number


def crossing(t, v, level, t_from, rising):
    """First time after t_from (ns) at which v crosses level in the given direction.

    Rising: v goes from below level to at or above it; falling: from above to at or below.
    The signal is taken from its interpolated value at t_from, so a v already past level at
    t_from counts only after it has come back. Linear interpolation; fails if none.
    """
    t = array(t, "t", 1, min_len=2)
    increasing(t, "t")
    v = array(v, "v", 1)
    if v.size != t.size:
        raise MeasureError(f"v ({v.size} points) and t ({t.size}) differ in length")
    level, t_from = number(level, "level"), number(t_from, "t_from")
    if not isinstance(rising, (bool, np.bool_)):
        raise MeasureError(f"rising must be True or False, got {rising!r}")
    if t_from < t[0] or t_from >= t[-1]:
        raise MeasureError(f"t_from {t_from} ns outside the transient {t[0]} .. {t[-1]} ns")
    i0 = int(np.searchsorted(t, t_from, side="right"))
    ts = np.concatenate(([t_from], t[i0:]))
    vs = np.concatenate(([np.interp(t_from, t, v)], v[i0:]))
    s = vs - level if rising else level - vs
    hit = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if hit.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                           f"after {t_from} ns")
    i = hit[0]
    return float(ts[i] + (0 - s[i]) * (ts[i + 1] - ts[i]) / (s[i + 1] - s[i]))


def fit_t0_q(overdrive_ua, delay_ns):
    """Least-squares fit of delay = t0 + q/|overdrive|; returns (t0 ns, q uA*ns, rms error ns).

    Needs >= 3 points, no zero overdrive, and >= 2 distinct |overdrive|.
    """
    od = array(overdrive_ua, "overdrive_ua", 1, min_len=3)
    d = array(delay_ns, "delay_ns", 1, min_len=3)
    if od.size != d.size:
        raise MeasureError(f"overdrive_ua ({od.size}) and delay_ns ({d.size}) differ in length")
    a = np.abs(od)
    if np.any(a == 0):
        raise MeasureError("zero overdrive: the delay model t0 + q/|I_od| is infinite there")
    if np.unique(a).size < 2:
        raise MeasureError("fit_t0_q needs at least 2 distinct |overdrive| values")
    x = 1.0 / a
    A = np.column_stack((np.ones_like(x), x))
    (t0, q), *_ = np.linalg.lstsq(A, d, rcond=None)
    rms = float(np.sqrt(np.mean((d - (t0 + q * x)) ** 2)))
    return float(t0), float(q), rms


def law(overdrive_ua, t0_ns, q_uans):
    """Delay of the model's law for a step: t0 + q/|overdrive| (ns), for each overdrive (uA).

    Fails on a zero overdrive (the law is infinite there), a negative q or a garbled input.
    """
    if overdrive_ua is None:
        raise MeasureError("overdrive_ua: missing")
    od = array(np.atleast_1d(overdrive_ua), "overdrive_ua", 1)
    t0, q = number(t0_ns, "t0_ns"), number(q_uans, "q_uans")
    if q < 0:
        raise MeasureError(f"q must not be negative, got {q}")
    if np.any(od == 0):
        raise MeasureError("zero overdrive: the delay model t0 + q/|I_od| is infinite there")
    return t0 + q / np.abs(od)
