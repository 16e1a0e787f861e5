"""Known-answer tests of the waveform measurements and the closed-loop figures."""

import numpy as np
import pytest

from sulvo import lockfig, measure


def square(period, duty, cycles, rise=20e-12, points=400, delay=0.0):
    """Trapezoidal clock, 0 to 1 V, with finite edges."""
    t = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(np.minimum(phase / rise, (high + rise - phase) / rise), 0, 1)
    return t, v


def test_crossings_rise_and_fall_of_a_sine():
    f = 100e6
    t = np.linspace(0, 50e-9, 20001)
    v = -np.cos(2 * np.pi * f * t)     # rises through 0 at 2.5 ns, falls at 7.5 ns
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise[:3] == pytest.approx([2.5e-9, 12.5e-9, 22.5e-9], abs=1e-13)
    assert fall[:3] == pytest.approx([7.5e-9, 17.5e-9, 27.5e-9], abs=1e-13)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "up")


def test_frequency_and_periods():
    edges = 3e-9 + np.arange(20) * 1.25e-9
    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-9)
    assert measure.periods(edges) == pytest.approx(np.full(19, 1.25e-9))
    with pytest.raises(ValueError):
        measure.frequency(edges[:2])


def test_settled_frequency_known_answer_and_its_last_periods():
    edges = np.arange(40) * 2e-9                                    # 500 MHz
    assert measure.settled_frequency(edges, 16, 1e-3) == pytest.approx(500e6, rel=1e-9)
    slow_then_fast = np.r_[np.arange(8) * 4e-9, 28e-9 + np.arange(1, 34) * 2e-9]   # 250 MHz, then 500 MHz
    assert measure.settled_frequency(slow_then_fast, 16, 1e-3) == pytest.approx(500e6, rel=1e-9)


@pytest.mark.parametrize("step", [1e-3, -1e-3])
def test_settled_frequency_fails_while_the_period_still_moves(step):
    periods = 2e-9 * (1 + step * np.arange(40) / 40)               # 0.1 % over the run, either way
    edges = np.r_[0, np.cumsum(periods)]
    with pytest.raises(ValueError, match="not settled"):
        measure.settled_frequency(edges, 16, 2e-4)
    assert measure.settled_frequency(edges, 16, 1e-3) == pytest.approx(1 / np.mean(periods[-16:]), rel=1e-4)


@pytest.mark.parametrize("edges", [np.arange(32) * 2e-9, np.r_[np.arange(39) * 2e-9, np.nan], np.arange(40)[::-1] * 2e-9])
def test_settled_frequency_short_garbled_or_falling_edges_fail(edges):
    with pytest.raises(ValueError):
        measure.settled_frequency(edges, 16, 1e-3)


def test_duty_known_and_not_its_complement():
    t, v = square(1e-9, 0.3, 20)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.3, abs=0.002)
    t, v = square(1e-9, 0.62, 20)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.62, abs=0.002)


def test_phase_error_sign_and_slope():
    ref = np.arange(100) * 20e-9
    fb = ref + 15e-12
    assert measure.phase_error(ref, fb) == pytest.approx(np.full(100, 15e-12))
    fb = ref - 40e-12
    assert measure.phase_error(ref, fb) == pytest.approx(np.full(100, -40e-12))
    slow = ref * (1 + 50e-6) + 5e-12   # feedback period 50 ppm long: runs slow
    assert measure.slope_ppm(measure.phase_error(ref, slow), 20e-9) == pytest.approx(-50, rel=1e-3)
    fast = ref * (1 - 20e-6)
    assert measure.slope_ppm(measure.phase_error(ref, fast), 20e-9) == pytest.approx(20, rel=1e-3)


def test_phase_error_missing_edge_fails():
    ref = np.arange(10) * 20e-9
    fb = np.delete(ref + 1e-12, 5)
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb)


@pytest.mark.parametrize("offset", [0.0, 3e-9, -7e-9])
def test_phase_error_feedback_at_twice_the_rate_fails(offset):
    ref = np.arange(20) * 20e-9
    fb = np.arange(-1, 41) * 10e-9 + offset      # one feedback edge near each reference edge, one between
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb)


def test_phase_error_extra_edge_fails():
    ref = np.arange(20) * 20e-9
    fb = np.sort(np.r_[ref + 5e-12, 101e-9])      # a glitch 1 ns after reference edge 5
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb)


def test_phase_error_reads_only_its_spans_and_missing_reference_edge_fails():
    ref = np.arange(20) * 20e-9
    fb = np.r_[-15e-9, ref - 30e-12, ref[-1] + 12e-9]  # edges outside the first and last spans are not read
    assert measure.phase_error(ref, fb) == pytest.approx(np.full(20, -30e-12))
    with pytest.raises(ValueError):
        measure.phase_error(np.delete(ref, 7), ref + 1e-12)


def test_phase_error_large_late_and_early_errors():
    ref = np.arange(10) * 20e-9
    err = np.where(np.arange(10) % 2, 9e-9, -9e-9)   # within half a period, either sign
    assert measure.phase_error(ref, ref + err) == pytest.approx(err)


def test_periods_between_counts_the_modulus():
    ckv = 0.3e-9 + np.arange(400) / 812.5e6
    moduli = [16, 16, 16, 17] * 5
    ckdiv = ckv[np.r_[0, np.cumsum(moduli)]] + 0.2e-9   # divider edge a fixed delay after its ckv edge
    assert list(measure.periods_between(ckdiv, ckv)) == moduli
    half_rate = measure.periods_between(ckdiv, ckv[::2])
    assert set(half_rate) <= {8, 9} and half_rate.sum() == 162   # ckv edges 2, 4, ... 324 of 1 ... 325
    with pytest.raises(ValueError):
        measure.periods_between(ckdiv[:1], ckv)
    with pytest.raises(ValueError):
        measure.periods_between(ckdiv[::-1], ckv)


@pytest.mark.parametrize("t,v", [
    (np.array([0, 1, 2.0]), np.array([0, 1.0])),             # unequal lengths
    (np.array([0, 1, 2.0]), np.array([0, np.nan, 1.0])),     # non-finite
    (np.array([0, 2, 1.0]), np.array([0, 1, 0.0])),          # time falls
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def loop_run(errors, fa=None):
    ref = 1e-9 + np.arange(len(errors)) * 20e-9
    fa = np.zeros(len(errors), int) if fa is None else fa
    return ref, ref + np.asarray(errors), fa


def test_lock_figures_locked_run():
    errors = np.concatenate([np.linspace(500e-12, 0, 20), np.full(100, 3e-12)])
    fa = np.zeros(120, int)
    fa[:3] = 1
    ref, fb, fa = loop_run(errors, fa)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1)
    assert out["locked"] == 1 and out["fa_actions"] == 3
    assert out["freq_error_ppm"] == pytest.approx(0, abs=0.01)
    assert 5 < out["settle1_ns"] < 300


@pytest.mark.parametrize("where", [60, 119])
def test_lock_figures_one_cycle_outside_fails(where):
    errors = np.full(120, 10e-12)
    errors[where] = 400e-12
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1)
    assert out["locked"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_figures_window_centre_and_sign(sign):
    errors = np.full(120, sign * 300e-12)
    ref, fb, fa = loop_run(errors)
    assert lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1)[0]["locked"] == 1
    assert lockfig.figures(ref, fb, 350e-12, -sign * 100e-12, fa, 1)[0]["locked"] == 0


def test_lock_figures_need_flag_and_idle_aid():
    ref, fb, fa = loop_run(np.zeros(120))
    assert lockfig.figures(ref, fb, 350e-12, 0.0, fa, 0)[0]["locked"] == 0
    fa[-1] = 1
    assert lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1)[0]["locked"] == 0


def test_lock_figures_short_or_unequal_input_fails():
    ref, fb, fa = loop_run(np.zeros(50))
    with pytest.raises(ValueError):
        lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1)
    ref, fb, fa = loop_run(np.zeros(120))
    with pytest.raises(ValueError):
        lockfig.figures(ref, fb, 350e-12, 0.0, fa[:-1], 1)


def test_frequency_error_from_drift():
    t = np.arange(120)
    errors = 1e-12 * t    # feedback later by 1 ps each 20 ns cycle: 50 ppm slow
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1)
    assert out["freq_error_ppm"] == pytest.approx(-50, rel=1e-6)


def test_frequency_error_fitted_after_the_second_step_recovers():
    # No frequency error: the second step at cycle 16 decays 150 ps over 10 cycles, then the phase holds.
    # A fit over the last 64 cycles read +53.8 ppm.
    errors = np.zeros(82)
    errors[16:26] = 150e-12 * np.linspace(1, 0, 11)[:10]
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1, 16, 194e-12)
    assert out["freq_error_ppm"] == pytest.approx(0, abs=0.01)
    assert out["freq_fit_cycles"] == 56
    assert out["residual_ps_rms"] == pytest.approx(0, abs=1e-6)   # the recovery is no residual either


@pytest.mark.parametrize("mean", [-30e-12, 45e-12])
def test_residual_is_the_limit_cycle_after_the_step(mean):
    k = np.arange(82)
    errors = mean + 20e-12 * (-1) ** k
    errors[16:24] += np.linspace(200e-12, 25e-12, 8)
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1, 16, 194e-12)
    assert out["residual_ps_rms"] == pytest.approx(20, abs=0.5)
    assert out["residual_ps_mean"] == pytest.approx(mean * 1e12, abs=1)


@pytest.mark.parametrize("ppm", [-40, 25])
def test_frequency_error_with_a_step_and_a_drift(ppm):
    # A limit cycle of +-20 ps on a drift, the second step recovering over 8 cycles: the drift is read.
    k = np.arange(82)
    errors = -ppm * 1e-6 * 20e-9 * k + 20e-12 * (-1) ** k
    errors[16:24] += np.linspace(200e-12, 25e-12, 8)
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1, 16, 194e-12)
    assert out["freq_error_ppm"] == pytest.approx(ppm, abs=3)   # the limit cycle biases a fit by ~2 ppm


def test_frequency_error_needs_a_settled_stretch():
    # The second step never comes back: no settled cycles to fit, so no figure (NaN), and not locked.
    errors = np.zeros(82)
    errors[16:] = np.linspace(190e-12, 400e-12, 66)
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 350e-12, 0.0, fa, 1, 16, 194e-12)
    assert np.isnan(out["freq_error_ppm"]) and out["locked"] == 0


def test_lock_figures_feedback_at_twice_the_rate_fails():
    ref = 1e-9 + np.arange(120) * 20e-9
    fb = 1e-9 + np.arange(240) * 10e-9 + 3e-12
    with pytest.raises(ValueError):
        lockfig.figures(ref, fb, 350e-12, 0.0, np.zeros(120, int), 1)


def test_modulus_figures_count_against_the_logic():
    moduli = np.array([16, 16, 16, 17] * 20)
    ckv = 0.3e-9 + np.arange(moduli.sum() + 40) / 812.5e6
    ckdiv = ckv[np.r_[0, np.cumsum(moduli)]] + 0.2e-9
    out, counts = lockfig.modulus_figures(ckdiv, ckv, moduli)
    assert out["ckv_count_errors"] == 0 and out["ckv_cycles_checked"] == 80
    assert out["ckv_count_mean_last64"] == pytest.approx(16.25)
    assert (out["ckv_count_min"], out["ckv_count_max"]) == (16, 17)
    out, _ = lockfig.modulus_figures(ckdiv, ckv, np.roll(moduli, 1))   # the modulus one cycle late
    assert out["ckv_count_errors"] == 40
    out, _ = lockfig.modulus_figures(ckdiv, ckv[::2], moduli)          # a factor of 2 in the count
    assert out["ckv_count_errors"] == 80
    with pytest.raises(ValueError):
        lockfig.modulus_figures(ckdiv, ckv, moduli[:-1])


def test_second_step_recovery_inside_the_last_64_cycles():
    # 80 cycles with the step at 16: its 230 ps recovery fills the start of the 64-cycle window, which biased
    # the settled phase by +27 ps and left too few cycles to fit (the loop bench's tt run with the lean DTC).
    k = np.arange(80)
    errors = -12e-12 + 25e-12 * np.where(k % 4 < 2, 1, -1)    # limit cycle about -12 ps
    errors[16:30] += 230e-12 * np.linspace(1, 0, 14)
    errors[:16] = 0.0
    ref, fb, fa = loop_run(errors)
    out, _ = lockfig.figures(ref, fb, 389e-12, 8e-12, fa, 1, 16, 194e-12)
    assert out["freq_fit_cycles"] >= lockfig.FIT_CYCLES
    assert out["freq_error_ppm"] == pytest.approx(0, abs=2)
    assert out["residual_ps_mean"] == pytest.approx(-12, abs=1) and out["residual_ps_rms"] == pytest.approx(25, abs=1)
