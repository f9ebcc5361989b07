"""tfmeas.linearity: INL, DNL, worst, trim-code choice and trim span, by known answers."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.linearity import choose_codes, dnl, inl, span_lsb, worst

LSB = 4.0
IDEAL = (np.arange(15) + 0.5) * LSB        # 2, 6, ..., 58 uA


def test_inl_of_ideal_is_zero():
    assert np.allclose(inl(IDEAL), 0.0)


def test_inl_shift_plus_one_ua_is_plus_quarter_lsb():
    # +1 uA is +0.25 LSB: not -0.25 (sign), not +0.5 (factor 2)
    assert np.allclose(inl(IDEAL + 1.0), 0.25)


def test_inl_one_slice_and_lsb_argument():
    th = IDEAL.copy()
    th[7] -= 2.0
    r = inl(th)
    assert r[7] == pytest.approx(-0.5) and np.allclose(np.delete(r, 7), 0.0)
    assert np.allclose(inl(IDEAL * 2, lsb=8.0), 0.0)


def test_dnl_known():
    th = IDEAL.copy()
    th[4] += 1.0                            # step 3->4 wider by 1 uA, step 4->5 narrower
    d = dnl(th)
    assert d.shape == (14,)
    assert d[3] == pytest.approx(0.25)      # DNL_4 = (th4 - th3)/lsb - 1
    assert d[4] == pytest.approx(-0.25)     # DNL_5
    assert np.allclose(np.delete(d, [3, 4]), 0.0)


def test_dnl_of_uniform_shift_is_zero():
    assert np.allclose(dnl(IDEAL + 3.0), 0.0)


@pytest.mark.parametrize("vals,expected", [
    ([0.1, -0.4, 0.3], -0.4),
    ([0.3, -0.4, 0.1], -0.4),               # same values, other order
    ([-0.2, 0.45, 0.1], 0.45),
    ([0.1, 0.45, -0.2], 0.45),
])
def test_worst_keeps_sign_in_both_orders(vals, expected):
    assert worst(vals) == expected


@pytest.mark.parametrize("bad", [[], [0.1, np.nan], None])
def test_worst_bad_input(bad):
    with pytest.raises(MeasureError):
        worst(bad)


def test_inl_wrong_length_fails():
    with pytest.raises(MeasureError, match="expected 15"):
        inl(IDEAL[:14])


def trim_table(tu, step=1.0):
    """T_k(c) = T_u,k - (c - 3.5)*step: a higher code lowers the threshold."""
    c = np.arange(8)[:, None]
    return tu[None, :] - (c - 3.5) * step


def test_choose_codes_known():
    tu = IDEAL.copy()
    tu[0] += 0.2     # T(c) = 2.2 - (c-3.5): c=3 gives 2.7, c=4 gives 1.7 -> 3
    tu[1] -= 0.2     # 5.8 - (c-3.5): c=3 gives 6.3, c=4 gives 5.3 -> 3
    tu[2] += 1.6     # 11.6 - (c-3.5): c=5 gives 10.1 >= 10, c=6 gives 9.1 -> 5
    tu[3] -= 5.0     # 9 - (c-3.5): even c=0 gives 12.5 < 14 -> 0
    tu[4] += 5.0     # 23 - (c-3.5): c=7 gives 19.5 >= 18 -> 7
    codes = choose_codes(trim_table(tu))
    assert list(codes[:5]) == [3, 3, 5, 0, 7]
    # untouched slices sit exactly between codes 3 and 4: code 3 (2.5 >= 2), not 4
    assert np.all(codes[5:] == 3)
    assert codes.dtype.kind == "i"


def test_choose_codes_shape_fails():
    with pytest.raises(MeasureError, match="codes x slices"):
        choose_codes(trim_table(IDEAL).T)


def test_span_lsb_known_both_sides():
    tu = IDEAL.copy()
    tc = trim_table(tu)                     # reach +-3.5 uA = 0.875 LSB everywhere
    assert span_lsb(tc[0], tc[7], tu) == pytest.approx(0.875)
    t0 = tc[0].copy()
    t0[6] = tu[6] + 2.0                     # code 0 reaches only +2 uA on slice 6
    assert span_lsb(t0, tc[7], tu) == pytest.approx(0.5)
    t7 = tc[7].copy()
    t7[9] = tu[9] - 1.0                     # code 7 reaches only -1 uA on slice 9
    assert span_lsb(tc[0], t7, tu) == pytest.approx(0.25)


def test_span_lsb_reversed_trim_is_negative():
    tu = IDEAL.copy()
    tc = trim_table(tu)                     # a trim of the wrong sign gives no reach
    assert span_lsb(tc[7], tc[0], tu) == pytest.approx(-0.875)


def test_span_lsb_bad_input_fails():
    tc = trim_table(IDEAL)
    with pytest.raises(MeasureError, match="expected 15"):
        span_lsb(tc[0][:14], tc[7], IDEAL)
    bad = tc[7].copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        span_lsb(tc[0], bad, IDEAL)


@pytest.mark.parametrize("short", [(2, 11), (11, 2)])
def test_span_lsb_picks_the_smaller_reach_in_either_order(short):
    tu = IDEAL.copy()
    tc = trim_table(tu)
    t0 = tc[0].copy()
    t0[short[0]] = tu[short[0]] + 1.0       # 0.25 LSB on the code-0 side of one slice
    t7 = tc[7].copy()
    t7[short[1]] = tu[short[1]] - 2.0       # 0.5 LSB on the code-7 side of another
    assert span_lsb(t0, t7, tu) == pytest.approx(0.25)
    t0[short[0]] = tu[short[0]] + 3.0       # now 0.75 and 0.5: the code-7 side sets it
    assert span_lsb(t0, t7, tu) == pytest.approx(0.5)
