"""tools/cmp_char.py: the offset statistics of the comparator characterisation (known answers,
both orders, garbled inputs)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import cmp_char  # noqa: E402
from tfmeas import MeasureError  # noqa: E402


def _outputs(iin, th, vdd=1.8):
    # ideal comparators: steep logistic steps centred on each threshold
    return vdd / 2 * (1 + np.tanh((iin[:, None] - th[None, :]) / 0.01))


def test_known_thresholds_and_sigma():
    iin = np.arange(-4, 4.0001, 0.01)
    th = np.linspace(-1.0, 1.9, 30)
    got = cmp_char.offsets(iin, _outputs(iin, th), 0.9)
    assert np.allclose(got, th, atol=0.002)
    mean, sigma = cmp_char.stats(got)
    assert mean == pytest.approx(th.mean(), abs=0.002)
    assert sigma == pytest.approx(th.std(ddof=1), rel=0.01)
    # a factor of 2 in the spread shows as a factor of 2 in sigma
    assert cmp_char.stats(2 * got)[1] == pytest.approx(2 * sigma, rel=1e-9)


def test_order_of_comparators_and_of_sweep():
    iin = np.arange(-4, 4.0001, 0.01)
    th = np.concatenate([np.full(15, -0.5), np.full(15, 1.5)])
    up = cmp_char.offsets(iin, _outputs(iin, th), 0.9)
    rev = cmp_char.offsets(iin, _outputs(iin, th[::-1]), 0.9)
    assert np.allclose(up, th, atol=0.002) and np.allclose(rev, th[::-1], atol=0.002)
    down = cmp_char.offsets(iin[::-1], _outputs(iin, th)[::-1], 0.9)
    assert np.allclose(down, th, atol=0.002)


def test_falling_output_fails():
    # a comparator of the wrong sense (V high for a negative current) is refused, not read
    iin = np.arange(-4, 4.0001, 0.01)
    v = _outputs(iin, np.zeros(15))
    v[:, 3] = 1.8 - v[:, 3]
    with pytest.raises(MeasureError):
        cmp_char.offsets(iin, v, 0.9)


def test_garbled_inputs_fail():
    iin = np.arange(-4, 4.0001, 0.01)
    v = _outputs(iin, np.zeros(20))
    with pytest.raises(MeasureError):          # not a multiple of 15
        cmp_char.offsets(iin, v, 0.9)
    v = _outputs(iin, np.zeros(15))
    v[100, 2] = np.nan
    with pytest.raises(MeasureError):
        cmp_char.offsets(iin, v, 0.9)
    with pytest.raises(MeasureError):
        cmp_char.stats([0.1])
    with pytest.raises(MeasureError):
        cmp_char.stats([0.1, np.inf])
    with pytest.raises(MeasureError):          # never crosses
        cmp_char.offsets(iin, _outputs(iin, np.full(15, 9.0)), 0.9)
