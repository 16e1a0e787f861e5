"""Noisy run of the sampled loop: DCO phase noise (white and flicker FM) as per-cycle timing steps, reference and
detector timing noise at the detector; the output phase's spectrum, its integrated jitter and the loop bandwidth."""

from dataclasses import dataclass, replace

import control
import numpy as np
from scipy import signal

from model import linear, loop, sampled

BAND = (10e3, 25e6)      # jitter integration band (Hz)
SEGMENT = 2 ** 15        # Welch segment: 1.5 kHz bins at 50 MHz, under the band's 10 kHz start


@dataclass
class DcoNoise:
    """DCO phase noise at f0: L(f) = white / f^2 + flicker / f^3 (L as a ratio, 1/Hz)."""

    f0: float
    white: float
    flicker: float = 0.0

    def __post_init__(self):
        if not (np.isfinite(self.f0) and self.f0 > 0 and np.isfinite(self.white) and self.white >= 0
                and np.isfinite(self.flicker) and self.flicker >= 0 and self.white + self.flicker > 0):
            raise ValueError(f"DCO noise needs f0 > 0 and non-negative coefficients, not {self}")

    @classmethod
    def from_points(cls, f0, offsets, l_dbc):
        """Least-squares fit of white and flicker coefficients to L(f) points (dBc/Hz), in relative error."""
        offsets, level = np.asarray(offsets, float), 10 ** (np.asarray(l_dbc, float) / 10)
        if offsets.shape != level.shape or len(offsets) < 2 or not np.all(np.isfinite(level)) \
                or np.any(offsets <= 0):
            raise ValueError("need two or more positive offsets with finite levels")
        basis = np.column_stack([offsets ** -2.0, offsets ** -3.0]) / level[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(len(offsets)), rcond=None)
        return cls(f0, max(white, 0.0), max(flicker, 0.0))

    def level(self, f):
        f = np.asarray(f, float)
        return self.white / f ** 2 + self.flicker / f ** 3

    @property
    def corner(self):
        """1/f^3 corner (Hz): where the flicker term equals the white one."""
        return self.flicker / self.white if self.white > 0 else np.inf

    def diffusion(self):
        """White FM as timing diffusion D (s^2/s): the free DCO's timing variance grows D*t (L = f0^2 D / f^2)."""
        return self.white / self.f0 ** 2

    def steps(self, cycles, t_ref, rng):
        """Timing noise (s) the DCO adds over each reference cycle: white FM as independent steps of variance
        D*t_ref, flicker FM from a seeded 1/f generator (fractional frequency, two-sided PSD flicker/(f0^2 f))."""
        white = rng.normal(0.0, np.sqrt(self.diffusion() * t_ref), cycles)
        if self.flicker == 0:
            return white
        freq = flicker_sequence(cycles, 1 / t_ref, self.flicker / self.f0 ** 2, rng)
        return white + freq * t_ref


def flicker_sequence(count, fs, h, rng):
    """Seeded Gaussian sequence of `count` samples at fs with two-sided PSD h/|f| (FFT shaping; no DC)."""
    if count < 16 or not (fs > 0 and h >= 0):
        raise ValueError("need 16 or more samples, fs > 0 and h >= 0")
    size = 1 << int(np.ceil(np.log2(count)))
    f = np.fft.rfftfreq(size, 1 / fs)
    spectrum = (rng.normal(size=len(f)) + 1j * rng.normal(size=len(f))) / np.sqrt(2)
    spectrum[-1] = spectrum[-1].real * np.sqrt(2)    # the Nyquist bin is real
    scale = np.zeros(len(f))
    scale[1:] = np.sqrt(h / f[1:] * size * fs)        # E|X_k|^2 = S(f_k) * size * fs
    return np.fft.irfft(spectrum * scale, size)[:count]


def phase_spectrum(x, t_ref, f0, segment=SEGMENT):
    """One-sided PSD of the timing sequence x (s^2/Hz) and L(f) = (2 pi f0)^2 S_x / 2 (1/Hz), Welch with Hann."""
    x = np.asarray(x, float)
    if x.ndim != 1 or len(x) < 2 * segment or not np.all(np.isfinite(x)):
        raise ValueError(f"need a finite 1-D sequence of at least {2 * segment} samples")
    freqs, sx = signal.welch(x, fs=1 / t_ref, nperseg=segment, detrend="linear")
    keep = freqs > 0
    return freqs[keep], sx[keep], (2 * np.pi * f0) ** 2 * sx[keep] / 2


def integrate(freqs, sx, band=BAND):
    """RMS (s) of the one-sided PSD sx over the band, trapezoid on the bins inside it."""
    freqs, sx = np.asarray(freqs, float), np.asarray(sx, float)
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if inside.sum() < 8 or freqs[inside][0] > 2 * band[0]:
        raise ValueError("the spectrum's bins do not cover the band")
    return float(np.sqrt(np.trapezoid(sx[inside], freqs[inside])))


def transfer(stimulus, response, t_ref, segment=4096):
    """Complex transfer stimulus -> response (linear.transfer) and the coherence beside it."""
    freqs, coherence = signal.coherence(stimulus, response, fs=1 / t_ref, nperseg=segment)
    h_freqs, h = linear.transfer(stimulus, response, t_ref, segment)
    return h_freqs, h, coherence[freqs > 0]


def bandwidth(freqs, h, per_decade=20):
    """-3 dB frequency of an estimated transfer: h averaged in log-spaced bands (the estimate's scatter grows
    where |h| is small), then the first fall of |h| through 1/sqrt(2) from below, interpolated in log f."""
    freqs, h = np.asarray(freqs, float), np.asarray(h)
    edges = 10 ** np.arange(np.log10(freqs[0]), np.log10(freqs[-1]) + 1 / per_decade, 1 / per_decade)
    centre, mag = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        inside = (freqs >= lo) & (freqs < hi)
        if inside.any():
            centre.append(np.exp(np.mean(np.log(freqs[inside]))))
            mag.append(abs(np.mean(h[inside])))
    centre, mag = np.array(centre), np.array(mag)
    below = np.nonzero(mag < 1 / np.sqrt(2))[0]
    if len(mag) < 4 or mag[0] < 1 / np.sqrt(2) or len(below) == 0:
        raise ValueError("|H| does not fall through -3 dB inside the frequency range")
    i = below[0] - 1
    x = np.log(centre[i:i + 2])
    return float(np.exp(np.interp(1 / np.sqrt(2), mag[i:i + 2][::-1], x[::-1])))


def output_phase(result, t_ref, n):
    """The DCO's timing at each divider edge: t_div - (DCO edges counted) * T_DCO, less its fitted line (s)."""
    p = np.asarray(result["p"], float)
    edges = np.concatenate([[0.0], np.cumsum(p[:-1])])
    x = result["t_div"] - edges * t_ref / n
    k = np.arange(len(x))
    return x - np.polyval(np.polyfit(k, x, 1), k)


def run(blocks, settings, n, dco, sigma_ref, sigma_fb, cycles, skip=2000, seed=1):
    """The loop from its presets with this noise, `skip` cycles then `cycles` recorded.

    dco: DcoNoise; sigma_ref: white timing noise (s RMS) of the reference edges (reference buffer); sigma_fb:
    white timing noise at the detector on the feedback side (DTC, BBPD). Fixed seed. Returns a dict: x_out
    (output timing), x_dco (the free DCO's timing steps, summed), ref (reference offsets), the run's error and
    flags, all over the recorded cycles."""
    if not (sigma_ref >= 0 and sigma_fb >= 0 and np.isfinite(sigma_ref + sigma_fb)):
        raise ValueError("timing noise RMS must be finite and non-negative")
    rng = np.random.default_rng(seed)
    total = skip + cycles
    steps = dco.steps(total, blocks.t_ref, rng)
    ref = rng.normal(0.0, sigma_ref, total)
    fb = rng.normal(0.0, sigma_fb, total)
    quiet = replace(settings, kick_cycle=-1, kick_value=0)
    result = sampled.run(blocks, quiet, total, ref_offset=ref, fb_offset=fb, dco_steps=steps)
    part = slice(skip, total)
    if not np.all(result["tracking"][part]) or np.any(result["dz_out"][part]):
        raise ValueError("the loop left tracking or its window during the recorded cycles")
    x_out = output_phase({k: result[k][part] for k in ("t_div", "p")}, blocks.t_ref, n)
    # the residue of the code each error was judged on: the one in force after the update before
    return dict(x_out=x_out, dco_steps=steps[part], ref=ref[part], fb=fb[part], error=result["pfd_error"][part],
                t_div=result["t_div"][part], t_ref=result["t_ref"][part], fine=result["fine"][part],
                residue=result["residue"][skip - 1:total - 1])


def error_parts(error, residue):
    """The detector error split by modulator phase (the residue of the code it was judged on): the deterministic
    part, the phases' means about the whole mean (the DTC's residual on each residue: the spur bench's), and the
    random part, the RMS within the phases (limit cycle and noise). Returns (deterministic, random) RMS (s); their
    powers add to the error's variance."""
    error, residue = np.asarray(error, float), np.asarray(residue)
    if error.shape != residue.shape or error.ndim != 1 or len(error) < 16:
        raise ValueError("need one residue for each of 16 or more error samples")
    labels, index, counts = np.unique(residue, return_inverse=True, return_counts=True)
    means = np.bincount(index, weights=error) / counts
    deterministic = float(np.sqrt(np.sum(counts * (means - error.mean()) ** 2) / len(error)))
    random = float(np.sqrt(np.mean((error - means[index]) ** 2)))
    return deterministic, random


def analyse(run_out, blocks, settings, n, kt, f0, share):
    """Figures of a noisy run: spectrum, jitter over BAND, bandwidth (reference -> output) from the run, and the
    linear form with the describing-function gain of the run's own error beside it."""
    t_ref = blocks.t_ref
    freqs, sx, l_out = phase_spectrum(run_out["x_out"], t_ref, f0)
    jitter = integrate(freqs, sx)
    # Reference phase -> output: the DCO's noise dominates the run, so H = 1 - (DCO -> output) is read from it;
    # the direct cross-spectrum of the reference noise is kept beside it. Increments keep both stationary.
    dx = np.diff(run_out["x_out"])
    f_h, h_dco, coh_dco = transfer(run_out["dco_steps"][:-1], dx, t_ref)
    h_from_dco = 1 - h_dco
    bw = bandwidth(f_h, h_from_dco)
    # the detector's gain per modulator phase: the DTC's deterministic residual moves each phase's mean, which a
    # single Gaussian of the whole error would count as noise
    kbpd = linear.detector_gain_mixture(run_out["error"], run_out["residue"], blocks.bbpd_zero)
    deterministic, random = error_parts(run_out["error"], run_out["residue"])
    system = linear.closed_loop(kbpd, n, kt, settings.alpha_trk, loop.tracking_step(settings), share, t_ref)
    bw_linear = linear.bandwidth(f_h, linear.magnitude(system, f_h))
    out = dict(freqs=freqs, sx=sx, l_out=l_out, jitter=jitter, bw=bw, bw_linear=bw_linear, kbpd=kbpd,
               sigma_error=float(np.std(run_out["error"])), sigma_deterministic=deterministic, sigma_random=random,
               h_freqs=f_h, h=h_from_dco,
               coherence_dco=float(np.median(coh_dco)))
    if np.std(run_out["ref"]) > 0:
        _, h_ref, coh_ref = transfer(run_out["ref"], run_out["x_out"], t_ref)
        out["coherence_ref"] = float(np.median(coh_ref))
        out["h_ref"] = h_ref
    return out


def linear_spectrum(freqs, system, dco, sigma_det, sigma_error, t_ref):
    """Linear estimate of the output's one-sided timing PSD by source (s^2/Hz): the free DCO through 1 - H; the
    detector-input noise and the bang-bang detector's quantization (referred to its input: (pi/2 - 1) sigma_e^2
    for a sign detector of gain sqrt(2/pi)/sigma_e) through H. A white sequence of variance v reads 2 v t_ref.
    sigma_error: the error's random part only (error_parts): the DTC's deterministic residual is no white noise but
    lines at the residue's frequencies, the spur bench's."""
    freqs = np.asarray(freqs, float)
    response = control.frequency_response(system, 2 * np.pi * freqs)
    h = np.atleast_1d(np.squeeze(response.complex))
    free = dco.level(freqs) * 2 / (2 * np.pi * dco.f0) ** 2          # L -> one-sided S_x
    quant = (np.pi / 2 - 1) * sigma_error ** 2
    return dict(dco=free * np.abs(1 - h) ** 2, detector=2 * sigma_det ** 2 * t_ref * np.abs(h) ** 2,
                quantization=2 * quant * t_ref * np.abs(h) ** 2)
