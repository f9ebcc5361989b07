"""tfmeas.delay: crossings by direction, and the t0 + q/|I_od| fit."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.delay import crossing, fit_t0_q


def pulse():
    """0 V until 10 ns, rises to 1.8 V at 12 ns, held, falls to 0 V from 20 to 24 ns."""
    t = np.array([0.0, 10.0, 12.0, 20.0, 24.0, 30.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return t, v


def test_rising_and_falling_are_told_apart():
    t, v = pulse()
    assert crossing(t, v, 0.9, 0.0, True) == pytest.approx(11.0)
    assert crossing(t, v, 0.9, 0.0, False) == pytest.approx(22.0)
    assert crossing(t, v, 0.45, 0.0, False) == pytest.approx(23.0)   # level used, not mid-swing


def test_t_from_skips_earlier_crossings():
    t, v = pulse()
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, v, 0.9, 15.0, True)
    # starting mid-edge above the level: the rising edge already passed, nothing counts
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, v, 0.9, 11.5, True)
    assert crossing(t, v, 0.9, 10.5, True) == pytest.approx(11.0)


def test_bad_input_fails():
    t, v = pulse()
    with pytest.raises(MeasureError, match="outside"):
        crossing(t, v, 0.9, 40.0, True)
    with pytest.raises(MeasureError, match="strictly increasing"):
        crossing(t[::-1], v, 0.9, 0.0, True)
    with pytest.raises(MeasureError, match="differ in length"):
        crossing(t, v[:-1], 0.9, 0.0, True)
    with pytest.raises(MeasureError, match="rising must be"):
        crossing(t, v, 0.9, 0.0, "up")


def test_fit_known_t0_q():
    od = np.array([2.0, 4.0, 8.0, -2.0, -16.0])          # sign of the overdrive ignored
    d = 1.5 + 6.0 / np.abs(od)
    t0, q, rms = fit_t0_q(od, d)
    assert t0 == pytest.approx(1.5) and q == pytest.approx(6.0) and rms == pytest.approx(0.0, abs=1e-12)


def test_fit_rms_of_a_known_residual():
    od = np.array([1.0, 2.0, 4.0, 8.0])
    d = 2.0 + 4.0 / od
    d = d + np.array([0.1, -0.1, 0.1, -0.1])
    t0, q, rms = fit_t0_q(od, d)
    assert q == pytest.approx(4.0, abs=0.5) and t0 == pytest.approx(2.0, abs=0.2)
    assert 0.0 < rms < 0.1


@pytest.mark.parametrize("od,d", [
    ([2.0, 4.0], [4.5, 3.0]),                 # too few points
    ([2.0, -2.0, 2.0], [4.5, 4.4, 4.6]),      # one distinct |overdrive|
    ([0.0, 2.0, 4.0], [9.0, 4.5, 3.0]),       # zero overdrive
    ([1.0, 2.0, np.nan], [1.0, 2.0, 3.0]),    # NaN
    ([1.0, 2.0, 4.0], [1.0, 2.0]),            # lengths differ
])
def test_fit_bad_input_fails(od, d):
    with pytest.raises(MeasureError):
        fit_t0_q(od, d)


def test_law_known_answer_and_sign():
    from tfmeas.delay import law
    # t0 = 1 ns, q = 4 uA ns: 3 ns at 2 uA, 1.5 ns at 8 uA, the same for either sign
    assert np.allclose(law([2.0, -2.0, 8.0], 1.0, 4.0), [3.0, 3.0, 1.5])
    # q/|I| grows as the overdrive falls: 0.5 uA gives 9 ns, not 3 (a factor 2 either way shows)
    assert law(0.5, 1.0, 4.0)[0] == pytest.approx(9.0)


def test_law_refuses_zero_overdrive_negative_q_and_garbage():
    from tfmeas.delay import law
    with pytest.raises(MeasureError, match="zero overdrive"):
        law([1.0, 0.0], 1.0, 4.0)
    with pytest.raises(MeasureError, match="negative"):
        law([1.0], 1.0, -4.0)
    with pytest.raises(MeasureError, match="not a number"):
        law([1.0], "x", 4.0)
