"""Known-answer tests of the reference's measures (settle time, integrated noise, line
spread, rejection read at a frequency, the filter's pole) and of its decks' text."""

import numpy as np
import pytest

from sulvo.characterise import vref


def approach(final, tau, start, stop, points=20001, overshoot=False):
    """vref rising (or falling from above) exponentially to final from start on; 0 V (or 2 final) before."""
    t = np.linspace(0, stop, points)
    rising = final * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    v = 2 * final - rising if overshoot else rising
    return t, v


def test_settle_time_of_an_exponential_from_below_and_from_above():
    t, v = approach(1.2, 1e-6, 2e-6, 20e-6)
    assert vref.settle_time(t, v, 1.2, 0.01, 2e-6) == pytest.approx(np.log(100) * 1e-6, rel=1e-3)
    t, v = approach(1.2, 1e-6, 2e-6, 20e-6, overshoot=True)
    assert vref.settle_time(t, v, 1.2, 0.01, 2e-6) == pytest.approx(np.log(100) * 1e-6, rel=1e-3)
    # counted from the ramp's end, not from zero; a wider band is reached sooner
    assert vref.settle_time(t, v, 1.2, 0.01, 3e-6) == pytest.approx(np.log(100) * 1e-6 - 1e-6, rel=1e-3)
    assert vref.settle_time(t, v, 1.2, 0.02, 2e-6) == pytest.approx(np.log(50) * 1e-6, rel=1e-3)


def test_settle_time_counts_the_last_exit_of_the_band():
    t, v = approach(1.2, 0.2e-6, 1e-6, 20e-6)
    v = v + 0.05 * ((t > 8e-6) & (t < 9e-6))       # a 50 mV step at 8 to 9 us (the bypass opening, say)
    assert vref.settle_time(t, v, 1.2, 0.01, 1e-6) == pytest.approx(8e-6, abs=2e-9)


def test_settle_time_missing_or_garbled_fails():
    t, v = approach(1.2, 1e-6, 2e-6, 20e-6)
    with pytest.raises(ValueError):
        vref.settle_time(t, v, 1.3, 0.01, 2e-6)        # never within 1 % of 1.3 V: ends outside
    with pytest.raises(ValueError):
        vref.settle_time(t[:-1], v, 1.2, 0.01, 2e-6)
    with pytest.raises(ValueError):
        vref.settle_time(t, np.where(t > 5e-6, np.nan, v), 1.2, 0.01, 2e-6)
    with pytest.raises(ValueError):
        vref.settle_time(t[::-1], v, 1.2, 0.01, 2e-6)
    with pytest.raises(ValueError):
        vref.settle_time(t, v, 1.2, 0.01, 30e-6)       # start after the wave's end
    with pytest.raises(ValueError):
        vref.settle_time(t, v, 0.0, 0.01, 2e-6)
    with pytest.raises(ValueError):
        vref.settle_time(t, v, 1.2, 1.5, 2e-6)


def test_integrated_white_and_one_pole_noise():
    f = np.logspace(3, 8, 101)                         # 20 points a decade, as the deck writes
    white = np.full_like(f, 10e-9)
    assert vref.integrated_noise(f, white, 1e4, 25e6) == pytest.approx(10e-9 * np.sqrt(25e6 - 1e4), rel=1e-3)
    fc = 1e3
    pole = 1e-6 / np.sqrt(1 + (f / fc) ** 2)           # 1 uV/rtHz through a 1 kHz pole
    exact = 1e-6 * np.sqrt(fc * (np.arctan(25e6 / fc) - np.arctan(1e4 / fc)))
    assert vref.integrated_noise(f, pole, 1e4, 25e6) == pytest.approx(exact, rel=0.01)
    # only the band counts: twice the density, twice the rms; half the band, not half the rms of white noise
    assert vref.integrated_noise(f, 2 * pole, 1e4, 25e6) == pytest.approx(2 * exact, rel=0.01)
    assert vref.integrated_noise(f, white, 1e4, 12.5e6) == pytest.approx(10e-9 * np.sqrt(12.49e6), rel=1e-3)


def test_integrated_noise_missing_or_garbled_fails():
    f = np.logspace(3, 8, 101)
    white = np.full_like(f, 10e-9)
    with pytest.raises(ValueError):
        vref.integrated_noise(f[f > 2e4], white[f > 2e4], 1e4, 25e6)    # table starts inside the band
    with pytest.raises(ValueError):
        vref.integrated_noise(f[f < 1e7], white[f < 1e7], 1e4, 25e6)    # table ends inside the band
    with pytest.raises(ValueError):
        vref.integrated_noise(f, -white, 1e4, 25e6)
    with pytest.raises(ValueError):
        vref.integrated_noise(f, np.where(f > 1e5, np.nan, white), 1e4, 25e6)
    with pytest.raises(ValueError):
        vref.integrated_noise(f[::-1], white, 1e4, 25e6)
    with pytest.raises(ValueError):
        vref.integrated_noise(f, white[:-1], 1e4, 25e6)
    with pytest.raises(ValueError):
        vref.integrated_noise(f, white, 25e6, 1e4)


def test_corner_frequency_of_an_rc():
    r, c = 16e6, 10e-12
    f = np.logspace(0, 8, 161)
    zout = r / np.sqrt(1 + (2 * np.pi * f * r * c) ** 2)
    assert vref.corner_frequency(f, zout) == pytest.approx(1 / (2 * np.pi * r * c), rel=0.01)
    zout2 = r / np.sqrt(1 + (2 * np.pi * f * r * 2 * c) ** 2)
    assert vref.corner_frequency(f, zout2) == pytest.approx(1 / (4 * np.pi * r * c), rel=0.01)


def test_corner_frequency_missing_or_garbled_fails():
    f = np.logspace(0, 8, 161)
    with pytest.raises(ValueError):
        vref.corner_frequency(f, np.full_like(f, 1e6))         # never falls
    with pytest.raises(ValueError):
        vref.corner_frequency(f, -np.ones_like(f))
    with pytest.raises(ValueError):
        vref.corner_frequency(f, np.ones_like(f)[:-1])
    with pytest.raises(ValueError):
        vref.corner_frequency(f, np.where(f > 10, np.nan, 1.0))


def test_line_spread_in_either_order_and_only_inside_the_range():
    x = np.linspace(1.70, 1.90, 21)
    y = 1.2 + 1e-3 * (x - 1.8) / 0.09                      # +-1 mV over 1.71 to 1.89
    assert vref.spread(x, y, 1.71, 1.89) == pytest.approx(2e-3, rel=1e-6)
    assert vref.spread(x, y[::-1], 1.71, 1.89) == pytest.approx(2e-3, rel=1e-6)
    y2 = y.copy()
    y2[0] = 5.0                                            # 1.70 V: outside the range, not counted
    assert vref.spread(x, y2, 1.71, 1.89) == pytest.approx(2e-3, rel=1e-6)


def test_line_spread_missing_or_garbled_fails():
    x = np.linspace(1.71, 1.85, 15)
    with pytest.raises(ValueError):
        vref.spread(x, np.ones_like(x), 1.71, 1.89)         # sweep stops short of 1.89 V
    with pytest.raises(ValueError):
        vref.spread(x, np.r_[np.ones(14), np.nan], 1.71, 1.85)
    with pytest.raises(ValueError):
        vref.spread(x[::-1], np.ones_like(x), 1.71, 1.85)


def test_rejection_read_at_a_frequency():
    f = np.logspace(3, 8, 101)
    ratio = 1e-2 * 1e3 / f                                 # -40 dB at 1 kHz, falling 20 dB a decade
    assert 20 * np.log10(vref.at_frequency(f, ratio, 1e5)) == pytest.approx(-80, abs=0.1)
    assert vref.at_frequency(f, np.log10(f), 3e6) == pytest.approx(np.log10(3e6), abs=1e-3)
    with pytest.raises(ValueError):
        vref.at_frequency(f, ratio, 2e8)
    with pytest.raises(ValueError):
        vref.at_frequency(f, ratio[:-1], 1e5)


def test_decks_start_from_zero_and_load_the_output(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    static = vref.static_deck(1.8)
    assert ".nodeset" in static and "v(xref.pg)=1.8" in static and "v(xref.vcore)=0" in static
    assert "dc vsup 1.71 1.89 0.01" in static and "ac dec" in static
    startup = vref.startup_deck(1.71, 1e-6)
    assert "pwl(0 0 1e-06 1.71)" in startup and " uic" in startup
    noise = vref.noise_deck(1.89)
    assert ".option sparse" in noise and "noise v(vref) vsup" in noise
    for deck in (static, startup, noise):
        assert ".option bypass=0" in deck and "xload_wire vref" in deck and "rsup sup vdd 1" in deck
