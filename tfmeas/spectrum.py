"""Coherent spectrum of a sampled tone: SNDR, SFDR and ENOB.

The record holds a whole number of periods of the input (coherent sampling: fin = bin/N * fs, with
the bin and N coprime), so that the tone falls in one FFT bin and no window is needed. Powers are
one-sided: bins 1 .. N/2 - 1 count twice, the Nyquist bin (even N) once; DC (the mean) is left
out of everything.

    SNDR = P(signal bin) / (sum of every other bin but DC)
    SFDR = P(signal bin) / (the largest other bin but DC)
    ENOB = (SNDR - 1.76 dB) / 6.02 dB
"""

import numpy as np

from . import MeasureError
from ._check import array


def powers(x):
    """One-sided power of each bin 0 .. N/2 of a real record x (DC included, as bin 0)."""
    x = array(x, "x", 1, min_len=8)
    n = x.size
    p = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    p[1:] *= 2
    if n % 2 == 0:
        p[-1] /= 2          # the Nyquist bin has no mirror
    return p


def analyse(x, signal_bin):
    """SNDR, SFDR (dB) and ENOB (bits) of the tone in bin signal_bin of record x.

    Fails on a record that is missing, not 1-D, shorter than 8 points or not finite, a bin that is
    not an integer in 1 .. N/2 - 1, a record with nothing but DC, and a record whose largest bin
    (DC aside) is not signal_bin (a wrong bin, or no tone). Returns a dict with sndr_db, sfdr_db,
    enob, the signal's bin and the largest spur's bin.
    """
    x = array(x, "x", 1, min_len=8)
    n = x.size
    if isinstance(signal_bin, (bool, np.bool_)) or not isinstance(signal_bin, (int, np.integer)):
        raise MeasureError(f"signal_bin must be an integer, got {signal_bin!r}")
    b = int(signal_bin)
    if not 1 <= b < n / 2:
        raise MeasureError(f"signal bin {b} outside 1 .. {(n - 1) // 2} for {n} points")
    p = powers(x)
    ac = p.copy()
    ac[0] = 0.0
    total = float(np.sum(ac))
    if total <= 0.0:
        raise MeasureError("the record is constant: no tone")
    top = int(np.argmax(ac))
    if top != b:
        raise MeasureError(f"the largest tone is in bin {top}, not in the signal bin {b}")
    rest = ac.copy()
    rest[b] = 0.0
    ps, pnd = float(ac[b]), float(np.sum(rest))
    spur = int(np.argmax(rest))
    if pnd <= 0.0 or rest[spur] <= 0.0:
        raise MeasureError("no power outside the signal bin: SNDR is unbounded")
    sndr = 10 * np.log10(ps / pnd)
    sfdr = 10 * np.log10(ps / float(rest[spur]))
    return {"sndr_db": float(sndr), "sfdr_db": float(sfdr), "enob": float((sndr - 1.76) / 6.02),
            "signal_bin": b, "spur_bin": spur}
