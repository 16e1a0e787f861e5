"""Output phase spectrum of the sampled loop and its fractional spurs in dBc.

A tone of peak phase phi_p makes each sideband (phi_p / 2)^2 of the carrier. The record is the DCO's edge-time
error at the divider edges, one sample a reference cycle, weighted by a 4-term Blackman-Harris window; a tone's
power is the sum over its main lobe."""

import numpy as np
from scipy.signal import windows

LOBE = 4           # bins either side of a tone: the window's main lobe


def divider_edge_error(result, part, t_ref, n):
    """Edge-time error (s) of a run's divider edges in part: each edge less the DCO edges counted before it (the
    moduli of the edges before) times the DCO period in lock, t_ref / n."""
    count = np.cumsum(np.r_[0, result["p"][:-1]])
    return result["t_div"][part] - count[part] * t_ref / n


def phase(edge_error, f_out):
    """Phase (rad) at the output frequency from edge-time errors (s), mean and slope removed."""
    x = np.asarray(edge_error, float)
    if len(x) < 256 or not np.all(np.isfinite(x)):
        raise ValueError("need at least 256 finite edge-time errors")
    n = np.arange(len(x))
    x = x - np.polyval(np.polyfit(n, x, 1), n)
    return 2 * np.pi * f_out * x


def tones_dbc(phi, t_ref, freqs):
    """Sideband level (dBc) of the phase tone at each of freqs (Hz), from the windowed spectrum of phi.
    At f_ref/2 the samples see the tone's amplitude at the sampling edges, (-1)^n a: sidebands (a/2)^2."""
    phi = np.asarray(phi, float)
    m = len(phi)
    if m < 256 or not np.all(np.isfinite(phi)):
        raise ValueError("need at least 256 finite phase samples")
    w = windows.blackmanharris(m, sym=False)
    spectrum = np.abs(np.fft.rfft(phi * w)) ** 2
    norm = m * np.sum(w ** 2)
    resolution = 1 / (m * t_ref)
    levels = []
    nyquist = m // 2
    for f in np.atleast_1d(freqs):
        if not (0 < f <= 0.5 / t_ref):
            raise ValueError(f"{f:.4g} Hz is outside (0, f_ref/2]")
        centre = int(round(f / resolution))
        if centre <= LOBE:
            raise ValueError(f"{f:.4g} Hz is within the window's main lobe of DC: record too short")
        if centre == nyquist and m % 2 == 0:
            # at f_ref/2 both sidebands fold onto one line: the lobe counted on both sides, a quarter of it
            energy = spectrum[nyquist] + 2 * spectrum[nyquist - LOBE:nyquist].sum()
            power = energy / (4 * norm)
        elif centre + LOBE > nyquist:
            raise ValueError(f"{f:.4g} Hz is within the window's main lobe of f_ref/2")
        else:
            power = spectrum[centre - LOBE:centre + LOBE + 1].sum() / norm
        levels.append(10 * np.log10(max(power, 1e-30)))
    return np.array(levels)


def resolvable(freqs, t_ref, m):
    """True when tones_dbc can read every one of freqs from m samples: each clear of the window's main lobe at
    DC and at f_ref/2, or on the f_ref/2 line itself."""
    resolution, nyquist = 1 / (m * t_ref), m // 2
    for f in np.atleast_1d(freqs):
        centre = int(round(f / resolution))
        if not 0 < f <= 0.5 / t_ref or centre <= LOBE or (centre + LOBE > nyquist and not (centre == nyquist and m % 2 == 0)):
            return False
    return True


def spur_frequencies(fraction, f_ref, harmonics=64):
    """Offsets (Hz) of a fractional-N loop's spurs: harmonics of fraction * f_ref folded into (0, f_ref/2]."""
    if not (0 < fraction < 1):
        raise ValueError("the fraction must lie strictly between 0 and 1")
    offsets = (np.arange(1, harmonics + 1) * fraction) % 1
    offsets = np.minimum(offsets, 1 - offsets) * f_ref
    return np.unique(np.round(offsets[offsets > 0], 3))


def worst(levels_by_channel):
    """The highest spur over channels: (channel, level dBc)."""
    if not levels_by_channel:
        raise ValueError("no channels")
    channel = max(levels_by_channel, key=lambda c: np.max(levels_by_channel[c]))
    return channel, float(np.max(levels_by_channel[channel]))
