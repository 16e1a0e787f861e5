"""The DTC code deck's ckref: mid-idle by default, over the line's falling edge where a bench asks (no simulation)."""

import re

import pytest

from sulvo.characterise import dtc


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "c.spice")}.items():
        monkeypatch.setenv(key, value)


def ref_line(body):
    found = re.search(r"(?m)^vref ref_src 0 pulse\(1\.8 0 (\S+) 100p 100p (\S+) (\S+)\)$", body)
    assert found, "no ckref source"
    return [float(x) for x in found.groups()]


def test_ckref_rises_where_asked_and_falls_with_the_code_change(corner):
    codes = [(0, 0), (31, 127), (0, 0)]
    delay, high, period = ref_line(dtc._deck(codes, "w.dat"))
    assert (delay, high, period) == pytest.approx((dtc.FIRST_EDGE + 15e-9, 10e-9, 20e-9))   # as before the option
    delay, high, _ = ref_line(dtc._deck(codes, "w.dat", ref_rise=dtc.REF_OVER_FALL))
    assert delay == pytest.approx(dtc.FIRST_EDGE + 10.3e-9)
    # ckref falls 5 ns into the next period, with the code bits' change, whatever its rise
    assert delay + high == pytest.approx(dtc.FIRST_EDGE + dtc.PERIOD + dtc.CODE_AFTER)
    assert dtc.HIGH < dtc.REF_OVER_FALL < dtc.PERIOD   # after the ckdiv_rt fall, before the next timed edge


def test_the_drawn_deck_keeps_ckref_mid_idle(corner):
    with pytest.raises(ValueError, match="REF_RISE"):
        dtc._deck([(0, 0)], "w.dat", drawn=True, ref_rise=dtc.REF_OVER_FALL)
