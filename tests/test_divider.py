"""Known-answer tests of the divider bench's period count against the register's N, and its held-level check."""

import numpy as np
import pytest

from sulvo import spice
from sulvo.benches import divider, divider_rates
from sulvo.characterise import divider as characterise
from sulvo.characterise.divider import REGISTER, START_N


def edges(n_list, period=1e-9, start=10e-9):
    """ckv rising edges every period, and ckdiv rises after n_list[k] of them for period k."""
    ck = start + period * np.arange(sum(n_list) + 5)
    div = start + period * np.concatenate([[0], np.cumsum(n_list)])
    return ck, div


def test_stepped_periods_counted_against_the_held_n():
    n_list = [10, 11] * 6
    ck, div = edges(n_list)
    changes = [(div[k] - 5e-9, n_list[k]) for k in range(len(n_list))]
    errors, checked, found = divider_rates.judge_stepped(ck, div, changes, div[0] - 1e-9, len(n_list))
    assert (errors, checked) == (0, len(n_list))
    assert found == list(zip(n_list, n_list))


def test_a_swallow_missed_and_a_period_missing_are_errors():
    n_list = [10, 11] * 6
    counted = list(n_list)
    counted[5] = 10  # the 11 of period 5 came out as 10
    ck, div = edges(counted)
    changes = [(div[k] - 5e-9, n_list[k]) for k in range(len(n_list))]
    errors, checked, _ = divider_rates.judge_stepped(ck, div, changes, div[0] - 1e-9, len(n_list))
    assert (errors, checked) == (1, 12)
    # the last two output edges never came: two planned periods unchecked count as errors
    errors, checked, _ = divider_rates.judge_stepped(ck, div[:-2], changes, div[0] - 1e-9, len(n_list))
    assert (errors, checked) == (1 + 2, 10)


def test_period_starting_at_a_change_is_left_out():
    n_list = [20, 21, 20, 21]
    ck, div = edges(n_list)
    changes = [(div[k] - 5e-9, n_list[k]) for k in range(4)]
    changes[2] = (div[2] - 0.3e-9, n_list[2])  # within GUARD of the edge: ambiguous
    errors, checked, _ = divider_rates.judge_stepped(ck, div, changes, div[0] - 1e-9, 4)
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
    assert divider_rates.register_levels(t, v, (10, 11), 10e-9) == pytest.approx((1.1, 0.4))
    # N 20/21: p2 and p4 high (pr4b low), p1 and p3 low
    v = {"pr0": flat, "pr1": low * 2, "pr2": dip, "pr3": low, "pr4b": low}
    assert divider_rates.register_levels(t, v, (20, 21), 10e-9) == pytest.approx((1.1, 0.8))


def test_register_levels_with_nothing_after_the_start_fails():
    t = np.linspace(0, 100e-9, 11)
    v = {name: np.zeros_like(t) for name in REGISTER}
    with pytest.raises(spice.SimError):
        divider_rates.register_levels(t, v, (10, 11), 200e-9)


def pulses(t, rises, width):
    """0 / 1.8 V square pulses of a width from each rise time."""
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + width)] = 1.8
    return v


def restart_waves(n=16, ck_phase=0.4e-9, period=1.25e-9, first_out=None, compares=(), sign_high=False):
    """One restart released by the ckref rise at 30 ns; the divider's first output edge after n + 1 ckv rises."""
    t = np.arange(0, 120e-9, 5e-12)
    ck = ck_phase + period * np.arange(100)
    after = ck[ck > 30e-9]
    first = after[n] + 0.1e-9 if first_out is None else first_out        # the (n + 1)th rise, then clock-to-q
    div = [12e-9, 20.8e-9, first, first + n * period]                    # before, forced by the hold, then free
    ref = 10e-9 + 20e-9 * np.arange(6)
    later = max(50e-9, first + 0.6e-9)
    rst = [10.2e-9, later + 0.2e-9] + list(compares)
    v = {"ckref": pulses(t, ref, 10e-9), "ckv": pulses(t, ck, period / 2), "ckdiv": pulses(t, div, 1.5e-9),
         "ckfb": pulses(t, np.array(div) + 0.6e-9, 1.5e-9), "restart": pulses(t, [20.6e-9], 20e-9),
         "rst": pulses(t, rst, 0.2e-9), "sign": pulses(t, [31e-9], 5e-9) if sign_high else np.zeros_like(t)}
    return t, v


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_restart_counted_from_its_release(vdd):
    errors, rows = divider.check_restarts(*restart_waves(), [16])
    assert errors == 0
    row = rows[0]
    assert row["release"] == pytest.approx(30e-9, abs=6e-12)
    assert (row["count_first"], row["count_second"], row["held_compares"]) == (17, 16, 0)
    assert row["first_edge"] == pytest.approx(0.4e-9 + 16 * 1.25e-9 + 0.1e-9, abs=6e-12)
    assert row["next_compare"] == pytest.approx(0.2e-9, abs=6e-12)
    # the first ckv rise after the release too soon to count: n + 2 rises, still the design's
    after = 0.4e-9 + 1.25e-9 * np.arange(100)
    after = after[after > 30e-9]
    errors, rows = divider.check_restarts(*restart_waves(first_out=after[17] + 0.1e-9), [16])
    assert errors == 0 and rows[0]["count_first"] == 18


def test_restart_faults_are_errors(vdd):
    ck_after = 0.4e-9 + 1.25e-9 * np.arange(100)
    ck_after = ck_after[ck_after > 30e-9]
    cases = [restart_waves(compares=[30.2e-9]),                      # a comparison at the releasing edge
             restart_waves(first_out=ck_after[15] + 0.1e-9),         # first period one ckv period short
             restart_waves(first_out=ck_after[18] + 0.1e-9),         # n + 3: a ckv period too many
             restart_waves(sign_high=True)]                           # DN not cleared
    for t, v in cases:
        errors, _ = divider.check_restarts(t, v, [16])
        assert errors == 1
    # a planned restart that never came
    errors, _ = divider.check_restarts(*restart_waves(), [16, 21])
    assert errors == 1


def test_restart_with_a_missing_or_garbled_wave_fails(vdd):
    t, v = restart_waves()
    del v["rst"]
    with pytest.raises(spice.SimError):
        divider.check_restarts(t, v, [16])
    t, v = restart_waves()
    v["ckdiv"] = v["ckdiv"][:-3]
    with pytest.raises(spice.SimError):
        divider.check_restarts(t, v, [16])
    t, v = restart_waves()
    v["ckv"][100] = np.nan
    with pytest.raises(spice.SimError):
        divider.check_restarts(t, v, [16])


def test_first_change_after_a_warm_start():
    period = 1e-9
    # from the pre-run's last output edge: START_N periods on; the change half of them before that edge
    assert characterise.first_output_edge(100e-9, period) == pytest.approx(100e-9 + START_N * period)
    # a warm start at 110 ns: the change at 108 ns would come before it, so one output period more
    edge = characterise.first_output_edge(100e-9, period, 110e-9)
    assert edge == pytest.approx(100e-9 + 2 * START_N * period)
    assert edge - 0.5 * START_N * period >= 110e-9 + characterise.WARM_LEAD
    # a warm start just past the change's latest time: unmoved only with WARM_LEAD to spare
    assert characterise.first_output_edge(100e-9, period, 107.4e-9) == pytest.approx(100e-9 + START_N * period)
    assert characterise.first_output_edge(100e-9, period, 107.6e-9) == pytest.approx(100e-9 + 2 * START_N * period)


def test_warm_deck_keeps_the_power_up_times(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    changes = [(133.1e-9, 8), (140e-9, 9)]
    cold = characterise.body("divider_1", changes, 300e-9, 17e-12, dtc=False)
    warm = characterise.body("divider_1", changes, 300e-9, 17e-12, dtc=False,
                             warm=characterise.dco.Warm((0, 0), 120e-9, {"xdco.n3": 0.9, "ckdiv": 1.8}))
    assert "vdco vdd_dco 0 PWL(0 0 5.0e-09 1.8)" in cold and "\n.ic " not in cold
    assert "vdco vdd_dco 0 1.8\n" in warm and ".ic v(xdco.n3)=0.9\n" in warm and ".ic v(ckdiv)=1.8\n" in warm
    assert "1.331000e-07 1.8 1.332000e-07 0" in cold and "1.310000e-08 1.8 1.320000e-08 0" in warm   # p3: 16 -> 8
    assert ".tran 1.700e-11 3.000000e-07 " in cold and ".tran 1.700e-11 1.800000e-07 " in warm
    assert "write divider_pre.raw" in characterise.body("divider_pre", [], 120e-9, 12e-12, dtc=False,
                                                        save_state=True)
    # the pulse clock's warm start: only a whole number of its periods in, so the pulse runs on in phase
    pulse = characterise.body("divider_1", changes, 300e-9, 50e-12, pulse_mhz=500, dtc=False,
                              warm=characterise.dco.Warm((0, 0), 120e-9, {"ckdiv": 1.8}))
    assert "PULSE(0 1.8 0 60p 60p" in pulse and ".ic v(ckdiv)=1.8\n" in pulse and "60 clock periods" in pulse
    assert ".tran 5.000e-11 1.800000e-07 " in pulse and "1.310000e-08 1.8 1.320000e-08 0" in pulse
    assert "write divider_pre.raw" in characterise.body("divider_pre", [], 112e-9, 50e-12, pulse_mhz=500, dtc=False,
                                                        save_state=True)
    for off_grid in (121e-9, 120.5e-9, 0.0):
        with pytest.raises(ValueError):
            characterise.body("divider_1", changes, 300e-9, 50e-12, pulse_mhz=500, dtc=False,
                              warm=characterise.dco.Warm((0, 0), off_grid, {}))
    cold_pulse = characterise.body("divider_1", changes, 300e-9, 50e-12, pulse_mhz=500, dtc=False)
    assert "\n.ic " not in cold_pulse and "write " not in cold_pulse


def test_dtc_deck_after_a_warm_start_from_the_first_change():
    period, first_edge = 1e-9, 140e-9
    assert divider.dtc_job(period, first_edge, None) == (divider.DTC_CHANGES, divider.DTC_RUN, divider.DTC_FROM)
    warm = characterise.dco.Warm((0, 0), 120e-9, {})
    changes, stop, judged = divider.dtc_job(period, first_edge, warm)
    change = first_edge - 0.5 * START_N * period                      # where the sequence decks change first
    assert changes == [(change, 8)] and judged == pytest.approx(change + divider.DTC_SETTLE)
    assert stop - judged == pytest.approx(divider.DTC_RUN - divider.DTC_FROM)   # the same 30 ns judged
