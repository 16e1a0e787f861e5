"""The model sweep's judge (model/gain_sweep.py): a case it must pass, the limit cycle it must fail, the aid's jump."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import gain_sweep  # noqa: E402


def test_moderate_case_locks():
    result = gain_sweep.case(0.004, 350e-12, 1.0, 1.5, 1.0)
    assert result["passed"] and 64 <= result["lock"] <= 125 and result["fa"] >= 1


def test_aid_limit_cycle_fails():
    """Coarse step 1 % (200 ps a reference cycle) against a 250 ps window: the aid hunts ±1 code as often as its
    hold-off lets it (every fifth cycle: the jump reaches the feedback four edges on)."""
    result = gain_sweep.case(0.010, 250e-12, 1.0, 2.5, 1.0)
    assert not result["passed"] and result["lock"] is None and result["fa"] >= 20


def test_half_jump_fails_where_full_jump_passes():
    assert gain_sweep.case(0.008, 350e-12, 1.0, -3.0, 1.0)["passed"]
    assert not gain_sweep.case(0.008, 350e-12, 1.0, -3.0, 0.5)["passed"]


def test_no_aid_no_lock_from_outside():
    """Start outside the window with the jump at zero: the coarse bank alone overshoots, the case must not pass as
    if the aid's jump did nothing."""
    result = gain_sweep.case(0.010, 250e-12, 1.0, 2.5, 0.0)
    assert not result["passed"]
