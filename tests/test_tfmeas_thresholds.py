"""tfmeas.thresholds.find_thresholds on ideal comparators with known thresholds."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.thresholds import bracketed_thresholds, find_thresholds

LSB = 4.0
IDEAL = (np.arange(15) + 0.5) * LSB


def ramp_outputs(iin, th, vdd=1.8, width=0.5):
    """Each output rises linearly from 0 to vdd over [th - width, th + width]: crosses vdd/2 at th."""
    return np.clip((iin[:, None] - th[None, :] + width) / (2 * width), 0, 1) * vdd


def test_known_thresholds_interpolated():
    iin = np.arange(-6.0, 66.0 + 1e-9, 0.3)         # grid that misses every threshold
    th = IDEAL + 1.0 + 0.01 * np.arange(15)         # every slice 1 uA high, slightly different
    got = find_thresholds(iin, ramp_outputs(iin, th), 0.9)
    assert np.allclose(got, th, atol=1e-9)


@pytest.mark.parametrize("order", ["up", "down"])
def test_known_thresholds_in_both_sweep_directions(order):
    # the same sweep run upward and downward (data in the order swept) gives the same answer
    iin = np.arange(-6.0, 66.0 + 1e-9, 0.3)
    th = IDEAL - 0.7 + 0.02 * np.arange(15)         # unequal offsets: a swapped slice shows
    v = ramp_outputs(iin, th)
    if order == "down":
        iin, v = iin[::-1], v[::-1]
    got, below, above = bracketed_thresholds(iin, v, 0.9)
    assert np.allclose(got, th, atol=1e-9)
    assert np.all(below < got) and np.all(got <= above) and np.all(above - below < 0.3 + 1e-9)


def rise_fall_rise(iin):
    """Ideal outputs, with slice 3 rising at 14 uA, falling back at 20 uA, rising again at 40."""
    v = ramp_outputs(iin, IDEAL)
    v[(iin > 20) & (iin < 40), 3] = 0.0
    return v


@pytest.mark.parametrize("order", ["up", "down"])
def test_rise_fall_rise_fails(order):
    # R19: a threshold is a single crossing in the sweep's direction; neither the first (14 uA)
    # nor the last (40 uA) crossing may be returned
    iin = np.linspace(0, 66, 661)
    v = rise_fall_rise(iin)
    if order == "down":
        iin, v = iin[::-1], v[::-1]
    with pytest.raises(MeasureError, match=r"slice 3: output crosses 0\.9 V 3 times"):
        find_thresholds(iin, v, 0.9)


def test_hang_near_sweep_start_fails():
    # the ff, -10 C delay case: up one step after the start, back down, then the real crossing
    iin = np.arange(-6.0, 66.0 + 1e-9, 0.08)
    v = ramp_outputs(iin, IDEAL)
    v[(iin > -5.95) & (iin < 3.0), 2:] = 1.8
    with pytest.raises(MeasureError, match="slice 2: output crosses.*single crossing"):
        find_thresholds(iin, v, 0.9)


def test_rise_then_fall_fails():
    # up at the threshold and down again before the sweep's end: two crossings, not one
    iin = np.linspace(0, 66, 661)
    v = ramp_outputs(iin, IDEAL)
    v[iin > 50, 9] = 0.0
    with pytest.raises(MeasureError, match="slice 9: output crosses 0.9 V 2 times"):
        find_thresholds(iin, v, 0.9)


def test_falling_output_is_not_a_threshold():
    iin = np.linspace(0, 66, 661)
    v = ramp_outputs(iin, IDEAL)
    v[:, 5] = 1.8 - v[:, 5]                      # inverted slice: starts high
    with pytest.raises(MeasureError, match="slice 5.*already"):
        find_thresholds(iin, v, 0.9)


def test_no_crossing_fails():
    iin = np.linspace(0, 66, 661)
    v = ramp_outputs(iin, IDEAL)
    v[:, 14] = 0.2
    with pytest.raises(MeasureError, match="slice 14: no upward crossing"):
        find_thresholds(iin, v, 0.9)


@pytest.mark.parametrize("bad", ["not_monotonic", "repeated", "nan", "short", "columns",
                                 "missing"])
def test_bad_input_fails(bad):
    iin = np.linspace(0, 66, 661)
    v = ramp_outputs(iin, IDEAL)
    if bad == "not_monotonic":
        iin = iin.copy()
        iin[300], iin[301] = iin[301], iin[300]
    elif bad == "repeated":
        iin = iin.copy()
        iin[0] = iin[1]
    elif bad == "missing":
        v = None
    elif bad == "nan":
        v[100, 2] = np.nan
    elif bad == "short":
        iin, v = iin[:1], v[:1]
    elif bad == "columns":
        v = v[:, :14]
    with pytest.raises(MeasureError):
        find_thresholds(iin, v, 0.9)
