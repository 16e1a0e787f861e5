# Tests of the z-domain linear form: describing-function gain, closed-loop bandwidth, transfer estimate.
import numpy as np
import pytest
from scipy import signal

from model import linear

T_REF = 20e-9


def test_detector_gain_of_gaussian_error():
    error = np.random.default_rng(3).normal(0, 10e-12, 200000)
    assert linear.detector_gain(error) == pytest.approx(np.sqrt(2 / np.pi) / 10e-12, rel=0.01)
    assert linear.detector_gain(2 * error) == pytest.approx(0.5 * linear.detector_gain(error), rel=0.01)
    shifted = linear.detector_gain(error + 10e-12)   # one sigma off the zero: exp(-1/2)
    assert shifted == pytest.approx(np.exp(-0.5) * linear.detector_gain(error), rel=0.02)


def test_detector_gain_refuses_bad_input():
    with pytest.raises(ValueError):
        linear.detector_gain(np.zeros(100))
    with pytest.raises(ValueError):
        linear.detector_gain([1e-12, np.nan] * 10)
    with pytest.raises(ValueError):
        linear.detector_gain([1e-12] * 4)


def test_detector_gain_mixture_weights_each_phase():
    rng = np.random.default_rng(4)
    sigma, mu = 5e-12, 8e-12
    # three groups: at the zero, one at +mu (a third of the samples), one at -mu
    error = np.concatenate([rng.normal(0, sigma, 60000), rng.normal(mu, sigma, 30000), rng.normal(-mu, sigma, 30000)])
    groups = np.repeat([0, 1, 2], [60000, 30000, 30000])
    k0 = np.sqrt(2 / np.pi) / sigma
    expected = k0 * (0.5 + 0.5 * np.exp(-mu ** 2 / (2 * sigma ** 2)))
    assert linear.detector_gain_mixture(error, groups) == pytest.approx(expected, rel=0.01)
    # two phases two sigma either side of the zero: the pooled error's one Gaussian reads three times higher
    apart = np.concatenate([rng.normal(2 * sigma, sigma, 50000), rng.normal(-2 * sigma, sigma, 50000)])
    halves = np.repeat([0, 1], 50000)
    assert linear.detector_gain_mixture(apart, halves) == pytest.approx(k0 * np.exp(-2), rel=0.02)
    assert linear.detector_gain(apart) > 3 * linear.detector_gain_mixture(apart, halves)
    # shares count: the group at the zero weighted as a third instead of a half
    lopsided = np.repeat([0, 1, 2], [40000, 40000, 40000])
    assert linear.detector_gain_mixture(error, lopsided) != pytest.approx(expected, rel=0.05)
    # the zero's sign matters: groups at +-mu about a zero of +mu
    shifted = linear.detector_gain_mixture(error, groups, zero=mu)
    assert shifted == pytest.approx(k0 * (0.5 * np.exp(-0.5 * (mu / sigma) ** 2) + 0.25
                                          + 0.25 * np.exp(-2 * (mu / sigma) ** 2)), rel=0.02)


def test_detector_gain_mixture_refuses_bad_input():
    error = np.random.default_rng(1).normal(0, 1e-12, 100)
    with pytest.raises(ValueError):
        linear.detector_gain_mixture(error, np.zeros(99))          # a label missing
    with pytest.raises(ValueError):
        linear.detector_gain_mixture(error, np.arange(100) % 10)   # groups of 10 samples
    with pytest.raises(ValueError):
        linear.detector_gain_mixture(np.r_[error[:-1], np.nan], np.zeros(100))


@pytest.mark.parametrize("mean, sigma", [(0.3, 0.3), (0.45, 0.1), (2.1, 0.8), (-1.5, 0.05)])
def test_quantizer_gain_is_the_rounding_least_squares_gain(mean, sigma):
    # for a Gaussian input the describing function equals cov(round(x), x) / var(x)
    x = np.random.default_rng(7).normal(mean, sigma, 400000)
    q = np.floor(x + 0.5)
    assert linear.quantizer_gain(x) == pytest.approx(np.cov(q, x)[0, 1] / np.var(x), rel=0.03)


def test_quantizer_gain_known_cases():
    rng = np.random.default_rng(8)
    unit = rng.normal(0, 1, 200000)
    assert linear.quantizer_gain(3.0 * unit + 0.2) == pytest.approx(1, abs=0.01)      # spread of steps: linear
    at_boundary = linear.quantizer_gain(0.1 * unit + 0.5)
    assert at_boundary == pytest.approx(1 / (0.1 * np.sqrt(2 * np.pi)), rel=0.01)
    assert linear.quantizer_gain(0.05 * unit + 0.5) == pytest.approx(2 * at_boundary, rel=0.02)
    assert linear.quantizer_gain(0.1 * unit) < 1e-4                                    # held mid-step
    assert linear.quantizer_gain(0.1 * unit - 0.5) == pytest.approx(at_boundary, rel=0.01)   # the boundary below


def test_quantizer_gain_refuses_bad_input():
    with pytest.raises(ValueError):
        linear.quantizer_gain(np.full(100, 3.2))
    with pytest.raises(ValueError):
        linear.quantizer_gain([0.1, 0.2] * 4)
    with pytest.raises(ValueError):
        linear.quantizer_gain([0.1, np.inf] * 20)
    with pytest.raises(ValueError):
        linear.quantizer_gain(np.ones((20, 2)))


def test_closed_loop_scales_the_integral_path_by_the_rounding_gain():
    kbpd, n, kt, t_ref = 1 / 10e-12, 16, 0.07e-12, T_REF
    freqs = np.logspace(3, np.log10(24.9e6), 400)
    for kq, alpha in ((2.5, 16), (0.1, 16), (0.0, 40)):
        ours = linear.magnitude(linear.closed_loop(kbpd, n, kt, alpha, 1, 0.4, t_ref, kq=kq), freqs)
        scaled = linear.magnitude(linear.closed_loop(kbpd, n, kt, alpha * kq, 1, 0.4, t_ref), freqs)
        assert np.allclose(ours, scaled, rtol=1e-9)
    wide = linear.closed_loop(kbpd, n, kt, 16, 1, 0.4, t_ref, kq=3.0)
    narrow = linear.closed_loop(kbpd, n, kt, 16, 1, 0.4, t_ref, kq=0.1)
    assert linear.bandwidth(freqs, linear.magnitude(wide, freqs)) > 1.3 * linear.bandwidth(
        freqs, linear.magnitude(narrow, freqs))


def first_order_bandwidth(g):
    """Proportional path alone, whole update in the next edge: H = g z^-1 / (1 - (1 - g) z^-1)."""
    cos_w = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g))
    return np.arccos(cos_w) / (2 * np.pi * T_REF)


def test_closed_loop_matches_the_first_order_case():
    kbpd, n, kt, beta = 1 / 10e-12, 16, 0.05e-12, 1.0
    g = kbpd * n * kt * beta
    system = linear.closed_loop(kbpd, n, kt, 0.0, beta, 1.0, T_REF)
    freqs = np.logspace(3, np.log10(24.9e6), 3000)
    found = linear.bandwidth(freqs, linear.magnitude(system, freqs))
    assert found == pytest.approx(first_order_bandwidth(g), rel=0.005)
    assert linear.magnitude(system, [1e3])[0] == pytest.approx(1, abs=1e-3)
    doubled = linear.closed_loop(2 * kbpd, n, kt, 0.0, beta, 1.0, T_REF)
    assert linear.bandwidth(freqs, linear.magnitude(doubled, freqs)) > 1.8 * found


def test_bandwidth_refuses_a_curve_without_a_crossing():
    freqs = np.logspace(3, 7, 100)
    with pytest.raises(ValueError):
        linear.bandwidth(freqs, np.ones(100))
    with pytest.raises(ValueError):
        linear.bandwidth(freqs, np.full(100, 0.5))


def test_estimate_recovers_a_known_filter():
    rng = np.random.default_rng(5)
    x = rng.normal(0, 1, 2 ** 16)
    b, a = [0.1], [1, -0.9]                # one-pole low-pass, unity at DC
    y = signal.lfilter(b, a, x)
    freqs, mag = linear.estimate(x, y, T_REF)
    _, h = signal.freqz(b, a, worN=freqs, fs=1 / T_REF)
    assert np.max(np.abs(mag - np.abs(h))) < 0.03
