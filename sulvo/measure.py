"""Waveform measurements used by the benches: interpolated crossings, full swings and runts, periods, duty,
phase error and its slope, edge counts.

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


def swings(t, v, low, high):
    """Full swings of v between the levels low and high, and runts (a move past one level that returns
    without reaching the other). Returns (rise, fall, runt): the mid-level crossing of each full rise and fall,
    the last one before the far level is reached, and the time each runt left its rail."""
    t, v = _check(t, v)
    if not low < high:
        raise ValueError("low level must lie below the high level")
    mid = 0.5 * (low + high)
    ups, downs = crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")
    events = sorted([(x, "low_up") for x in crossings(t, v, low, "rise")]
                    + [(x, "low_down") for x in crossings(t, v, low, "fall")]
                    + [(x, "high_up") for x in crossings(t, v, high, "rise")]
                    + [(x, "high_down") for x in crossings(t, v, high, "fall")])
    state = "low" if v[0] <= low else "high" if v[0] >= high else "between"
    rise, fall, runt = [], [], []
    left = None  # time the signal left its rail
    for when, kind in events:
        if kind == "low_up":
            state, left = ("rising", when) if state == "low" else (state, left)
        elif kind == "high_down":
            state, left = ("falling", when) if state == "high" else (state, left)
        elif kind == "high_up":
            if state == "rising":
                rise.append(ups[(ups >= left) & (ups <= when)][-1])
            elif state == "falling":
                runt.append(left)
            state = "high"
        elif kind == "low_down":
            if state == "falling":
                fall.append(downs[(downs >= left) & (downs <= when)][-1])
            elif state == "rising":
                runt.append(left)
            state = "low"
    return np.array(rise), np.array(fall), np.array(runt)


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


def settled_frequency(edges, count, tolerance):
    """Mean frequency (Hz) over the last `count` periods of rising edge times, once steady: the `count` periods
    before them must give the same mean within `tolerance` (a share), or the run has not settled."""
    edges = np.asarray(edges, float)
    if count < 2 or not 0 < tolerance < 1:
        raise ValueError("count must be at least 2 and the tolerance a share between 0 and 1")
    if not np.all(np.isfinite(edges)):
        raise ValueError("non-finite edge time")
    if len(edges) < 2 * count + 1:
        raise ValueError(f"{len(edges)} edges: {2 * count + 1} needed for two means of {count} periods")
    last, before = frequency(edges[-count - 1:]), frequency(edges[-2 * count - 1:-count])
    if abs(before / last - 1) > tolerance:
        raise ValueError(f"not settled: {before / 1e6:.6g} MHz then {last / 1e6:.6g} MHz over {count} periods each")
    return last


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
    """Feedback edge minus reference edge (s) for each reference cycle: positive means feedback late.

    Each reference edge owns the span half-way to its neighbours (half a period at the ends), and exactly one
    feedback edge must fall in it: a missing edge (a slip, a stopped loop) or an extra one (feedback at a
    multiple of the rate, a glitch) is an error, not a value. Feedback edges outside the spans are not read.
    """
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref.ndim != 1 or fb.ndim != 1 or len(ref) < 2 or len(fb) < 1:
        raise ValueError("too few edges")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise ValueError("non-finite edge time")
    period = np.diff(ref)
    if np.any(np.diff(fb) <= 0) or np.any(period <= 0):
        raise ValueError("edge times must rise")
    if np.any(np.abs(period / np.median(period) - 1) > 0.25):
        raise ValueError("reference periods differ by over 25 %: a reference edge is missing or extra")
    bounds = np.concatenate([[ref[0] - period[0] / 2], ref[:-1] + period / 2, [ref[-1] + period[-1] / 2]])
    inside = fb[(fb >= bounds[0]) & (fb < bounds[-1])]
    owner = np.searchsorted(bounds, inside, side="right") - 1
    count = np.bincount(owner, minlength=len(ref))
    if np.any(count != 1):
        bad = int(np.nonzero(count != 1)[0][0])
        raise ValueError(f"reference cycle {bad} holds {count[bad]} feedback edges, not one")
    return inside - ref


def periods_between(slow_edges, fast_edges):
    """Number of fast edges strictly between each pair of consecutive slow edges (ckv periods per divider
    cycle). An edge within 1 fs of a slow edge is ambiguous and an error."""
    slow, fast = np.asarray(slow_edges, float), np.asarray(fast_edges, float)
    if slow.ndim != 1 or fast.ndim != 1 or len(slow) < 2:
        raise ValueError("fewer than two slow edges")
    if not (np.all(np.isfinite(slow)) and np.all(np.isfinite(fast))):
        raise ValueError("non-finite edge time")
    if np.any(np.diff(slow) <= 0) or np.any(np.diff(fast) <= 0):
        raise ValueError("edge times must rise")
    if fast.size and np.min(np.abs(fast[:, None] - slow[None, :])) < 1e-15:
        raise ValueError("a fast edge coincides with a slow edge")
    return np.diff(np.searchsorted(fast, slow))


def slope_ppm(errors, t_ref):
    """Frequency error (ppm) of the feedback against the reference from the fitted slope of the phase error.

    Feedback edges arriving later each cycle mean the feedback runs slow: negative ppm.
    """
    errors = np.asarray(errors, float)
    if len(errors) < 3 or not np.all(np.isfinite(errors)) or t_ref <= 0:
        raise ValueError("need three finite phase errors and a positive reference period")
    slope = np.polyfit(np.arange(len(errors)), errors, 1)[0]
    return -slope / t_ref * 1e6


def farthest(values, centre):
    """The value farthest from centre (the worst of a set judged against a two-sided limit)."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or not np.isfinite(centre):
        raise ValueError("need a non-empty 1-D set of finite values and a finite centre")
    return float(values[np.argmax(np.abs(values - centre))])


def duty_per_reference(t, v, v_ref, level):
    """Duty of v over whole periods, checked to be one period of v for each period of the reference v_ref:
    exactly one rising edge of v between successive rising edges of v_ref. A halved rate (dropped pulses),
    a doubled rate or a stopped clock raises ValueError, whatever its duty."""
    t, v = _check(t, v)
    _, v_ref = _check(t, v_ref)
    ref = crossings(t, v_ref, level, "rise")
    rise = crossings(t, v, level, "rise")
    if len(ref) < 3:
        raise ValueError("fewer than three reference rising edges")
    counts = np.histogram(rise, bins=ref)[0]
    if np.any(counts != 1):
        bad = int(np.nonzero(counts != 1)[0][0])
        raise ValueError(f"{counts[bad]} rising edges in the reference period from {ref[bad]:.4g} s "
                         f"({int(np.sum(counts))} in {len(counts)} reference periods)")
    return duty(t, v, level)
