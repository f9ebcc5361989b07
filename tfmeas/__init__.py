"""tfmeas: measurement code of the tatflash benches (numpy only).

Units: currents in uA, times in ns, voltages in V. Every function raises MeasureError with a
clear message on a missing, garbled, NaN, non-monotonic or too-short input; none returns a
default in place of a measurement.

    tfmeas.io.read_columns          ngspice wrdata file -> array
    tfmeas.io.read_figures          a bench's printed "name = number" figures -> dict
    tfmeas.thresholds.find_thresholds   15 thresholds from a DC sweep of IIN, up or down, each
                                    a single crossing or a failure (bracketed_thresholds: with
                                    the sweep points around each)
    tfmeas.sweep                    plans of the windowed (non-uniform) threshold sweeps
    tfmeas.linearity                inl, dnl, worst, choose_codes, search_step, span_lsb
    tfmeas.staircase                codes_at, count_ok
    tfmeas.delay                    crossing, fit_t0_q, law (t0 + q/|I_od|)
    tfmeas.transfer                 flash_codes: CODE for a DC input, from the 15 thresholds
    tfmeas.spectrum                 coherent FFT of a sampled tone: SNDR, SFDR, ENOB
    tfmeas.noise                    rms input-referred noise from a .noise run
    tfmeas.startup                  values_at, judge (outputs against thresholds, undecided
                                    near one), bias_error_pct
"""


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


NSLICES = 15   # comparators in the 4-bit flash
NCODES = 8     # trim codes per comparator (3 bits)

from . import io, thresholds, linearity, staircase, delay, sweep, transfer, spectrum, noise, startup  # noqa: E402,F401,E501
