"""Known-answer tests of the divider bench's period count against the register's N, and its held-level check."""

import numpy as np
import pytest

from sulvo import spice
from sulvo.benches import divider


def edges(n_list, period=1e-9, start=10e-9):
    """ckv rising edges every period, and ckdiv rises after n_list[k] of them for period k."""
    ck = start + period * np.arange(sum(n_list) + 5)
    div = start + period * np.concatenate([[0], np.cumsum(n_list)])
    return ck, div


def test_stepped_periods_counted_against_the_held_n():
    n_list = [10, 11] * 6
    ck, div = edges(n_list)
    changes = [(div[k] - 5e-9, n_list[k]) for k in range(len(n_list))]
    errors, checked, found = divider.judge_stepped(ck, div, changes, div[0] - 1e-9, len(n_list))
    assert (errors, checked) == (0, len(n_list))
    assert found == list(zip(n_list, n_list))


def test_a_swallow_missed_and_a_period_missing_are_errors():
    n_list = [10, 11] * 6
    counted = list(n_list)
    counted[5] = 10  # the 11 of period 5 came out as 10
    ck, div = edges(counted)
    changes = [(div[k] - 5e-9, n_list[k]) for k in range(len(n_list))]
    errors, checked, _ = divider.judge_stepped(ck, div, changes, div[0] - 1e-9, len(n_list))
    assert (errors, checked) == (1, 12)
    # the last two output edges never came: two planned periods unchecked count as errors
    errors, checked, _ = divider.judge_stepped(ck, div[:-2], changes, div[0] - 1e-9, len(n_list))
    assert (errors, checked) == (1 + 2, 10)


def test_period_starting_at_a_change_is_left_out():
    n_list = [20, 21, 20, 21]
    ck, div = edges(n_list)
    changes = [(div[k] - 5e-9, n_list[k]) for k in range(4)]
    changes[2] = (div[2] - 0.3e-9, n_list[2])  # within GUARD of the edge: ambiguous
    errors, checked, _ = divider.judge_stepped(ck, div, changes, div[0] - 1e-9, 4)
    assert (errors, checked) == (1, 3)  # left out, so one planned period unchecked


def test_register_levels_pick_the_held_bits():
    t = np.linspace(0, 100e-9, 1001)
    flat = np.full_like(t, 1.8)
    dip = flat.copy()
    dip[600] = 1.1                     # a held-high bit dipping to 1.1 V
    low = np.zeros_like(t)
    low[700] = 0.4
    # N 10/11: p1, p3 held high, p2 and p4 held low, so pr4b (~p4) is held high
    v = {"pr0": flat * 0, "pr1": flat, "pr2": low, "pr3": dip, "pr4b": flat}
    assert divider.register_levels(t, v, (10, 11), 10e-9) == pytest.approx((1.1, 0.4))
    # N 20/21: p2 and p4 high (pr4b low), p1 and p3 low
    v = {"pr0": flat, "pr1": low * 2, "pr2": dip, "pr3": low, "pr4b": low}
    assert divider.register_levels(t, v, (20, 21), 10e-9) == pytest.approx((1.1, 0.8))


def test_register_levels_with_nothing_after_the_start_fails():
    t = np.linspace(0, 100e-9, 11)
    v = {name: np.zeros_like(t) for name in divider.REGISTER}
    with pytest.raises(spice.SimError):
        divider.register_levels(t, v, (10, 11), 200e-9)
