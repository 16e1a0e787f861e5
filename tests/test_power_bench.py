"""The power bench's DCO scan: codes that only add bank bits, so no setting waits for an off drain."""

import pytest

from sulvo.benches import power
from sulvo.characterise import dco


def test_each_scan_code_holds_the_bits_of_the_one_before():
    codes = power.SCAN_CODES
    assert all(a & ~b == 0 and a < b for a, b in zip(codes[:-1], codes[1:]))


def test_scan_waits_only_the_switch_settling_after_power_up(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")     # the slowest ring: the longest 1.5-period waits
    begins, windows, _ = dco.schedule([(c, 128) for c in power.SCAN_CODES])
    waits = [lo - t for t, (lo, _) in zip(begins, windows)]
    assert waits[0] == pytest.approx(dco.START)
    assert waits[1:] == pytest.approx([dco.SETTLE] * (len(waits) - 1))
    # the former 0-128 scan in 16s and 32s waited a bank drain's 60 ns three times
    old = dco.schedule([(c, 128) for c in (0, 16, 32, 48, 64, 96, 128)])
    assert sum(lo - t for t, (lo, _) in zip(old[0], old[1])) > sum(waits) + 3 * 55e-9
