"""Layout script: the channel's track order and the drawing primitives' geometry."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import dtc  # noqa: E402


def test_rising_stub_takes_the_lower_track():
    # a rises at x=10, b falls at x=10.3: a's track must lie under b's, whichever comes first by x
    assert dtc.track_order({"a": [10.0]}, {"b": [10.3], "a": [20.0]}) == ["a", "b"]
    assert dtc.track_order({"b": [10.0], "a": [5.0]}, {"a": [10.3], "b": [30.0]}) == ["b", "a"]


def test_far_stubs_keep_their_x_order():
    assert dtc.track_order({"a": [5.0], "b": [15.0]}, {"a": [6.0], "b": [16.0]}) == ["a", "b"]


def test_crossed_stubs_are_refused():
    # a rises under b's falling stub and b rises under a's: no track order works
    with pytest.raises(ValueError, match="cycle"):
        dtc.track_order({"a": [10.0], "b": [20.0]}, {"a": [20.2], "b": [10.2]})


def test_mos_terminals_follow_the_fingers():
    cell = dtc.Cell("t")
    m = dtc.mos(cell, "nfet", 0, 0, 0.42, nf=3)
    assert len(m.s) == 2 and len(m.d) == 2  # four strips for three fingers, source first
    assert m.s[0][0] < m.d[0][0] < m.s[1][0] < m.d[1][0]
    assert m.s[0][3] - m.s[0][1] == pytest.approx(0.42)
    with pytest.raises(ValueError):
        cell.paint("metal1", 0, 0, 0, 1)  # an empty rectangle is a slip, not a no-op
