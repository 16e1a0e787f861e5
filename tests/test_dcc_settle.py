"""Known-answer tests of the corrector benches' settled test (clk_out's block means) and of where a run's figures end."""

import numpy as np
import pytest

from sulvo import spice
from sulvo.characterise import dcc

PERIOD = 1e-9


def clock(duties, rise=50e-12, step=2e-12, high=1.0):
    """Trapezoidal clock from 0 to high, one period of PERIOD for each duty, rising at the start of each period."""
    t = np.arange(0, len(duties) * PERIOD + step / 2, step)
    index = np.minimum((t // PERIOD).astype(int), len(duties) - 1)
    phase = t - index * PERIOD
    width = np.asarray(duties)[index] * PERIOD
    v = np.clip(np.minimum(phase / rise, (width + rise - phase) / rise), 0, 1)
    return t, high * v


def test_a_steady_clock_has_no_spread():
    t, v = clock([0.47] * 80)
    assert dcc.level_spread(t, v, 80 * PERIOD, 1.0) < 1e-4


def test_spread_is_the_duty_moved_between_the_first_and_last_block():
    # 20 steady periods, then 60 whose duty rises by 0.1 % a period: block means 1 % apart, first to last 5 %
    duties = [0.45] * 20 + [0.45 + 0.001 * i for i in range(60)]
    t, v = clock(duties)
    assert dcc.level_spread(t, v, 80 * PERIOD, 1.0) == pytest.approx(0.05, abs=0.001)
    # falling the same way reads the same: the spread is highest less lowest, whichever comes first
    t, v = clock([0.55] * 20 + [0.55 - 0.001 * i for i in range(60)])
    assert dcc.level_spread(t, v, 80 * PERIOD, 1.0) == pytest.approx(0.05, abs=0.001)


def test_spread_is_a_share_of_vdd():
    duties = [0.45] * 20 + [0.45 + 0.001 * i for i in range(60)]
    t, v = clock(duties, high=1.8)
    assert dcc.level_spread(t, v, 80 * PERIOD, 1.8) == pytest.approx(0.05, abs=0.001)
    assert dcc.level_spread(t, v, 80 * PERIOD, 0.9) == pytest.approx(0.10, abs=0.002)


def test_only_the_last_six_blocks_count():
    # a large step 10 periods before the blocks is outside them; one at their first block is read whole
    t, v = clock([0.30] * 10 + [0.50] * 70)
    assert dcc.level_spread(t, v, 80 * PERIOD, 1.0) < 1e-4
    t, v = clock([0.30] * 30 + [0.50] * 50)
    assert dcc.level_spread(t, v, 80 * PERIOD, 1.0) == pytest.approx(0.2, abs=0.002)


def test_spread_outside_the_wave_or_garbled_fails():
    t, v = clock([0.5] * 80)
    with pytest.raises(spice.SimError):
        dcc.level_spread(t, v, 81 * PERIOD, 1.0)     # past the wave's end
    with pytest.raises(spice.SimError):
        dcc.level_spread(t, v, 50 * PERIOD, 1.0)     # its first block would start before the wave
    with pytest.raises(spice.SimError):
        dcc.level_spread(t, v[:-1], 80 * PERIOD, 1.0)
    with pytest.raises(spice.SimError):
        dcc.level_spread(t[::-1], v, 80 * PERIOD, 1.0)


@pytest.fixture
def vdd_one(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")


def test_a_settled_run_ends_where_the_deck_found_it(vdd_one):
    t, v = clock([0.5] * 140)
    t, v = t[t <= 120e-9 + 20e-12], v[t <= 120e-9 + 20e-12]
    assert dcc.run_end("settled_at = 1.2E-07\n", t, v, 300e-9) == pytest.approx(120e-9)


def test_a_run_that_reads_settled_but_moves_fails(vdd_one):
    t, v = clock([0.45 + 0.001 * i for i in range(121)])
    with pytest.raises(spice.SimError, match="spread"):
        dcc.run_end("settled_at = 1.2E-07\n", t, v, 300e-9)


def test_an_unsettled_run_ends_at_its_stop_and_a_short_one_fails(vdd_one):
    t, v = clock([0.45 + 0.001 * i for i in range(300)])
    assert dcc.run_end("", t, v, 300e-9) == pytest.approx(300e-9)
    with pytest.raises(spice.SimError, match="before"):
        dcc.run_end("", t[t <= 200e-9], v[t <= 200e-9], 300e-9)
    with pytest.raises(spice.SimError, match="ends"):
        dcc.run_end("settled_at = 1.2E-07\n", t, v, 300e-9)   # the wave runs on past the settled time


def test_a_pause_at_a_breakpoint_is_no_error_but_a_failed_analysis_is():
    spice.check_log("doAnalyses: pause requested\nsimulation interrupted\n", 0, "deck")
    with pytest.raises(spice.SimError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n", 0, "deck")
    with pytest.raises(spice.SimError):
        spice.check_log("doAnalyses: iteration limit reached\n", 0, "deck")


def test_a_steady_half_rate_clock_reads_settled_and_then_fails_the_duty():
    # clk_out at half rate near 50 % is as steady as a lock: the run ends, and the duty, taken period by period
    # against ckv, refuses it; the stop shortens such a run, it never passes one
    from sulvo import measure
    t, half = clock([0.5] * 60, step=4e-12)
    t = t * 2                                             # the same wave at 2 ns periods
    ckv_t, ckv = clock([0.4] * 120, step=4e-12)
    half = np.interp(ckv_t, t, half)
    assert dcc.level_spread(ckv_t, half, 120 * PERIOD, 1.0) < dcc.SETTLE_SPREAD
    with pytest.raises(ValueError):
        measure.duty_per_reference(ckv_t[ckv_t >= 70e-9], half[ckv_t >= 70e-9], ckv[ckv_t >= 70e-9], 0.5)


def test_the_loop_run_starts_from_its_known_charge_or_the_preset():
    from sulvo.benches import dcc as bench
    # the ramp adds vdd/2 (half of each MIM to vdd): the charge at 0 V is the settled vctl less vdd/2
    assert bench.start_vctl(0.6, "tt") == pytest.approx(0.732)
    assert bench.start_vctl(0.4, "ff_hot") > bench.start_vctl(0.6, "ff_hot")   # more skew up at 40 % input
    line = bench.start_line(0.732, 1.8)
    assert line.startswith(".ic v(xdcc.vint)=-0.168 v(xdcc.vctl)=-0.168 ")
    assert bench.start_line(1.2, 1.8).startswith(".ic v(xdcc.vint)=0.3 ")   # the sign follows the side of vdd/2
    assert bench.start_vctl(0.4, "ss_cold") is None                  # the preset, where a power-up fault was found
    assert bench.start_line(None, 1.71) == "* start: the preset"
    with pytest.raises(spice.SimError, match="corner"):
        bench.start_vctl(0.4, "nokit_tt")
    with pytest.raises(spice.SimError, match="range"):
        bench.start_line(1.7, 1.8)                                   # a garbled table entry, near the rail


def test_the_yield_sweep_can_start_every_run_from_the_preset(monkeypatch):
    from sulvo.benches import dcc as bench
    monkeypatch.setenv("SIGNOFF_DCC_START", "preset")
    assert bench.start_vctl(0.6, "tt") is None
    assert bench.start_vctl(0.4, "ff_hot") is None
    monkeypatch.setenv("SIGNOFF_DCC_START", "charged")               # a misspelt mode fails
    with pytest.raises(spice.SimError, match="SIGNOFF_DCC_START"):
        bench.start_vctl(0.6, "tt")
