# Tests of the noisy loop run: DCO noise sequences against their known levels, the spectrum and jitter integral,
# a loop of known bandwidth, the noise inputs of the sampled run, and garbled inputs.
import numpy as np
import pytest

from model import loop, noise, sampled
from model.logic_blocks import nominal_weights

# the gains these tests were written at (16 taps a period, 64 fine LSBs a tap), not the register reset
TEST_GAINS = dict(gain_taps=16 << 11, fine_per_tap=64 << 5, stage_weights=nominal_weights(64 << 5), alpha_acq=256,
                  beta_acq=4, alpha_trk=64, beta_trk=2, beta_trk_frac=0, lam=loop.FRAC // 8)

F0, T_REF = 812.5e6, 20e-9


def test_white_fm_gives_the_random_walk_level():
    dco = noise.DcoNoise(F0, white=10 ** (-100 / 10) * 1e6 ** 2)     # -100 dBc/Hz at 1 MHz
    steps = dco.steps(2 ** 18, T_REF, np.random.default_rng(3))
    assert np.std(steps) == pytest.approx(np.sqrt(dco.diffusion() * T_REF), rel=0.01)
    freqs, sx, level = noise.phase_spectrum(np.cumsum(steps), T_REF, F0)
    near = (freqs > 0.5e6) & (freqs < 2e6)
    # the sampled random walk: S_x = 2 D T^2 / (4 sin^2(pi f T)) one-sided, = L * 2 / (2 pi f0)^2 for f << f_ref
    expected = 2 * dco.diffusion() * T_REF ** 2 / (4 * np.sin(np.pi * freqs[near] * T_REF) ** 2)
    assert np.mean(sx[near] / expected) == pytest.approx(1, rel=0.05)
    assert 10 * np.log10(np.mean(level[near] * freqs[near] ** 2) / 1e12) == pytest.approx(-100, abs=0.3)


def test_flicker_generator_level():
    h = 1e-20
    y = noise.flicker_sequence(2 ** 18, 1 / T_REF, h, np.random.default_rng(5))
    freqs, sy, _ = noise.phase_spectrum(y, T_REF, F0)
    near = (freqs > 1e5) & (freqs < 1e7)
    assert np.mean(sy[near] * freqs[near] / (2 * h)) == pytest.approx(1, rel=0.1)   # one-sided 2 h / f


def test_flicker_fm_level_in_phase():
    dco = noise.DcoNoise(F0, white=0.0, flicker=10 ** (-100 / 10) * 1e6 ** 3)
    steps = dco.steps(2 ** 18, T_REF, np.random.default_rng(7))
    freqs, _, level = noise.phase_spectrum(np.cumsum(steps), T_REF, F0)
    near = (freqs > 0.3e6) & (freqs < 3e6)
    assert 10 * np.log10(np.mean(level[near] * freqs[near] ** 3) / 1e18) == pytest.approx(-100, abs=0.5)


def test_fit_of_points_and_corner():
    dco = noise.DcoNoise(F0, white=1e2, flicker=1e8)
    offsets = np.array([1e4, 1e5, 1e6, 1e7])
    fitted = noise.DcoNoise.from_points(F0, offsets, 10 * np.log10(dco.level(offsets)))
    assert fitted.white == pytest.approx(1e2, rel=1e-6)
    assert fitted.flicker == pytest.approx(1e8, rel=1e-6)
    assert fitted.corner == pytest.approx(1e6)


def test_integral_of_a_flat_spectrum():
    freqs = np.linspace(0, 25e6, 10001)
    assert noise.integrate(freqs, np.full(10001, 4e-32), (10e3, 25e6)) == pytest.approx(
        np.sqrt(4e-32 * (25e6 - 10e3)), rel=1e-3)


def test_known_loop_bandwidth_found():
    # first-order sampled loop: x_k+1 = x_k + d_k - g x_k, so 1 - H = (1 - z^-1) / (1 - (1 - g) z^-1)
    g = 0.25
    rng = np.random.default_rng(11)
    d = rng.normal(0, 1e-12, 2 ** 17)
    x = np.zeros(len(d) + 1)
    for k, step in enumerate(d):
        x[k + 1] = x[k] + step - g * x[k]
    freqs, h_dco, coherence = noise.transfer(d, np.diff(x), T_REF)
    found = noise.bandwidth(freqs, 1 - h_dco)
    z = np.exp(2j * np.pi * freqs * T_REF)
    exact = noise.linear.bandwidth(freqs, np.abs(g / (z - (1 - g))))
    assert found == pytest.approx(exact, rel=0.2)
    assert exact == pytest.approx(2.3e6, rel=0.1)       # g / (2 pi T) for small g, less at g = 0.25
    assert np.median(coherence) > 0.9


TAP = 1 / F0 / 16      # the Settings' DTC gains: 16 taps a DCO period, 64 fine LSBs a tap


def blocks():
    return loop.Blocks(period=lambda c, f: 1 / 1515e6 + c * 3.8e-12 + f * 0.08e-12,
                       dtc_delay=lambda dc, df: (dc + df / 64) * TAP, tau_dz=390e-12)


def settings():
    coarse = int((1 / F0 - 1 / 1515e6 - 128 * 0.08e-12) / 3.8e-12)
    fine = int(round((1 / F0 - 1 / 1515e6 - coarse * 3.8e-12) / 0.08e-12))
    return loop.Settings(preset_coarse=coarse, preset_fine=fine, kick_cycle=-1, **TEST_GAINS, **loop.COSIM_TIES)


def test_noise_inputs_of_the_sampled_run():
    quiet = sampled.run(blocks(), settings(), 40)
    fb = np.zeros(40)
    fb[0] = 5e-12
    moved = sampled.run(blocks(), settings(), 40, fb_offset=fb)
    assert moved["pfd_error"][0] - quiet["pfd_error"][0] == pytest.approx(5e-12)   # the detector sees it
    assert moved["t_fb"][0] == pytest.approx(quiet["t_fb"][0], abs=1e-18)     # the edge itself does not move
    steps = np.zeros(40)
    steps[0] = 3e-12
    late = sampled.run(blocks(), settings(), 40, dco_steps=steps)
    assert late["t_div"][1] - quiet["t_div"][1] == pytest.approx(3e-12)       # the next divider edge carries it
    assert late["t_div"][0] == quiet["t_div"][0]


def test_noisy_run_tracks_and_gives_a_bandwidth():
    dco = noise.DcoNoise(F0, white=10 ** (-110 / 10) * 1e12)     # 0.5 ps a cycle against a 2.6 ps step
    run = noise.run(blocks(), settings(), 16.25, dco, 0.2e-12, 0.3e-12, 2 ** 16, skip=1000)
    found = noise.analyse(run, blocks(), settings(), 16.25, 0.08e-12, F0, 0.5)
    assert 0.5e6 < found["bw"] < 25e6
    assert found["bw_linear"] == pytest.approx(found["bw"], rel=0.3)
    assert 0 < found["jitter"] < 20e-12


def test_error_parts_split_the_phases_means_from_the_noise():
    # four phases at -3, -1, +1, +3 ps (RMS 2.24 ps about their mean) and 1 ps of white noise within them
    rng = np.random.default_rng(3)
    residue = np.tile([0, 0.25, 0.5, 0.75], 4096)
    error = np.tile([-3e-12, -1e-12, 1e-12, 3e-12], 4096) + 5e-12 + rng.normal(0, 1e-12, len(residue))
    deterministic, random = noise.error_parts(error, residue)
    assert deterministic == pytest.approx(np.sqrt(5) * 1e-12, rel=0.02)
    assert random == pytest.approx(1e-12, rel=0.02)
    assert deterministic ** 2 + random ** 2 == pytest.approx(np.var(error), rel=1e-9)
    with pytest.raises(ValueError):
        noise.error_parts(error, residue[:-1])


@pytest.mark.parametrize("make", [
    lambda: noise.DcoNoise(F0, white=-1.0),
    lambda: noise.DcoNoise(F0, white=0.0, flicker=0.0),
    lambda: noise.DcoNoise(float("nan"), white=1.0),
    lambda: noise.DcoNoise.from_points(F0, [1e6], [-100]),
    lambda: noise.DcoNoise.from_points(F0, [1e6, 2e6], [-100]),
    lambda: noise.phase_spectrum(np.ones(100), T_REF, F0),
    lambda: noise.phase_spectrum(np.r_[np.ones(2 ** 16), np.nan], T_REF, F0),
    lambda: noise.integrate(np.linspace(1e6, 25e6, 100), np.ones(100)),
    lambda: noise.flicker_sequence(4, 1 / T_REF, 1.0, np.random.default_rng(1)),
    lambda: sampled.run(blocks(), settings(), 40, dco_steps=np.zeros(10)),
    lambda: sampled.run(blocks(), settings(), 40, fb_offset=np.full(40, np.nan)),
    lambda: noise.run(blocks(), settings(), 16.25, noise.DcoNoise(F0, 1.0), -1e-12, 0.0, 2 ** 16),
])
def test_garbled_input_raises(make):
    with pytest.raises(ValueError):
        make()
