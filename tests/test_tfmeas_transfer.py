"""tfmeas.transfer.flash_codes: the staircase of ideal thresholds, bubbles as tf_convert takes
them, and bad input."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.transfer import flash_codes

LSB = 4.0
IDEAL = (np.arange(15) + 0.5) * LSB        # 2, 6, ..., 58 uA


def test_ideal_staircase_at_level_centres():
    # the staircase bench's levels 0, 4, ..., 60 uA give codes 0..15
    levels = np.arange(16) * LSB
    assert np.array_equal(flash_codes(levels, IDEAL), np.arange(16))


def test_edges_are_strictly_above_the_threshold():
    # V[k] = 1 only above the threshold: at 6 uA exactly the code is still 1, just above it is 2
    assert list(flash_codes([5.99, 6.0, 6.01], IDEAL)) == [1, 1, 2]
    assert list(flash_codes([-5.0, 1.99, 2.01], IDEAL)) == [0, 0, 1]
    assert list(flash_codes([57.9, 58.1, 100.0], IDEAL)) == [14, 15, 15]


def test_shifted_threshold_moves_one_edge_only():
    th = IDEAL.copy()
    th[7] += 1.0                           # slice 7 at 31 uA: code 8 starts 1 uA later
    iin = np.array([29.5, 30.5, 31.5, 33.0])
    assert list(flash_codes(iin, th)) == [7, 7, 8, 8]
    assert list(flash_codes(iin, IDEAL)) == [7, 8, 8, 8]


def test_threshold_out_of_order_makes_a_bubble_that_the_logic_resolves():
    th = IDEAL.copy()
    th[5] = 27.0                          # slice 5 above slice 6 (26 uA)
    # at 26.5 uA: V = 1 for slices 0..4 and 6, 0 for 5: X(4) is set (V4 V3 !V5), X(6) is not
    # (V5 = 0), so CODE = 5, not the 6 thresholds below the input that a count would give
    assert flash_codes([26.5], th)[0] == 5
    # a lone one above the run (a sparkle) is ignored: slice 9 far too low
    th = IDEAL.copy()
    th[9] = 10.0
    assert flash_codes([12.0], th)[0] == 3
    # every comparator on: CODE 15 from X(14) = V14 V13 !V(15)
    assert flash_codes([70.0], th)[0] == 15


def test_bad_input_fails():
    with pytest.raises(MeasureError, match="15"):
        flash_codes([1.0], IDEAL[:14])
    with pytest.raises(MeasureError, match="NaN"):
        flash_codes([np.nan], IDEAL)
    with pytest.raises(MeasureError, match="missing"):
        flash_codes(None, IDEAL)
    with pytest.raises(MeasureError, match="not numeric"):
        flash_codes([1.0], ["a"] * 15)
