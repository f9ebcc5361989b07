"""Reading ngspice output and the figures that a bench prints."""

import math
import os
import re

import numpy as np

from . import MeasureError


def read_columns(path, ncols):
    """Read an ngspice `wrdata` file into a (rows x ncols) float array.

    wrdata writes whitespace-separated columns of floats (by default a scale column before each
    vector: `wrdata f v(a) v(b)` gives t a t b, so ncols = 4). Blank lines are skipped; every
    other row must hold exactly ncols finite floats. No header line is accepted (do not set
    wr_vecnames). Fails on a missing or empty file or a garbled row, giving its line number.
    """
    if not isinstance(ncols, int) or ncols < 1:
        raise MeasureError(f"read_columns: ncols must be a positive integer, got {ncols!r}")
    if not os.path.isfile(path):
        raise MeasureError(f"read_columns: file not found: {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise MeasureError(f"{path}:{n}: {len(fields)} columns, expected {ncols}")
            try:
                vals = [float(s) for s in fields]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a row of numbers: {line.strip()[:60]!r}") from None
            if not all(np.isfinite(vals)):
                raise MeasureError(f"{path}:{n}: NaN or infinite value")
            rows.append(vals)
    if not rows:
        raise MeasureError(f"read_columns: no data in {path}")
    return np.array(rows, dtype=float)


_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_figures(path):
    """The figures that a bench printed, as {name: float}, from its log (a run's command.log).

    A figure is a line "name = number"; other lines (ngspice's echo, messages) are skipped, but a
    line that starts "name = " and does not end in one finite number is garbled and fails, and so
    does a name printed twice with different values, a missing file or a log with no figure.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"read_figures: file not found: {path}")
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not re.match(r"^[A-Za-z_][A-Za-z0-9_]* = ", line):
                continue
            m = _FIGURE.match(line)
            try:
                value = float(m.group(2)) if m else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{path}:{n}: garbled figure: {line[:60]!r}")
            name = m.group(1)
            if name in out and out[name] != value:
                raise MeasureError(f"{path}:{n}: {name} printed twice ({out[name]} and {value})")
            out[name] = value
    if not out:
        raise MeasureError(f"read_figures: no figure in {path}")
    return out
