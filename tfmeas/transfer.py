"""Static transfer function of the flash: the output code for a DC input, from the thresholds."""

import numpy as np

from . import MeasureError, NSLICES
from ._check import array


def flash_codes(iin_ua, th_ua):
    """CODE that tf_convert gives for each static input current, from the 15 slice thresholds.

    Comparator k reads V[k] = 1 when IIN is above th_ua[k]. tf_convert's bubble terms are
    X(N) = V(N) & V(N-1) & !V(N+1) with V(-1) = 1 and V(15) = 0, and the highest set X(N) gives
    CODE = N + 1 (none set: 0). Thresholds in rising order give the count of thresholds below
    IIN; thresholds out of order give what the logic would give, bubbles and all.

    iin_ua: 1-D input currents (uA); th_ua: 15 thresholds (uA). Returns an int array.
    """
    if iin_ua is None:
        raise MeasureError("iin_ua: missing")
    iin = array(np.atleast_1d(iin_ua), "iin_ua", 1)
    th = array(th_ua, "th_ua", 1)
    if th.size != NSLICES:
        raise MeasureError(f"th_ua: {th.size} thresholds, expected {NSLICES}")
    v = iin[:, None] > th[None, :]                                   # (points, 15)
    below = np.concatenate((np.ones((iin.size, 1), bool), v[:, :-1]), axis=1)   # V(N-1)
    above = np.concatenate((v[:, 1:], np.zeros((iin.size, 1), bool)), axis=1)   # V(N+1)
    x = v & below & ~above
    top = np.where(x.any(axis=1), NSLICES - 1 - np.argmax(x[:, ::-1], axis=1), -1)
    return (top + 1).astype(int)
