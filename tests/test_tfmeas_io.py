"""tfmeas.io.read_columns: known file, and missing, empty or garbled input."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.io import read_columns


def write(tmp_path, text):
    p = tmp_path / "w.dat"
    p.write_text(text)
    return str(p)


def test_reads_wrdata_columns(tmp_path):
    # the layout ngspice wrdata writes: scale before each vector, leading spaces, e-notation
    p = write(tmp_path, " 0.00000000e+00  1.0e-01  0.00000000e+00 -2.5e+00 \n"
                        " 1.00000000e-09  2.0e-01  1.00000000e-09  3.5e+00 \n")
    a = read_columns(p, 4)
    assert a.shape == (2, 4)
    assert np.array_equal(a, [[0.0, 0.1, 0.0, -2.5], [1e-9, 0.2, 1e-9, 3.5]])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_columns(str(tmp_path / "nothing.dat"), 2)


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="no data"):
        read_columns(write(tmp_path, "\n  \n"), 2)


def test_short_row(tmp_path):
    with pytest.raises(MeasureError, match=r":2: 1 columns"):
        read_columns(write(tmp_path, "0 1\n2\n"), 2)


def test_garbled_row(tmp_path):
    with pytest.raises(MeasureError, match=r":2: not a row of numbers"):
        read_columns(write(tmp_path, "0 1\n2 x3\n"), 2)


def test_header_line_refused(tmp_path):
    with pytest.raises(MeasureError, match=":1:"):
        read_columns(write(tmp_path, "time v(x)\n0 1\n"), 2)


def test_nan_refused(tmp_path):
    with pytest.raises(MeasureError, match="NaN"):
        read_columns(write(tmp_path, "0 1\n1 nan\n"), 2)


def test_read_figures_known_log(tmp_path):
    from tfmeas.io import read_figures
    p = write(tmp_path, "ngspice 12 -> echo done\nfound = 79\n"
                        "th_raw_ua_0 = 2.4000\ncode_0 = 3\nnote: a message\nq_up_7 = -1.5e-1\n")
    f = read_figures(p)
    assert f == {"found": 79.0, "th_raw_ua_0": 2.4, "code_0": 3.0, "q_up_7": -0.15}


def test_read_figures_bad_input(tmp_path):
    from tfmeas.io import read_figures
    with pytest.raises(MeasureError, match="not found"):
        read_figures(str(tmp_path / "none.log"))
    with pytest.raises(MeasureError, match="no figure"):
        read_figures(write(tmp_path, "only words here\n"))
    with pytest.raises(MeasureError, match=":2: garbled"):
        read_figures(write(tmp_path, "a = 1\nb = 2 uA\n"))
    with pytest.raises(MeasureError, match=":1: garbled"):
        read_figures(write(tmp_path, "b = nan\n"))
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures(write(tmp_path, "a = 1\na = 2\n"))
    # the same value twice is one figure
    assert read_figures(write(tmp_path, "a = 1\na = 1.0\n")) == {"a": 1.0}
