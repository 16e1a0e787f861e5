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
