# Tests of the model's hop driver: agreement with loop.simulate, the PFD's slips and the settling time.
import numpy as np
import pytest

from model import logic_blocks, loop, sampled
from model.logic_blocks import nominal_weights

# the gains these tests were written at (16 taps a period, 64 fine LSBs a tap), not the register reset
TEST_GAINS = dict(gain_taps=16 << 11, fine_per_tap=64 << 5, stage_weights=nominal_weights(64 << 5), alpha_acq=256,
                  beta_acq=4, alpha_trk=64, beta_trk=2, beta_trk_frac=0, lam=loop.FRAC // 8)

COARSE_STEP, KT = 3.8e-12, 0.08e-12


def period(coarse, fine):
    return 1 / 1515e6 + coarse * COARSE_STEP + fine * KT


def blocks():
    return loop.Blocks(period=period, dtc_delay=lambda dc, df: dc * 70e-12 + df * 0.6e-12, tau_dz=390e-12)


def settings(freq, fcw):
    coarse = int((1 / freq - 1 / 1515e6 - 128 * KT) / COARSE_STEP)
    fine = int(round((1 / freq - 1 / 1515e6 - coarse * COARSE_STEP) / KT))
    return loop.Settings(fcw=fcw, preset_coarse=coarse, preset_fine=fine, kick_cycle=-1, **TEST_GAINS,
                         **loop.COSIM_TIES)


def test_same_edges_as_loop_simulate():
    s = settings(812.5e6, (16 << 20) | (loop.FRAC // 4))
    reference = loop.simulate(blocks(), s, 300, start_phase=500e-12)
    ours = sampled.run(blocks(), s, 300, start_phase=500e-12)
    assert np.array_equal(reference.error, ours["error"])
    assert np.array_equal(reference.coarse, ours["coarse"])
    assert np.array_equal(reference.fine, ours["fine"])
    # the code after each update is the integral plus or minus the proportional step through the first-order
    # delta-sigma: within one LSB of it, and on average the level itself
    offset = ours["fine"][1:] - ours["integ"][:-1]
    steps = np.array([-s.beta_acq, -loop.tracking_step(s), loop.tracking_step(s), s.beta_acq])
    assert np.all(np.min(np.abs(offset[100:, None] - steps[None, :]), axis=1) < 1)


@pytest.mark.parametrize("word, late", [(17 << 20, True), (11 << 20, False)])
def test_pfd_slips_keep_the_sign(word, late):
    s = settings(700e6, 14 << 20)
    s.fa_enable = 0  # the aid held: the frequency error stays, the phase runs away
    result = sampled.run(blocks(), s, 200, hop=(20, word))
    after = slice(30, 200)
    assert np.max(np.abs(result["error"][after])) > 3 * blocks().t_ref     # raw error beyond three periods
    drift = np.max(np.abs(np.diff(result["error"][after])))   # error growth a cycle
    assert np.all(np.abs(result["pfd_error"][after]) <= blocks().t_ref + drift)
    assert (result["slips"][-1] > 2) if late else (result["slips"][-1] < -2)
    pfd = result["pfd_error"][after]
    outside = np.abs(pfd) > blocks().tau_dz
    assert np.all((pfd[outside] > 0) == late)


def test_hop_with_the_aid_reaches_the_new_band():
    s = settings(600e6, 12 << 20)
    result = sampled.run(blocks(), s, 2500, hop=(300, 17 << 20))
    assert result["locked"][299] == 1
    lowest = (1 / 850e6 - 1 / 1515e6 - 255 * KT) / COARSE_STEP   # bands whose fine range holds 850 MHz
    highest = (1 / 850e6 - 1 / 1515e6) / COARSE_STEP
    assert lowest <= result["coarse"][-1] <= highest


def steps(before, after, at, count=2000, dt=20e-9):
    freq = np.where(np.arange(count) < at, before, after)
    return freq, np.arange(count) * dt


def test_settle_time_of_a_clean_step_is_the_window():
    freq, t = steps(600e6, 850e6, 500)
    assert sampled.settle_time(freq, t, 850e6, t[500]) == pytest.approx(1e-6)


def test_settle_time_counts_a_late_excursion():
    freq, t = steps(600e6, 850e6, 500)
    freq[900] = 850e6 * 1.01   # one update 1 % high: each 1 us mean holding it reads 200 ppm high
    assert sampled.settle_time(freq, t, 850e6, t[500]) == pytest.approx((951 - 500) * 20e-9)


def test_settle_time_none_when_off_target_or_too_short():
    freq, t = steps(600e6, 850e6 * (1 + 200e-6), 500)
    assert sampled.settle_time(freq, t, 850e6, t[500]) is None
    freq, t = steps(600e6, 850e6 * (1 + 50e-6), 500)
    assert sampled.settle_time(freq, t, 850e6, t[500]) == pytest.approx(1e-6, abs=40e-9)
    freq, t = steps(600e6, 850e6, 1500)   # settles 1 us before the end: not shown to stay
    assert sampled.settle_time(freq, t, 850e6, t[1500]) is None


def test_settle_time_refuses_garbled_input():
    freq, t = steps(600e6, 850e6, 500)
    with pytest.raises(ValueError):
        sampled.settle_time(freq[:-1], t, 850e6, t[500])
    t_bad = t.copy()
    t_bad[100] += 5e-9
    with pytest.raises(ValueError):
        sampled.settle_time(freq, t_bad, 850e6, t[500])


def test_cold_start_same_as_loop_simulate():
    """Band search (divider and PFD restarts), acquisition, fraction and LMS: edge for edge as loop.simulate
    where no slip occurs."""
    s = settings(812.5e6, (16 << 20) | (loop.FRAC // 4))
    s.preset_start, s.preset_coarse, s.lms_enable, s.relock_enable, s.mu_g = 0, 0, 1, 1, 6
    s.gain_taps = int(round(1 / 812.5e6 / 70e-12 * 2 ** 11))
    s.fine_per_tap = int(round(70e-12 / 0.6e-12 * 2 ** 5))
    s.stage_weights = logic_blocks.nominal_weights(s.fine_per_tap)
    reference = loop.simulate(blocks(), s, 1500)
    ours = sampled.run(blocks(), s, 1500)
    assert np.any(reference.state != reference.state[0])          # the sequence moved on
    assert np.array_equal(reference.error, ours["pfd_error"])
    assert np.array_equal(reference.state, ours["state"])
    assert np.array_equal(reference.gain, ours["gain"])
