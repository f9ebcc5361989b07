"""tfmeas.noise: rms input-referred noise from a .noise run's densities."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.noise import input_noise


def run(fc=100e6, h0=5e4, density=10e-12, lo=1e3, hi=1e11, per_decade=200):
    """A white input current noise of `density` A/rtHz through a first-order low-pass of gain h0
    (V/A) and corner fc: the output's noise power is density^2 h0^2 (pi/2) fc (its ENBW)."""
    f = np.logspace(np.log10(lo), np.log10(hi), int(per_decade * np.log10(hi / lo)) + 1)
    h = h0 / np.sqrt(1 + (f / fc) ** 2)
    on = density * h
    inn = on / h
    return f, on, inn


def test_white_noise_through_one_pole():
    f, on, inn = run()
    i_rms, h0 = input_noise(f, on, inn)
    assert h0 == pytest.approx(5e4, rel=1e-9)
    # 10 pA/rtHz over pi/2 x 100 MHz: 0.1253 uA; a power/amplitude slip gives 0.35 nA or 1.6e-2 A
    assert i_rms == pytest.approx(10e-12 * np.sqrt(np.pi / 2 * 100e6), rel=0.01)


def test_scales_with_the_bandwidth_and_density():
    a, _ = input_noise(*run(fc=100e6))
    b, _ = input_noise(*run(fc=400e6))
    c, _ = input_noise(*run(density=20e-12))
    assert b / a == pytest.approx(2.0, rel=0.01)
    assert c / a == pytest.approx(2.0, rel=1e-6)


def test_gain_is_read_at_the_lowest_frequency():
    f, on, inn = run()
    inn = inn.copy()
    inn[1:] *= 3.0          # only the first point sets h0
    i_rms, h0 = input_noise(f, on, inn)
    assert h0 == pytest.approx(5e4, rel=1e-9)


@pytest.mark.parametrize("bad", ["f_desc", "zero_f", "neg_on", "zero_in", "nan", "short", "len"])
def test_bad_input_fails(bad):
    f, on, inn = run(per_decade=10)
    if bad == "f_desc":
        f = f[::-1]
    elif bad == "zero_f":
        f = np.r_[0.0, f[1:]]
    elif bad == "neg_on":
        on = on.copy()
        on[3] = -1e-6
    elif bad == "zero_in":
        inn = inn.copy()
        inn[0] = 0.0
    elif bad == "nan":
        on = on.copy()
        on[2] = np.nan
    elif bad == "short":
        f, on, inn = f[:1], on[:1], inn[:1]
    elif bad == "len":
        on = on[:-1]
    with pytest.raises(MeasureError):
        input_noise(f, on, inn)


def test_missing_input_fails():
    with pytest.raises(MeasureError, match="missing"):
        input_noise(None, [1.0, 2.0], [1.0, 2.0])
