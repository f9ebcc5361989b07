"""tfmeas.linearity.search_step and search: the sequencer's 3-bit search against known tables."""

import numpy as np
import pytest

from tfmeas import MeasureError
from tfmeas.linearity import choose_codes, search, search_step

LSB = 4.0
IDEAL = (np.arange(15) + 0.5) * LSB


def table(raw_error_ua, step_ua=1.0):
    """T_k(c) = ideal + raw error - (c - 3.5) * step: falls as c rises."""
    c = np.arange(8)[:, None]
    return IDEAL[None, :] + np.asarray(raw_error_ua)[None, :] - (c - 3.5) * step_ua


def search_table(tc, asked=None):
    """search() answered from a table of thresholds; the trial codes asked go into `asked`."""
    def still_low_at(trial):
        if asked is not None:
            asked.append(list(trial))
        return [bool(tc[trial[k]][k] >= IDEAL[k]) for k in range(15)]
    return search(still_low_at)


def test_one_step_keeps_the_bit_only_where_still_low():
    low = [True, False] * 7 + [True]
    assert search_step([0] * 15, 4, low) == [4, 0] * 7 + [4]
    assert search_step([4] * 15, 2, low) == [6, 4] * 7 + [6]


@pytest.mark.parametrize("errors", [np.linspace(-3.4, 3.4, 15),      # rising across the slices
                                    np.linspace(3.4, -3.4, 15),      # the other order
                                    [0.3, -2.9, 1.7, 3.3, -0.2, 0.0, -3.45, 2.2, -1.1, 0.9,
                                     -0.6, 3.0, -2.0, 1.2, 0.45]])
def test_three_steps_give_the_rule_of_choose_codes(errors):
    tc = table(errors)
    assert search_table(tc) == list(choose_codes(tc, LSB))


def test_out_of_reach_ends_at_the_end_codes():
    # 4 uA high: even code 7 leaves T above ideal -> 7; 4 uA low: even code 0 is below -> 0
    tc = table([4.0] + [0.0] * 13 + [-4.0])
    got = search_table(tc)
    assert got[0] == 7 and got[14] == 0


@pytest.mark.parametrize("args", [([0] * 15, 3, [True] * 15),          # not a single bit
                                  ([4] * 15, 4, [True] * 15),          # bit already set
                                  ([0] * 14, 4, [True] * 14),          # too few slices
                                  ([8] + [0] * 14, 4, [True] * 15),    # code out of range
                                  ([0] * 15, 4, [1] * 15),             # not booleans
                                  (None, 4, [True] * 15)])
def test_bad_input_fails(args):
    with pytest.raises(MeasureError):
        search_step(*args)


def test_search_asks_the_trial_codes_in_order():
    # slice 0 2.2 uA high, T(c) = 7.7 - c against 2: 4 kept (3.7), 6 dropped (1.7), 5 kept
    # (2.7) -> 5; slice 1 exact, T(c) = 9.5 - c against 6: 4 dropped (5.5), 2 kept (7.5),
    # 3 kept (6.5) -> 3
    tc = table([2.2, 0.0] + [0.0] * 13)
    asked = []
    got = search_table(tc, asked)
    assert [a[0] for a in asked] == [4, 6, 5] and got[0] == 5
    assert [a[1] for a in asked] == [4, 2, 3] and got[1] == 3


def test_search_fails_on_a_bad_answer():
    with pytest.raises(MeasureError):
        search(lambda trial: [True] * 14)           # one slice short
    with pytest.raises(MeasureError):
        search(lambda trial: [1] * 15)              # not booleans
