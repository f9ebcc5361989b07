"""tfmeas.startup: reading outputs at times, judging them against thresholds, bias error."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.startup import bias_error_pct, judge, values_at

VDD = 1.8
IDEAL = (np.arange(15) + 0.5) * 4.0


def outputs(iin, th):
    """Ideal comparators: V[k] = VDD iff IIN is above th[k]."""
    return np.where(iin > np.asarray(th), VDD, 0.0)


def test_values_at_interpolates_each_column():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([[0.0, 10.0], [2.0, 10.0], [6.0, 4.0]])
    got = values_at(t, v, [0.5, 2.0, 3.0])
    assert np.allclose(got, [[1.0, 10.0], [4.0, 7.0], [6.0, 4.0]])


@pytest.mark.parametrize("tr", [-0.1, 3.01])
def test_values_at_outside_the_transient_fails(tr):
    with pytest.raises(MeasureError, match="outside the transient"):
        values_at([0.0, 1.0, 3.0], np.zeros((3, 2)), [tr])


@pytest.mark.parametrize("t, v", [([0.0, 1.0, 1.0], np.zeros((3, 1))),      # not increasing
                                  ([0.0, 1.0], np.zeros((3, 1))),           # rows differ
                                  ([0.0, np.nan, 2.0], np.zeros((3, 1))),   # NaN
                                  (None, np.zeros((3, 1)))])                # missing
def test_values_at_garbled_input_fails(t, v):
    with pytest.raises(MeasureError):
        values_at(t, v, [0.5])


def test_own_threshold_below_zero_reads_one_at_zero():
    # slice 0's own threshold at -0.9 uA: V[0] = 1 at IIN = 0 is right against its own
    # threshold and wrong against the ideal 2 uA
    th = IDEAL.copy()
    th[0] = -0.9
    v = outputs(0.0, th)
    assert judge(v, 0.0, th, VDD / 2, 0.08)[0] == []
    wrong, margin = judge(v, 0.0, IDEAL, VDD / 2, 0.08)
    assert wrong == [0] and margin == pytest.approx(-0.9)


def test_dead_output_at_60_is_wrong_and_the_sign_of_each_error():
    # slice 5 stuck at 0 at 60 uA (wrong: should be 1), slice 2 stuck at 1 at 0 uA (wrong)
    v60 = outputs(60.0, IDEAL)
    v60[5] = 0.1
    assert judge(v60, 60.0, IDEAL, VDD / 2, 0.08) == ([5], pytest.approx(0.1 - 0.9))
    v0 = outputs(0.0, IDEAL)
    v0[2] = 1.7
    assert judge(v0, 0.0, IDEAL, VDD / 2, 0.08) == ([2], pytest.approx(0.9 - 1.7))


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_margin_is_the_smallest_over_slices_in_either_order(order):
    # unequal margins on two slices; the smaller (0.2 V on slice a) must be picked wherever
    # it sits
    a, b = (3, 11) if order == "forward" else (11, 3)
    v = outputs(60.0, IDEAL)
    v[a], v[b] = 0.9 + 0.2, 0.9 + 0.5
    wrong, margin = judge(v, 60.0, IDEAL, VDD / 2, 0.08)
    assert wrong == [] and margin == pytest.approx(0.2)


def test_level_near_a_threshold_is_undecided():
    th = IDEAL.copy()
    th[0] = 0.05
    with pytest.raises(MeasureError, match=r"slice\(s\) \[0\].*undecided"):
        judge(outputs(0.0, th), 0.0, th, VDD / 2, 0.08)
    # just outside the guard it is judged
    th[0] = 0.081
    assert judge(outputs(0.0, th), 0.0, th, VDD / 2, 0.08)[0] == []


@pytest.mark.parametrize("v, th, vth, guard", [
    (np.zeros(14), IDEAL, 0.9, 0.08),                   # a slice missing
    (np.zeros(15), IDEAL[:14], 0.9, 0.08),
    (np.full(15, np.nan), IDEAL, 0.9, 0.08),            # garbled
    (None, IDEAL, 0.9, 0.08),
    (np.zeros(15), IDEAL, 0.0, 0.08),                   # no decision level
    (np.zeros(15), IDEAL, 0.9, -1.0),
    (np.zeros(15), IDEAL, "x", 0.08)])
def test_judge_bad_input_fails(v, th, vth, guard):
    with pytest.raises(MeasureError):
        judge(v, 0.0, th, vth, guard)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_bias_error_picks_the_largest_in_either_order(order):
    # -6 % on a 4 uA device against +3 % on a 32 uA one: the 4 uA device's 6 % (not 2x, and
    # the sign dropped)
    cur, des = [3.76, 32.96], [4.0, 32.0]
    if order == "reversed":
        cur, des = cur[::-1], des[::-1]
    err, j = bias_error_pct(cur, des)
    assert err == pytest.approx(6.0)
    assert des[j] == 4.0


def test_dead_current_reads_100_percent():
    assert bias_error_pct([0.0, 8.0], [4.0, 8.0]) == (pytest.approx(100.0), 0)


@pytest.mark.parametrize("cur, des", [([1.0], [1.0, 2.0]), ([1.0], [0.0]), ([np.nan], [1.0]),
                                      (None, [1.0]), ([1.0], "x")])
def test_bias_error_bad_input_fails(cur, des):
    with pytest.raises(MeasureError):
        bias_error_pct(cur, des)
