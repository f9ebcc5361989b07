"""tfmeas.spectrum: SNDR, SFDR and ENOB of a coherent record."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.spectrum import analyse

N = 4096


def tone(bin_, amp=1.0, phase=0.3):
    n = np.arange(N)
    return amp * np.sin(2 * np.pi * bin_ * n / N + phase)


def quantised(bin_):
    """An ideal 4-bit converter (thresholds at (k + 0.5) LSB, codes 0..15) of a 0 to 60 uA sine,
    7.5 LSB peak about 7.5 LSB."""
    iin = 30.0 + 30.0 * tone(bin_, phase=0.1234)
    return np.clip(np.floor(iin / 4.0 + 0.5), 0, 15)


@pytest.mark.parametrize("bin_", [409, 2039])
def test_ideal_4bit_quantiser(bin_):
    # The textbook figure, 6.02 * 4 + 1.76 dB less 20 log10(8 / 7.5) = 25.28 dB, takes the error
    # as uniform over a whole LSB everywhere. This sine's peaks sit on the centres of codes 0 and
    # 15, where the error only spans half a code, so the exact figure is higher: 25.77 dB for the
    # quantiser's continuous-time error (the error of a 2e6-point sine less its fundamental,
    # computed outside this test, typed in here). Amplitude taken for power (or the reverse) would
    # give about 12.9 or 51.5 dB.
    r = analyse(quantised(bin_), bin_)
    assert r["sndr_db"] == pytest.approx(25.77, abs=0.05)
    assert r["enob"] == pytest.approx((r["sndr_db"] - 1.76) / 6.02)


def test_ideal_8bit_quantiser_meets_the_textbook():
    # at 8 bits the uniform-error figure holds: 6.02 * 8 + 1.76 = 49.9 dB for a full-scale sine
    n = np.arange(N)
    x = 127.5 + 127.5 * np.sin(2 * np.pi * 409 * n / N + 0.1234)
    r = analyse(np.clip(np.floor(x + 0.5), 0, 255), 409)
    assert r["sndr_db"] == pytest.approx(49.9, abs=0.4)
    assert r["enob"] == pytest.approx(8.0, abs=0.07)


def test_known_sndr_from_a_second_tone():
    # a tone of amplitude 1 and an unrelated one of 0.1: SNDR 20 dB (10 dB if amplitude were
    # read as power), SFDR the same
    r = analyse(tone(409) + tone(1000, 0.1), 409)
    assert r["sndr_db"] == pytest.approx(20.0, abs=1e-6)
    assert r["sfdr_db"] == pytest.approx(20.0, abs=1e-6)
    assert r["spur_bin"] == 1000


def test_known_sfdr_of_a_harmonic_and_dc_ignored():
    # third harmonic at -40 dBc and a DC offset: SFDR 40 dB, SNDR the same (only spur)
    x = 5.0 + tone(409) + tone(3 * 409, 0.01)
    r = analyse(x, 409)
    assert r["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert r["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_nyquist_bin_counts_once():
    # a spur in the Nyquist bin (alternating +-a) has power a^2, a sine of amplitude A has A^2/2
    n = np.arange(N)
    x = tone(409) + 0.1 * (-1.0) ** n
    r = analyse(x, 409)
    assert r["sfdr_db"] == pytest.approx(10 * np.log10(0.5 / 0.01), abs=1e-6)
    assert r["spur_bin"] == N // 2


@pytest.mark.parametrize("a,b", [(0.03, 0.01), (0.01, 0.03)])
def test_sfdr_takes_the_larger_spur_in_either_order(a, b):
    x = tone(409) + tone(100, a) + tone(300, b)
    r = analyse(x, 409)
    big = max(a, b)
    assert r["sfdr_db"] == pytest.approx(-20 * np.log10(big), abs=1e-6)
    assert r["spur_bin"] == (100 if a > b else 300)
    assert r["sndr_db"] == pytest.approx(-10 * np.log10(a * a + b * b), abs=1e-6)


def test_wrong_bin_fails():
    with pytest.raises(MeasureError, match="largest tone is in bin 409"):
        analyse(tone(409), 408)


@pytest.mark.parametrize("x,b,msg", [
    (None, 409, "missing"),
    (np.zeros((64, 2)), 3, "1-D"),
    (np.ones(4), 1, "at least 8"),
    (np.r_[tone(409)[:-1], np.nan], 409, "NaN"),
    (["a"] * 16, 3, "not numeric"),
    (np.full(N, 3.0), 409, "constant"),
    (tone(409), 0, "outside"),
    (tone(409), N // 2, "outside"),
    (tone(409), 409.0, "integer"),
    (tone(409), True, "integer"),
])
def test_bad_input_fails(x, b, msg):
    with pytest.raises(MeasureError, match=msg):
        analyse(x, b)
