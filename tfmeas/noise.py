"""Input-referred noise from an ngspice .noise run.

ngspice's .noise gives, at each frequency f, the output noise density onoise (V/rtHz at the
output node) and the input-referred density inoise = onoise / |H(f)| (A/rtHz for a current
source input), H being the gain from the input source to the output. Integrating inoise over a
band that reaches past the circuit's roll-off diverges as |H| falls, so the rms input noise
within the circuit's own bandwidth is taken as the rms output noise divided by the low-frequency
gain:

    i_rms = sqrt( integral of onoise^2 df over the band ) / |H(f_lo)|,   |H(f_lo)| = onoise / inoise
    at the lowest frequency of the run.
"""

import numpy as np

from . import MeasureError
from ._check import array, increasing


def input_noise(f, onoise, inoise):
    """(i_rms, h0): rms input-referred noise over the run's band (in the unit of inoise times
    rtHz, i.e. A for A/rtHz) and the low-frequency gain |H(f_lo)| (V/A).

    f: frequencies (Hz), strictly increasing, >= 2 points, positive; onoise, inoise: the
    densities at f, positive. The integral of onoise^2 is the trapezoid rule on the run's points
    (a log-spaced run wants at least 10 points a decade). Fails on a missing, garbled, negative or
    zero input, or lengths that differ.
    """
    f = array(f, "f", 1, min_len=2)
    increasing(f, "f")
    on = array(onoise, "onoise", 1)
    inn = array(inoise, "inoise", 1)
    if on.size != f.size or inn.size != f.size:
        raise MeasureError(f"f ({f.size}), onoise ({on.size}) and inoise ({inn.size}) differ in "
                           f"length")
    if f[0] <= 0:
        raise MeasureError(f"f: frequencies must be positive, got {f[0]}")
    if np.any(on <= 0) or np.any(inn <= 0):
        raise MeasureError("onoise and inoise must be positive densities")
    h0 = float(on[0] / inn[0])
    v2 = float(np.sum((on[1:] ** 2 + on[:-1] ** 2) / 2 * np.diff(f)))
    return float(np.sqrt(v2) / h0), h0
