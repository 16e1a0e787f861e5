"""z-domain linear form of the bang-bang loop (python-control): the detector as its describing-function gain
K = sqrt(2/pi)/sigma * exp(-mu^2 / 2 sigma^2) for a Gaussian error of mean mu and RMS sigma (or a mixture of
such, one per modulator phase), and the fine code's rounding of the integral path as a quantizer with its own
describing-function gain."""

import control
import numpy as np
from scipy import signal


def detector_gain(error, zero=0.0):
    """Describing-function gain (1/s) of a sign detector for the error samples (s) about its zero."""
    error = np.asarray(error, float)
    if len(error) < 16 or not np.all(np.isfinite(error)):
        raise ValueError("need at least 16 finite error samples")
    sigma = np.std(error)
    if sigma <= 0:
        raise ValueError("error has no spread: the describing function is undefined")
    mu = np.mean(error) - zero
    return np.sqrt(2 / np.pi) / sigma * np.exp(-mu ** 2 / (2 * sigma ** 2))


def detector_gain_mixture(error, groups, zero=0.0):
    """Describing-function gain (1/s) of a sign detector whose error is a mixture of Gaussians, one per group (a
    modulator phase: the DTC's residual moves each phase's mean), weighted by the groups' shares of the samples."""
    error, groups = np.asarray(error, float), np.asarray(groups)
    if error.shape != groups.shape or error.ndim != 1:
        raise ValueError("need one group label per error sample")
    labels, counts = np.unique(groups, return_counts=True)
    gains = [detector_gain(error[groups == label], zero) for label in labels]   # each group: 16 samples or more
    return float(np.dot(gains, counts) / counts.sum())


def quantizer_gain(x):
    """Describing-function gain of rounding to whole steps for a Gaussian input of x's mean m and RMS s (x in
    steps): the density at the rounding boundaries, sum_j phi((j + 1/2 - m) / s) / s. About 1 once s passes half a
    step; for s well under a step, large with m near a boundary and near 0 with m mid-step."""
    x = np.asarray(x, float)
    if x.ndim != 1 or len(x) < 16 or not np.all(np.isfinite(x)):
        raise ValueError("need at least 16 finite samples")
    m, s = float(np.mean(x)), float(np.std(x))
    if np.ptp(x) == 0:
        raise ValueError("input has no spread: the describing function is undefined")
    bounds = np.arange(np.floor(m - 10 * s) - 1, np.ceil(m + 10 * s) + 1) + 0.5
    return float(np.sum(np.exp(-0.5 * ((bounds - m) / s) ** 2)) / (s * np.sqrt(2 * np.pi)))


def closed_loop(kbpd, n, kt, alpha, beta, share, t_ref, kq=1.0):
    """Transfer from reference edge time to feedback edge time.

    Filter: fine = beta*d + kq * (alpha/256) * sum(d), d = -sign(error); kq, the gain of the integral's rounding
    to a whole code (quantizer_gain), 1 where it is fine enough to be left out. DCO: a fine step changes the feedback
    edge by n*kt per cycle; the update lands `share` of the way through the divider cycle, so a code acts
    on the next edge by share and in full from the one after: n*kt*(share z^-1 + (1 - share) z^-2)/(1 - z^-1).
    """
    z = control.tf([1, 0], [1], t_ref)
    filt = beta + kq * (alpha / 256) * z / (z - 1)
    dco = n * kt * (share * z + (1 - share)) / (z * (z - 1))
    return control.feedback(kbpd * filt * dco, 1)


def magnitude(system, freqs):
    response = control.frequency_response(system, 2 * np.pi * np.asarray(freqs, float))
    return np.atleast_1d(np.abs(np.squeeze(response.complex)))


def bandwidth(freqs, mag):
    """-3 dB frequency: where |H| last falls through 1/sqrt(2), interpolated on a log-frequency grid."""
    freqs, mag = np.asarray(freqs, float), np.asarray(mag, float)
    above = np.nonzero(mag >= 1 / np.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(mag) - 1 or mag[0] < 1 / np.sqrt(2):
        raise ValueError("|H| does not fall through -3 dB inside the frequency range")
    i = above[-1]
    x = np.log([freqs[i], freqs[i + 1]])
    y = [mag[i], mag[i + 1]]
    return float(np.exp(np.interp(1 / np.sqrt(2), y[::-1], x[::-1])))


def transfer(stimulus, response, t_ref, segment=4096):
    """Complex transfer H estimated from a stimulus and the loop's response (Welch cross-spectrum over spectrum)."""
    fs = 1 / t_ref
    freqs, sxy = signal.csd(stimulus, response, fs=fs, nperseg=segment)
    _, sxx = signal.welch(stimulus, fs=fs, nperseg=segment)
    keep = freqs > 0
    return freqs[keep], sxy[keep] / sxx[keep]


def estimate(stimulus, response, t_ref, segment=4096):
    """Transfer |H| estimated from a stimulus and the loop's response."""
    freqs, h = transfer(stimulus, response, t_ref, segment)
    return freqs, np.abs(h)
