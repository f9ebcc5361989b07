"""Linearity of the thresholds and the trim-code choice (1 LSB = 4 uA)."""

import numpy as np

from . import MeasureError, NSLICES, NCODES
from ._check import array, number


def _thresholds(th, name="th"):
    th = array(th, name, 1)
    if th.size != NSLICES:
        raise MeasureError(f"{name}: {th.size} thresholds, expected {NSLICES}")
    return th


def _lsb(lsb):
    lsb = number(lsb, "lsb")
    if lsb <= 0:
        raise MeasureError(f"lsb must be positive, got {lsb}")
    return lsb


def inl(th, lsb=4.0):
    """INL_k = th_k/lsb - (k + 0.5), k = 0..14, in LSB."""
    th, lsb = _thresholds(th), _lsb(lsb)
    return th / lsb - (np.arange(NSLICES) + 0.5)


def dnl(th, lsb=4.0):
    """DNL_k = (th_k - th_(k-1))/lsb - 1, k = 1..14 (14 values), in LSB."""
    th, lsb = _thresholds(th), _lsb(lsb)
    return np.diff(th) / lsb - 1.0


def worst(values):
    """The value of largest magnitude, sign kept (the first of equal magnitudes)."""
    a = array(values, "values", 1)
    return float(a[int(np.argmax(np.abs(a)))])


def _codes_table(tc):
    tc = array(tc, "tc", 2)
    if tc.shape != (NCODES, NSLICES):
        raise MeasureError(f"tc: shape {tc.shape}, expected ({NCODES}, {NSLICES}) (codes x slices)")
    return tc


def choose_codes(tc, lsb=4.0):
    """Per slice, the largest trim code c with tc[c][k] >= (k + 0.5)*lsb, else 0.

    tc: (8 codes x 15 slices) thresholds in uA. This is the sequencer's rule: the result leaves
    the threshold at or above the ideal one, by 0 to one trim step inside the reach.
    """
    tc, lsb = _codes_table(tc), _lsb(lsb)
    ideal = (np.arange(NSLICES) + 0.5) * lsb
    codes = np.zeros(NSLICES, dtype=int)
    for k in range(NSLICES):
        ok = np.nonzero(tc[:, k] >= ideal[k])[0]
        codes[k] = int(ok[-1]) if ok.size else 0
    return codes


def span_lsb(t0, t7, tu, lsb=4.0):
    """Smallest trim reach about the untrimmed thresholds, in LSB:
    min over slices of min(t0[k] - tu[k], tu[k] - t7[k]) / lsb, with t0 and t7 the thresholds at
    codes 0 and 7 (uA)."""
    t0, t7 = _thresholds(t0, "t0"), _thresholds(t7, "t7")
    tu, lsb = _thresholds(tu, "tu"), _lsb(lsb)
    return float(np.min(np.minimum(t0 - tu, tu - t7)) / lsb)


def search_step(codes, bit, still_low):
    """One step of the calibration sequencer's 3-bit search, for all 15 slices at once.

    codes: each slice's code so far (0..7); bit: the bit tried now (4, then 2, then 1), which
    must not be set yet in any code; still_low: for each slice, whether its comparator still read
    0 with the trial code (codes | bit) and IIN at its ideal threshold, i.e. T_k(trial) >= ideal.
    Returns the new codes: the bit kept where still_low, dropped elsewhere. Three steps from
    code 0 give the largest code with T_k(c) >= ideal (else 0) when T_k falls as c rises, the
    rule of choose_codes.
    """
    if bit not in (1, 2, 4):
        raise MeasureError(f"bit must be 4, 2 or 1, got {bit!r}")
    if codes is None or len(codes) != NSLICES or still_low is None or len(still_low) != NSLICES:
        raise MeasureError(f"codes and still_low need {NSLICES} entries each")
    out = []
    for c, low in zip(codes, still_low):
        if not (isinstance(c, (int, np.integer)) and 0 <= c < NCODES) or c & bit:
            raise MeasureError(f"code {c!r}: not 0..7, or bit {bit} already set")
        if not isinstance(low, (bool, np.bool_)):
            raise MeasureError(f"still_low must be True or False, got {low!r}")
        out.append(int(c | bit) if low else int(c))
    return out


def search(still_low_at):
    """The calibration sequencer's whole 3-bit search from code 0, for all 15 slices at once:
    for bit 4, then 2, then 1, the trial codes (codes | bit) go to still_low_at, which returns
    for each slice whether its comparator still read 0 at its trial code with IIN at its ideal
    threshold (T_k(trial) >= ideal); search_step keeps or drops the bit. Returns the 15 codes.
    How a bench answers still_low_at (a sweep read at the ideal thresholds, or thresholds it has
    found) is its own."""
    codes = [0] * NSLICES
    for bit in (4, 2, 1):
        codes = search_step(codes, bit, still_low_at([c | bit for c in codes]))
    return codes
