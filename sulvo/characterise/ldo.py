"""The regulator's measurements: the ring's load from its rail current, line regulation, supply rejection at a
frequency, output noise over a band, and the settle times of a start-up and of a load step.

Every function raises ValueError on a garbled or short input (unequal lengths, non-finite samples, an axis that
does not rise, a range the data does not cover, a wave that has not settled) rather than returning a number.
"""

import numpy as np

from sulvo import measure


def _curve(x, y, name):
    try:
        x, y = measure._check(x, y)   # shape, finite, not falling
    except ValueError as err:
        raise ValueError(f"{name}: {err}") from None
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: axis must rise")
    return x, y


def mean_current(t, current, edges, least=4):
    """Mean of current over the whole periods between the first and the last of edges (s): a ring's average
    supply current, free of the part-period error of a fixed window."""
    t, current = _curve(t, current, "current")
    edges = np.asarray(edges, float)
    if len(edges) < least + 1:
        raise ValueError(f"{len(edges) - 1} whole periods, at least {least} needed")
    a, b = edges[0], edges[-1]
    if a < t[0] or b > t[-1]:
        raise ValueError("edges outside the wave")
    grid = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
    values = np.interp(grid, t, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (b - a))


def ring_current(t, current, clock, level, start):
    """Average rail current (A, positive out of the rail) over the whole clock periods after start. current is
    the rail source's branch current (negative when it delivers), clock the DCO's output."""
    t, current = _curve(t, current, "current")
    edges = measure.crossings(t, clock, level, "rise")
    return -mean_current(t, current, edges[edges >= start])


def small_signal_load(i_low, i_high, v_low, v_high):
    """The ring as a load at v_low: (I0, G) from its currents at two rail voltages; G = dI/dV must be positive."""
    if not v_high > v_low:
        raise ValueError("the second rail voltage must lie above the first")
    conductance = (i_high - i_low) / (v_high - v_low)
    if not (i_low > 0 and conductance > 0):
        raise ValueError(f"ring current {i_low:.4g} A and dI/dV {conductance:.4g} S: not a ring's load")
    return i_low, conductance


def held_values(t, v, ends, span):
    """Mean of v over the last span (s) before each of ends: the settled value of each level of a staircase."""
    t, v = _curve(t, v, "staircase")
    found = []
    for end in ends:
        inside = (t >= end - span) & (t <= end)
        if end > t[-1] or np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than 3 points in the {span:.3g} s before {end:.6g} s")
        found.append(float(np.mean(v[inside])))
    return np.array(found)


def line_regulation(vdd, vout, low, high):
    """max - min of vout (V) over vdd from low to high; the sweep must cover that range."""
    vdd, vout = _curve(vdd, vout, "line sweep")
    if vdd[0] > low + 1e-9 or vdd[-1] < high - 1e-9:
        raise ValueError(f"sweep {vdd[0]:.4g} to {vdd[-1]:.4g} V does not cover {low:.4g} to {high:.4g} V")
    inside = np.concatenate([[low], vdd[(vdd > low) & (vdd < high)], [high]])
    values = np.interp(inside, vdd, vout)
    return float(values.max() - values.min())


def transfer_db(freq, ratio, at):
    """|ratio| in dB at frequency at (Hz), interpolated in log frequency and dB; at must lie inside freq."""
    freq, ratio = _curve(freq, np.abs(ratio), "transfer")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.4g} Hz outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    if np.any(ratio <= 0):
        raise ValueError("transfer: zero magnitude")
    return float(np.interp(np.log10(at), np.log10(freq), 20 * np.log10(ratio)))


def noise_rms(freq, density, low, high):
    """RMS (V) of a noise density (V/rtHz) from low to high (Hz), the power density integrated piecewise
    log-linearly between points (exact for a density going as a power of f); the sweep must cover the band."""
    freq, density = _curve(freq, density, "noise")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"noise sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    if np.any(density < 0):
        raise ValueError("noise: negative density")
    inside = np.concatenate([[low], freq[(freq > low) & (freq < high)], [high]])
    power = np.exp(np.interp(np.log(inside), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    f0, f1, p0, p1 = inside[:-1], inside[1:], power[:-1], power[1:]
    slope = np.log(p1 / p0) / np.log(f1 / f0)          # p = p0 (f / f0)^slope over each piece
    flat = np.abs(slope + 1) < 1e-9
    area = np.where(flat, p0 * f0 * np.log(f1 / f0),
                    p0 * f0 / np.where(flat, 1, slope + 1) * ((f1 / f0) ** (slope + 1) - 1))
    return float(np.sqrt(np.sum(area)))


def settle_time(t, v, start, band, end=None, final_span=None):
    """Time (s) from start until v stays within band of its final value, the mean of v over the last final_span
    of [start, end] (default a tenth of it). Raises if v is outside the band in that last span: not settled."""
    t, v = _curve(t, v, "settle")
    end = t[-1] if end is None else end
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window {start:.4g} to {end:.4g} s outside the wave {t[0]:.4g} to {t[-1]:.4g} s")
    span = (end - start) / 10 if final_span is None else final_span
    inside = (t >= start) & (t <= end)
    tw, vw = t[inside], v[inside]
    last = tw >= end - span
    final = float(np.mean(vw[last]))
    outside = np.abs(vw - final) > band
    if np.any(outside & last):
        raise ValueError(f"not settled within {band:.3g} of {final:.6g} in the last {span:.3g} s")
    if not np.any(outside):
        return 0.0
    k = np.nonzero(outside)[0][-1]          # the last sample outside the band; the crossing back lies after it
    v0, v1 = vw[k] - final, vw[k + 1] - final
    edge = band if v0 > 0 else -band
    cross = tw[k] + (edge - v0) / (v1 - v0) * (tw[k + 1] - tw[k])
    return float(cross - start)


def worst(values):
    """The largest of named figures: (name, value)."""
    if not values:
        raise ValueError("no values")
    name = max(values, key=values.get)
    return name, values[name]
