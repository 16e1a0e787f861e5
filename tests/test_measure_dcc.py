"""Known-answer tests of the corrector benches' measurements (worst of a set, duty at a divided clock, duty checked
against ckv period by period) and of their settings from the environment."""

import numpy as np
import pytest

from sulvo import measure


def square(period, duty, cycles, rise, points):
    """Trapezoidal clock, 0 to 1 V."""
    t = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(t, period)
    v = np.clip(np.minimum(phase / rise, (duty * period + rise - phase) / rise), 0, 1)
    return t, v


def test_farthest_picks_the_worst_side_in_either_order():
    assert measure.farthest([49.0, 51.5], 50) == 51.5
    assert measure.farthest([51.5, 49.0], 50) == 51.5
    assert measure.farthest([47.0, 52.0, 50.1], 50) == 47.0
    assert measure.farthest([52.0, 50.1, 47.0], 50) == 47.0
    assert measure.farthest([-3.0, 2.0], 0) == -3.0     # sign kept: a low value is not read as high


def test_farthest_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        measure.farthest([], 50)
    with pytest.raises(ValueError):
        measure.farthest([49.0, np.nan], 50)
    with pytest.raises(ValueError):
        measure.farthest([[49.0, 51.0]], 50)
    with pytest.raises(ValueError):
        measure.farthest([49.0], np.nan)


def test_duty_of_a_slow_clock_and_not_its_complement():
    t, v = square(8e-9, 0.5, 6, rise=60e-12, points=3200)      # /8 of 1 GHz, 6 periods
    assert measure.duty(t, v, 0.5) == pytest.approx(0.5, abs=0.002)
    t, v = square(2e-9, 0.45, 25, rise=60e-12, points=800)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.45, abs=0.002)
    assert measure.duty(t, 1 - v, 0.5) == pytest.approx(0.55, abs=0.002)


def test_duty_per_reference_known_duty_and_edge_sense():
    t, ref = square(1e-9, 0.4, 30, rise=40e-12, points=400)
    _, out = square(1e-9, 0.48, 30, rise=60e-12, points=400)
    out = np.roll(out, 120)                                   # clk_out lags ckv by 0.3 periods
    assert measure.duty_per_reference(t, out, ref, 0.5) == pytest.approx(0.48, abs=0.002)
    assert measure.duty_per_reference(t, 1 - out, ref, 0.5) == pytest.approx(0.52, abs=0.002)


def test_duty_per_reference_half_rate_fails_though_it_reads_50():
    t, ref = square(1e-9, 0.4, 30, rise=40e-12, points=400)
    _, half = square(2e-9, 0.5, 15, rise=60e-12, points=800)  # every other pulse dropped: 50 % at half rate
    assert measure.duty(t, half, 0.5) == pytest.approx(0.5, abs=0.002)
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, half, ref, 0.5)


def test_duty_per_reference_double_rate_one_dropped_pulse_or_stopped_clock_fails():
    t, ref = square(1e-9, 0.5, 30, rise=40e-12, points=400)
    _, double = square(0.5e-9, 0.5, 60, rise=30e-12, points=200)
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, double, ref, 0.5)
    _, out = square(1e-9, 0.5, 30, rise=40e-12, points=400)
    out = out.copy()
    out[(t > 12e-9) & (t < 13e-9)] = 0                        # one pulse missing
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, out, ref, 0.5)
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, np.zeros_like(t), ref, 0.5)


def test_duty_per_reference_garbled_input_fails():
    t, ref = square(1e-9, 0.5, 30, rise=40e-12, points=400)
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, ref[:-1], ref, 0.5)     # unequal lengths
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, ref, ref[:-1], 0.5)
    bad = ref.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.duty_per_reference(t, bad, ref, 0.5)
    with pytest.raises(ValueError):
        measure.duty_per_reference(t[:300], ref[:300], ref[:300], 0.5)  # under three reference edges


def test_bench_settings_from_the_environment(monkeypatch):
    from sulvo import spice
    from sulvo.benches import dcc, dcc_ratios
    monkeypatch.delenv("SIGNOFF_DUTY_IN", raising=False)
    assert dcc.input_duty() is None                          # the uncorrected row's run
    monkeypatch.setenv("SIGNOFF_DUTY_IN", "0.4")
    assert dcc.input_duty() == 0.4
    monkeypatch.setenv("SIGNOFF_DUTY_IN", "0.9")
    with pytest.raises(spice.SimError):
        dcc.input_duty()
    monkeypatch.delenv("SIGNOFF_DIV_RATIOS", raising=False)
    assert dcc_ratios.ratios() == [2, 4, 8]
    monkeypatch.setenv("SIGNOFF_DIV_RATIOS", "8,2")
    assert dcc_ratios.ratios() == [8, 2]
    monkeypatch.setenv("SIGNOFF_DIV_RATIOS", "3")
    with pytest.raises(spice.SimError):
        dcc_ratios.ratios()
    monkeypatch.setenv("SIGNOFF_DIV_RATIOS", "two")
    with pytest.raises(ValueError):
        dcc_ratios.ratios()


def test_divided_runs_keep_the_checked_periods_and_start_from_their_charge(monkeypatch):
    from sulvo import spice
    from sulvo.benches import dcc_ratios
    monkeypatch.delenv("SIGNOFF_DIV_RUN_US", raising=False)
    # clk_out periods counted from RATIO_FROM to the switch, both input duties: at least the row's 1500
    periods = 2 * sum((dcc_ratios.div_run(r) - dcc_ratios.RATIO_FROM) / (r * dcc_ratios.PERIOD) for r in (2, 4, 8))
    assert 1500 < periods < 1600
    assert dcc_ratios.div_run(2) > dcc_ratios.div_run(4) == dcc_ratios.div_run(8)   # /2 gives most periods a ns
    monkeypatch.setenv("SIGNOFF_DIV_RUN_US", "10")
    assert dcc_ratios.div_run(8) == pytest.approx(10e-6)                             # the long run: every ratio
    monkeypatch.setenv("SIGNOFF_DIV_RUN_US", "0.15")
    with pytest.raises(spice.SimError):
        dcc_ratios.div_run(2)                                                        # no room past the reference
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    line = dcc_ratios.start_line(2, 0.4)   # 1.1425 V settled, aimed 4.2 mV below for the lift: 1.1425 - 0.9 - 0.0042
    assert line.startswith(".ic v(xdcc.vint)=0.2383 v(xdcc.vctl)=0.2383 v(xdcc.d1)=-0.5 v(xdcc.vref)=0.1206 ")
    assert dcc_ratios.START_VCTL[("tt", 2, 0.4)] > dcc_ratios.START_VCTL[("tt", 2, 0.6)]
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_tt")
    with pytest.raises(spice.SimError, match="no start"):
        dcc_ratios.start_line(2, 0.4)
