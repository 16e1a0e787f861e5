"""Frequency-word changes in the sampled model with the logic in tracking: the gain rescaled by N_old/N_new, the aid
taking the band, the LMS with the aid held; settled within 100 ppm (16-cycle mean of the feedback period)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import logic_blocks, loop  # noqa: E402

F_REF = 50e6
TAP = 75e-12           # 32 taps span 2.4 ns, over a 500 MHz period
CYCLES, WRITE = 6000, 500


def hop(tau, step, n_from, n_to, carry=1):
    """A DCO of constant relative coarse steps (code 400 at n_from), fine range two coarse steps; settings
    written for each word by the loop bench's rules, the new ones with the word."""
    t_from, t_to = 1 / (n_from * F_REF), 1 / (n_to * F_REF)
    blocks = loop.Blocks(period=lambda c, f: t_from * (1 + step) ** (c - 400) * (1 + 2 * step / 255 * (f - 128)),
                         dtc_delay=lambda dc, df: dc * TAP + df * TAP / 24, tau_dz=tau)

    def gains(n, t):
        beta = int(np.clip(round(20e-12 / (n * 2 * step * t / 255)), 1, 31))
        alpha = beta * 256 // 16
        return dict(alpha_acq=alpha, beta_acq=beta, alpha_trk=max(1, alpha // 4), beta_trk=max(1, beta // 4),
                    lam=int(round(tau / t * loop.FRAC)))

    settings = loop.Settings(fcw=int(n_from * loop.FRAC), preset_coarse=400, preset_fine=128,
                             gain_taps=int(round(t_from / TAP * 2**11)), fine_per_tap=24 << 5,
                             stage_weights=logic_blocks.nominal_weights(24 << 5), lms_enable=1,
                             relock_enable=1, mu_g=6, mu_w=0, carry_enable=carry, preset_start=1, beta_trk_frac=0,
                             **gains(n_from, t_from))
    run = loop.simulate(blocks, settings, CYCLES, words=[(WRITE, dict(fcw=int(n_to * loop.FRAC), **gains(n_to, t_to)))])
    ppm = (np.diff(run.t_fb) - 1 / F_REF) * F_REF * 1e6
    mean16 = np.convolve(ppm, np.ones(16) / 16, "valid")
    settled = next((k for k in range(WRITE, len(mean16)) if np.all(np.abs(mean16[k:]) < 100)), None)
    return run, settled, t_to / TAP * 2**11


CASES = [(10.25, 19.75, 250e-12, 0.006), (10.25, 19.75, 350e-12, 0.004), (19.75, 10.25, 250e-12, 0.006),
         (12.25, 16.75, 250e-12, 0.006), (12.25, 16.75, 350e-12, 0.004), (12.0, 17.0, 350e-12, 0.004),
         (12.0, 17.0, 250e-12, 0.006)]


@pytest.mark.parametrize("n_from, n_to, tau, step", CASES)
def test_hop_settles_and_relocks(n_from, n_to, tau, step):
    run, settled, gain_ideal = hop(tau, step, n_from, n_to)
    assert run.locked[WRITE - 1] and run.locked[-1]
    assert settled is not None and (settled - WRITE) / F_REF < 30e-6
    assert abs(run.gain[-1] / gain_ideal - 1) < 0.01
    if n_to % 1:        # fractional: no reacquisition, the aid takes the band during the change
        assert set(run.state[WRITE:]) == {4}
    else:               # integer: a loss goes through integer-N acquisition and back
        assert run.state[-1] == 4


def test_integer_hop_narrow_window_needs_the_carry():
    """12 -> 17 at a 0.4 % coarse step and tau_dz 350 ps without the fine bank's carry: the aid hunts between two
    codes with fine clamped at 0 and the loop never relocks (the case the carry is for; with the carry it is one
    of CASES). At 0.6 % and 250 ps, the case this was first shown on, the aid's slower pace since the DTC map's
    two stages leaves fine off the rail and the loop relocks without the carry."""
    run, _, _ = hop(350e-12, 0.004, 12.0, 17.0, carry=0)
    # the frequency passes within 100 ppm now and then while the aid hunts, so the lock flag and the aid judge it
    assert not run.locked[-200:].any() and run.fa_active[-200:].sum() >= 10 and run.fine[-100:].min() == 0
