# Tests of the model-against-transistor comparison: known trajectories, block tables, delays, both orders.
import numpy as np
import pytest

from model import loop, presets
from sulvo import agreement
from sulvo.benches import loop as loop_bench

T_REF = 20e-9
TAU = 389e-12
KT = 68e-15


def decay(cycles=60, start=600e-12, rate=0.8, floor=5e-12):
    """A step settling geometrically onto a small alternating limit cycle."""
    k = np.arange(cycles)
    return start * rate ** k + floor * (-1.0) ** k


def test_identical_trajectories_give_zero():
    e = decay()
    result = agreement.step_error(e, e.copy(), 600e-12, TAU, centre=0.0)
    assert result.settle_pct == 0 and result.rms_pct == 0 and result.pct == 0


def test_offset_gives_its_share_of_the_step():
    e = decay()
    result = agreement.step_error(e, e + 30e-12, 600e-12, 150e-12)   # each run's own settled phase
    assert result.settle_pct == 0
    assert result.rms_pct == pytest.approx(5.0)
    assert agreement.step_error(e, e - 30e-12, -600e-12, 150e-12).rms_pct == pytest.approx(5.0)


def test_scale_gives_its_share_of_the_step():
    e = decay(floor=0.0)
    result = agreement.step_error(e, 1.1 * e, 600e-12, 150e-12, centre=0.0)
    assert result.rms_pct == pytest.approx(100 * 0.1 * np.sqrt(np.mean(e ** 2)) / 600e-12)


def test_cycle_shift_shows_in_the_settling_time():
    e = decay(floor=0.0)
    late = np.r_[e[:1], e[:1], e[:-2]]             # the model two cycles late
    result = agreement.step_error(e, late, 600e-12, TAU, centre=0.0)
    k = agreement.step_error(e, e, 600e-12, TAU, centre=0.0).settle_transistor
    assert result.settle_model == k + 2
    assert result.settle_pct == pytest.approx(200 / k)
    early = agreement.step_error(late, e, 600e-12, TAU, centre=0.0)   # swapped: the share is of the transistor's
    assert early.settle_pct == pytest.approx(200 / (k + 2))
    assert result.rms_pct > 0


def test_worst_step_in_both_orders():
    small = agreement.StepError(10, 11, 10.0, 3.0)
    large = agreement.StepError(10, 10, 0.0, 15.0)
    assert agreement.worst({"aid": small, "bb": large}) == ("bb", 15.0)
    assert agreement.worst({"bb": small, "aid": large}) == ("aid", 15.0)
    assert small.pct == 10.0 and large.pct == 15.0


@pytest.mark.parametrize("tr, mo", [([], []), (decay(), decay()[:-1]), (decay()[:-1], decay()),
                                    (np.r_[decay()[:-1], np.nan], decay()), (decay(), np.r_[np.inf, decay()[1:]])])
def test_garbled_trajectories_raise(tr, mo):
    with pytest.raises(ValueError):
        agreement.step_error(tr, mo, 600e-12, TAU, centre=0.0)


def test_bad_step_or_unsettled_run_raises():
    e = decay()
    with pytest.raises(ValueError):
        agreement.step_error(e, e, 0.0, TAU, centre=0.0)
    with pytest.raises(ValueError):
        agreement.step_error(e, e, np.nan, TAU, centre=0.0)
    with pytest.raises(ValueError):
        agreement.step_error(e, np.full_like(e, 1e-9), 600e-12, TAU, centre=0.0)   # model never settles
    with pytest.raises(ValueError):
        agreement.step_error(np.zeros(20), np.zeros(20), 600e-12, TAU, centre=0.0)  # settled from the start
    with pytest.raises(ValueError):
        agreement.worst({})


def grid(bow=2e-12):
    """The loop bench's grid at coarse 100 with a known bow: fine 128 sits bow above the chord; 812.5 MHz
    at coarse 100, fine 128."""
    def period(c, f):
        return 1 / 812.5e6 + (c - 100) * 4e-12 + (f - 128) * KT + bow * (((128 - 127.5) / 127.5) ** 2
                                                                          - ((f - 127.5) / 127.5) ** 2)
    codes = [(100, 0)] + [(c, 128) for c in range(98, 103)] + [(100, 255)]
    return codes, [1 / period(c, f) for c, f in codes], period


def test_grid_dco_is_exact_on_a_quadratic_fine_bank():
    codes, freqs, period = grid()
    dco = agreement.GridDco(codes, freqs)
    for c, f in ((100, 0), (100, 255), (101, 128), (99, 56), (102, 200)):
        assert dco.period(c, f) == pytest.approx(period(c, f), abs=1e-17)
    shifted = agreement.GridDco(codes, freqs, 1e-12)
    assert shifted.period(99, 56) - dco.period(99, 56) == pytest.approx(1e-12, abs=1e-18)
    with pytest.raises(ValueError):
        dco.period(103, 128)                 # not measured: no period


def test_grid_dco_refuses_garbled_grids():
    codes, freqs, _ = grid()
    with pytest.raises(ValueError):
        agreement.GridDco(codes[1:], freqs)
    with pytest.raises(ValueError):
        agreement.GridDco(codes, np.r_[freqs[:-1], np.nan])
    with pytest.raises(ValueError):
        agreement.GridDco(codes[1:-1], freqs[1:-1])     # no fine 0 and 255
    with pytest.raises(ValueError):
        agreement.GridDco(codes, freqs[::-1])             # fine 255 faster than fine 0


DTC_CODES = [(0, 0), (8, 0), (16, 0), (24, 0), (0, 64), (0, 127), (16, 64)]


def dtc_table(t0=0.8e-9, tap=113e-12, lsb=1.27e-12):
    return {(dc, df): t0 + dc * tap + df * lsb for dc, df in DTC_CODES}


def test_dtc_table_known_gains():
    dtc = agreement.TableDtc(dtc_table())
    assert dtc.t0 == pytest.approx(0.8e-9)
    assert dtc.delay(5, 30) == pytest.approx(5 * 113e-12 + 30 * 1.27e-12)
    assert dtc.delay(28, 0) == pytest.approx(28 * 113e-12)        # beyond the last tap: the line
    with pytest.raises(ValueError):
        dtc.delay(32, 0)
    with pytest.raises(ValueError):
        agreement.TableDtc({k: v for k, v in dtc_table().items() if k != (0, 0)})
    with pytest.raises(ValueError):
        agreement.TableDtc({**dtc_table(), (8, 0): np.nan})
    with pytest.raises(ValueError):
        agreement.TableDtc(dtc_table(tap=-113e-12))


def test_update_delay_and_retime_delays_known_edges():
    ref = np.arange(1, 11) * T_REF
    t = np.arange(0, 11 * T_REF, 0.1e-9)
    fine = np.floor((t - 10.6e-9) / T_REF) % 2 * 10 + 50      # changes 10.6 ns after each edge
    assert agreement.update_delay(t, np.full_like(t, 101), fine, ref) == pytest.approx(10.6e-9, abs=0.11e-9)
    with pytest.raises(ValueError):
        agreement.update_delay(t, np.full_like(t, 101), np.full_like(t, 50), ref)   # codes never move
    # held codes in most cycles: eight changes give the delay, seven do not
    ref = np.arange(1, 41) * T_REF
    t = np.arange(0, 41 * T_REF, 0.1e-9)
    for changes in (8, 7):
        fine = np.floor(np.clip((t - 10.6e-9) / T_REF, 0, changes)) % 2 * 10 + 50
        if changes == 8:
            assert agreement.update_delay(t, np.full_like(t, 101), fine, ref) == pytest.approx(10.6e-9, abs=0.11e-9)
        else:
            with pytest.raises(ValueError):
                agreement.update_delay(t, np.full_like(t, 101), fine, ref)
    ref = np.arange(1, 9) * T_REF
    ckv = np.arange(0, 9 * T_REF, 1.23e-9)
    fb = ref + 40e-12
    div = np.array([ckv[ckv < f - 0.9e-9][-1] - 0.3e-9 for f in fb])  # the divider 0.3 ns before a ckv edge
    lag = agreement.retime_delays(ckv, div, fb, ref)
    expected = [f - ckv[ckv > d][0] for d, f in zip(div, fb)]
    assert np.allclose(lag, expected) and np.all(lag > 0.9e-9)
    with pytest.raises(ValueError):
        agreement.retime_delays(ckv, div, fb[:-1], ref)                 # a feedback edge missing


def test_preset_period_reads_the_last_feedback_period():
    fb = np.array([10e-9, 29.7e-9, 49.4e-9, 69.1e-9])
    assert agreement.preset_period(fb, 16, 20e-9) == pytest.approx(19.7e-9 / 16)
    assert agreement.preset_period(fb, 8, 20e-9) == pytest.approx(19.7e-9 / 8)
    with pytest.raises(ValueError):
        agreement.preset_period(fb, 16, 60e-9)
    with pytest.raises(ValueError):
        agreement.preset_period(fb, 16, 60e-9, average=True)


def test_preset_period_averages_the_settled_periods():
    fb = np.cumsum([5e-9, 19.0e-9, 20.2e-9, 19.8e-9, 20.6e-9])          # settled from the second: 19.0 left out
    assert agreement.preset_period(fb, 16, 20e-9, average=True) == pytest.approx(20.2e-9 / 16)
    assert agreement.preset_period(fb, 16, 20e-9) == pytest.approx(20.6e-9 / 16)   # the last alone
    assert agreement.preset_period(fb, 8, 20e-9, average=True) == pytest.approx(20.2e-9 / 8)


def model_blocks(period_offset=0.0, kt_scale=1.0):
    codes, freqs, period = grid()
    if kt_scale != 1.0:
        freqs = [1 / (period(c, 128) + (f - 128) * KT * (kt_scale - 1) + (period(c, f) - period(c, 128)))
                 for c, f in codes]
    window = dict(bbpd_zero=-1e-12, dz_lo=-380e-12, dz_hi=398e-12, tau_dz=TAU)
    return agreement.preset_blocks(codes, freqs, dtc_table(), window, 0.87e-9, 10.6e-9, T_REF, period_offset)[0]


def settings():
    return presets.design(100, 128, KT, 113e-12, 1.27e-12, TAU)


def transistor_like(blocks, start=1.5 * TAU + 8e-12, cycles=80):
    run = loop.simulate(blocks, settings(), cycles, start_phase=start)
    return run.error[1:]


def test_model_against_itself_gives_zero_and_lands_on_the_first_error():
    blocks = model_blocks()
    error = transistor_like(blocks, start=1.5 * TAU + 0.3e-9)
    steps, model, start = agreement.compare_tt(blocks, settings(), error, presets.KICK_CYCLE - 1, TAU,
                                               blocks.dz_centre)
    assert model["error"][1] == pytest.approx(error[0], abs=1e-15)
    assert start == pytest.approx(1.5 * TAU + 0.3e-9, abs=1e-14)
    assert steps["aid"].pct == pytest.approx(0, abs=1e-4) and steps["bb"].pct == pytest.approx(0, abs=1e-4)
    assert steps["aid"].settle_transistor > 0 and steps["bb"].settle_transistor > 0


def test_a_dco_gain_or_frequency_error_shows():
    error = transistor_like(model_blocks(kt_scale=2.0), start=1.5 * TAU + 0.3e-9)
    steps, _, _ = agreement.compare_tt(model_blocks(), settings(), error, presets.KICK_CYCLE - 1, TAU, 8e-12)
    assert max(s.pct for s in steps.values()) > 20
    error = transistor_like(model_blocks(period_offset=1e-12), start=1.5 * TAU + 0.3e-9)
    steps, _, _ = agreement.compare_tt(model_blocks(), settings(), error, presets.KICK_CYCLE - 1, TAU, 8e-12)
    assert max(s.pct for s in steps.values()) > 10


def test_short_kick_run_compares_the_bang_bang_step():
    blocks = model_blocks()
    s = settings()
    s.kick_cycle = 4
    error = loop.simulate(blocks, s, 30, start_phase=5e-12).error      # from edge 0, in lock
    steps, _, _ = agreement.compare_kick(blocks, s, error, 0, 4, 6)
    assert list(steps) == ["bb"] and steps["bb"].pct == 0
    assert steps["bb"].settle_transistor > 0
    moved, _, _ = agreement.compare_kick(blocks, s, error + 20e-12, 0, 4, 6)   # same shape, 20 ps off
    assert moved["bb"].rms_pct > 5
    with pytest.raises(ValueError):
        agreement.compare_kick(blocks, s, error[:8], 0, 4, 6)
    with pytest.raises(ValueError):
        agreement.compare_kick(blocks, s, np.r_[np.nan, error[1:]], 0, 4, 6)


def test_filter_decisions_replay_the_delta_sigma():
    # the model's own filter at a one-LSB tracking step: random decisions, the gear from update 20; the replay
    # reads every decision back from the codes where the sign of the code's move would not
    s = loop.Settings(preset_fine=120, alpha_acq=288, beta_acq=18, alpha_trk=16, beta_trk=1, beta_trk_frac=0,
                      gear_cycles=20, **loop.COSIM_TIES)
    logic = loop.Logic(s)
    rng = np.random.default_rng(5)
    decisions, codes, gears = [], [], []
    for k in range(200):
        early = bool(rng.random() < 0.5)
        gears.append(bool(logic.tracking))
        logic.step(early, False, False)
        if k >= loop.MAP_EDGES:       # the first updates hold
            decisions.append(early)
            codes.append(logic.fine)
    acquire, track = (288, 18 << 8), (16, 1 << 8)
    gains = [(track, acquire) if g else (acquire, track) for g in gears[loop.MAP_EDGES:]]
    assert agreement.filter_decisions(codes, gains, 120).tolist() == decisions
    late = [(acquire, track)] * len(codes)                        # the gear read late: the other gear is tried
    assert agreement.filter_decisions(codes, late, 120).tolist() == decisions
    with pytest.raises(ValueError):
        agreement.filter_decisions(codes, gains, 121)             # another preset: the codes do not follow
    with pytest.raises(ValueError):
        agreement.filter_decisions(codes[:-1], gains, 120)        # a pair of gains for each update


def test_bbpd_zero_from_decisions_both_signs():
    error = np.linspace(-60e-12, 60e-12, 41)
    for zero in (-12e-12, 9e-12):
        found, gap, wrong = agreement.loop_bbpd_zero(error, error < zero)
        assert abs(found - zero) <= 1.5e-12 and gap == pytest.approx(3e-12) and wrong == 0
    flipped = error < -12e-12
    flipped[np.argmin(np.abs(error - 30e-12))] = True                   # one early decision far on the late side
    assert agreement.loop_bbpd_zero(error, flipped)[2] == 1
    with pytest.raises(ValueError):
        agreement.loop_bbpd_zero(error, np.ones_like(error, bool))      # never flips
    with pytest.raises(ValueError):
        agreement.loop_bbpd_zero(np.r_[error[:-1], np.nan], error < 0)
    error = np.linspace(-60e-12, 60e-12, 41)
    assert agreement.loop_bbpd_zero(error, error > -12e-12)[2] > 10    # decisions of the wrong sense


def code_decisions(zeros, per_code=41, step=0.025e-12):
    """Errors about -18 ps and the decisions of a detector whose zero is zeros[code] for each code's edges."""
    error, early, codes = [], [], []
    for code, zero in zeros.items():
        e = -18e-12 + (np.arange(per_code) - per_code // 2) * step * 10
        error += list(e)
        early += list(e < zero)
        codes += [code] * per_code
    return np.array(error), np.array(early), codes


def test_bbpd_zeros_by_code_known_answer_both_orders():
    a, b, c = (8, 33), (5, 57), (0, 0)
    for za, zb in ((-19.5e-12, -17.8e-12), (-17.8e-12, -19.5e-12)):
        error, early, codes = code_decisions({a: za, b: zb})
        # a third code whose decisions never flip: all late, well above either zero
        error, early, codes = np.r_[error, -12e-12, -11e-12], np.r_[early, False, False], codes + [c, c]
        pooled, gap, zeros, wrong = agreement.loop_bbpd_zeros(error, early, codes)
        assert wrong == 0 and c not in zeros and zeros     # the code that never flips keeps the pooled zero
        for code, truth in ((a, za), (b, zb)):
            assert abs(zeros.get(code, pooled) - truth) <= 0.5e-12


def test_bbpd_zeros_take_the_split_nearest_the_pooled_zero():
    # one code: early up to -19.4 ps, late from -19.3 ps, and an early outlier at -10 ps among the late ones
    error = np.r_[np.linspace(-22e-12, -19.4e-12, 8), np.linspace(-19.3e-12, -9e-12, 8), np.linspace(-20e-12, -16e-12, 9)]
    early = np.r_[np.ones(8, bool), np.zeros(8, bool), np.linspace(-20e-12, -16e-12, 9) < -18e-12]
    early[np.argmin(np.abs(error[:16] + 10e-12))] = True
    codes = [(8, 33)] * 16 + [(2, 65)] * 9
    pooled, _, zeros, wrong = agreement.loop_bbpd_zeros(error, early, codes)
    assert set(zeros) == {(8, 33)} and wrong == 1
    assert -19.4e-12 < zeros[(8, 33)] < -19.3e-12          # not past the outlier, which counts as the one off


def test_bbpd_zeros_a_code_that_never_flips_against_the_pooled_zero():
    error, early, codes = code_decisions({(8, 33): -18e-12})
    # two early decisions of another code 1 ps on the late side of the pooled zero: its own zero past them
    near = agreement.loop_bbpd_zeros(np.r_[error, -17.2e-12, -17e-12], np.r_[early, True, True], codes + [(0, 0)] * 2)
    assert near[3] == 0 and -17e-12 < near[2][(0, 0)] < -16e-12
    # the same 8 ps late: a misread, not an edge
    with pytest.raises(ValueError):
        agreement.loop_bbpd_zeros(np.r_[error, -10e-12, -9e-12], np.r_[early, True, True], codes + [(0, 0)] * 2)


def test_bbpd_zeros_reject_a_code_zero_far_from_the_pooled_one_and_garbled_input():
    error, early, codes = code_decisions({(8, 33): -18e-12, (5, 57): -18e-12, (2, 65): -18e-12})
    far = np.array([c == (2, 65) for c in codes]) & (error > -18e-12) & (error < -12e-12)
    with pytest.raises(ValueError):                 # one code flipping 6 ps late: a misread, not an edge
        agreement.loop_bbpd_zeros(error, early | far, codes)
    with pytest.raises(ValueError):
        agreement.loop_bbpd_zeros(error, early, codes[:-1])
    with pytest.raises(ValueError):
        agreement.loop_bbpd_zeros(np.r_[error[:-1], np.nan], early, codes)


def test_model_takes_a_codes_own_bbpd_zero():
    from dataclasses import replace
    blocks = model_blocks()
    every = {(dc, df): -6e-12 for dc in range(32) for df in range(128)}
    start = 1.5 * TAU + 0.3e-9
    shifted = loop.simulate(replace(blocks, bbpd_zero=-6e-12), settings(), 60, start_phase=start).error
    by_code = loop.simulate(replace(blocks, bbpd_code_zero=every), settings(), 60, start_phase=start).error
    plain = loop.simulate(blocks, settings(), 60, start_phase=start).error
    other = loop.simulate(replace(blocks, bbpd_code_zero={(99, 999): -6e-12}), settings(), 60,
                          start_phase=start).error
    assert np.array_equal(by_code, shifted) and not np.array_equal(by_code, plain)
    assert np.array_equal(other, plain)             # a code the run never meets changes nothing


def unusable_run():
    """Window, waves and a figure sink for a run whose codes never change: no comparison can be made."""
    window = dict(bbpd_zero=-1e-12, dz_lo=-380e-12, dz_hi=398e-12, tau_dz=TAU)
    t = np.arange(0, 100e-9, 25e-12)
    return window, (t, {n: np.zeros_like(t) for n in loop_bench.WAVES}), []


def test_a_comparison_that_cannot_run_prints_no_figure(tmp_path, capsys):
    codes, freqs, _ = grid()
    window, waves, printed = unusable_run()
    result = agreement.model_agreement(settings(), codes, freqs, dtc_table(), window, np.array([10e-9, 30e-9]),
                                       65e-9, waves, np.array([]), np.array([]), 15, 1.8, tmp_path,
                                       lambda name, value: printed.append(name))
    assert result is None and printed == []
    assert "model_error_pct: no comparison" in capsys.readouterr().out


def test_the_corner_comparison_that_cannot_run_prints_no_figure(tmp_path, capsys):
    codes, freqs, _ = grid()
    window, waves, printed = unusable_run()
    result = agreement.model_agreement_kick(settings(), codes, freqs, dtc_table(), window,
                                            np.array([150e-9, 170e-9]), 145e-9, waves, np.array([]),
                                            np.array([]), 4, 1.8, tmp_path, lambda name, value: printed.append(name))
    assert result is None and printed == []
    assert "model_error_pct: no comparison" in capsys.readouterr().out


def test_dtc_scale_known_slope_and_intercept():
    codes = np.array([0.0, 307e-12, 615e-12, 922e-12, 0.0, 307e-12])
    scale, intercept = agreement.dtc_scale(700e-12 + 1.026 * codes, codes)
    assert scale == pytest.approx(1.026, abs=1e-9) and intercept == pytest.approx(700e-12, abs=1e-18)
    scale, _ = agreement.dtc_scale(700e-12 + 0.97 * codes, codes)   # a short DTC reads below one
    assert scale == pytest.approx(0.97, abs=1e-9)


def test_dtc_scale_rejects_garbled_or_foreign_runs():
    codes = np.array([0.0, 307e-12, 615e-12, 922e-12])
    with pytest.raises(ValueError):
        agreement.dtc_scale(codes[:3], codes)                         # unequal lengths
    with pytest.raises(ValueError):
        agreement.dtc_scale(np.array([0.0, np.nan, 1e-12, 2e-12]), codes)
    with pytest.raises(ValueError):
        agreement.dtc_scale(np.full(4, 700e-12), np.full(4, 5e-12))   # codes that never move
    with pytest.raises(ValueError):
        agreement.dtc_scale(700e-12 + 2 * codes, codes)               # twice the table: not the same DTC


def test_scaled_table_keeps_code_zero():
    table = {(0, 0): 600e-12, (8, 0): 1500e-12, (0, 127): 700e-12}
    scaled = agreement.scaled_table(table, 1.02)
    assert scaled[(0, 0)] == 600e-12
    assert scaled[(8, 0)] == pytest.approx(600e-12 + 1.02 * 900e-12)
    assert scaled[(0, 127)] == pytest.approx(600e-12 + 1.02 * 100e-12)


def one_step_inputs(truth, start=1.5 * TAU + 0.3e-9):
    run = loop.simulate(truth, settings(), 80, start_phase=start)
    error = np.asarray(run.error[1:])
    return error, error[loop.MAP_EDGES:] < truth.bbpd_zero


def test_one_step_model_against_itself_misses_nothing():
    blocks = model_blocks()
    error, early = one_step_inputs(blocks)
    misses = agreement.one_step_misses(blocks, settings(), error, early, 1.5 * TAU + 0.3e-9)
    assert len(misses) == len(error) - loop.MAP_EDGES
    assert np.max(np.abs(misses)) < 1e-15


@pytest.mark.parametrize("offset", [0.1e-12, -0.1e-12])
def test_one_step_reads_a_period_error_a_cycle(offset):
    # the run's DCO offset periods long: each divider cycle ends p (16 or 17) offsets later than the plant says
    error, early = one_step_inputs(model_blocks(period_offset=offset))
    misses = agreement.one_step_misses(model_blocks(), settings(), error, early, 1.5 * TAU + 0.3e-9)
    assert 16 * abs(offset) <= np.sign(offset) * np.mean(misses) <= 17 * abs(offset)


def test_one_step_refuses_garbled_inputs():
    blocks = model_blocks()
    error, early = one_step_inputs(blocks)
    with pytest.raises(ValueError):
        agreement.one_step_misses(blocks, settings(), error, early[:-1], 0.0)
    bad = error.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        agreement.one_step_misses(blocks, settings(), bad, early, 0.0)
    with pytest.raises(ValueError):
        agreement.one_step_misses(blocks, settings(), error[:loop.MAP_EDGES], early[:0], 0.0)
