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


def test_extraction_is_one_netlist_whatever_magic_s_order():
    import extract
    devices = ["X1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.2 pd=2 ps=1",
               "X2 b g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1 as=0.4 pd=3 ps=4",   # the same, d and s swapped
               "X3 a g c vss sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3"]
    caps = ["C0 b a 0.1f", "C1 c g 0.2f", "C2 a c 0"]
    first = ".subckt dtc_flat a b c g vss\n" + "\n".join(devices + caps) + "\n.ends\n"
    second = ".subckt dtc_flat a b c g vss\n" + "\n".join(devices[::-1] + caps[::-1]) + "\n.ends\n"
    one, count = extract.merge_parallel(first)
    assert extract.merge_parallel(second) == (one, count) and count == 2
    lines = one.splitlines()
    assert "X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.35 as=0.15 pd=3 ps=2 m=2 mult=2" in lines
    assert [line for line in lines if line.startswith("C")] == ["C0 a b 0.1f", "C1 a c 0", "C2 c g 0.2f"]
