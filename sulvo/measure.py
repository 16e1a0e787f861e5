"""Waveform measurements used by the benches: interpolated crossings, periods, duty, phase error and its slope.

Every function raises ValueError on a garbled input (unequal lengths, non-finite samples, time not rising,
too few edges) rather than returning a number.
"""

import numpy as np


def _check(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and signal must be 1-D arrays of equal length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not fall")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t, v = _check(t, v)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[above[idx + 1]]
    elif edge == "fall":
        idx = idx[~above[idx + 1]]
    elif edge != "both":
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def periods(edges):
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise ValueError("fewer than two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency from a straight-line fit of edge time against edge count (least squares)."""
    edges = np.asarray(edges, float)
    if len(edges) < 3:
        raise ValueError("fewer than three edges")
    slope = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if slope <= 0:
        raise ValueError("edge times do not rise")
    return 1.0 / slope


def duty(t, v, level):
    """Mean high share over whole periods, from rising edge to rising edge."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if len(rise) < 2:
        raise ValueError("fewer than two rising edges")
    highs = []
    for a, b in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > a) & (fall < b)]
        if len(inside) != 1:
            raise ValueError("not one falling edge between two rising edges")
        highs.append((inside[0] - a) / (b - a))
    return float(np.mean(highs))


def phase_error(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus it (s): positive means feedback late.

    A reference edge with no feedback edge within half a reference period is an error (a slip or a
    stopped loop), not a value.
    """
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref) < 2 or len(fb) < 1:
        raise ValueError("too few edges")
    half = 0.5 * np.median(np.diff(ref))
    pos = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), int)
    near = fb[pos]
    if len(fb) > 1:
        left = fb[pos - 1]
        near = np.where(np.abs(left - ref) < np.abs(near - ref), left, near)
    err = near - ref
    if np.any(np.abs(err) > half):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return err


def slope_ppm(errors, t_ref):
    """Frequency error (ppm) of the feedback against the reference from the fitted slope of the phase error.

    Feedback edges arriving later each cycle mean the feedback runs slow: negative ppm.
    """
    errors = np.asarray(errors, float)
    if len(errors) < 3 or not np.all(np.isfinite(errors)) or t_ref <= 0:
        raise ValueError("need three finite phase errors and a positive reference period")
    slope = np.polyfit(np.arange(len(errors)), errors, 1)[0]
    return -slope / t_ref * 1e6
