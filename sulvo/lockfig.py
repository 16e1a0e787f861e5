"""Figures of a closed-loop run: lock, frequency error, settling and aid actions, from interpolated edges."""

import numpy as np

from sulvo import measure

LOCK_CYCLES = 64  # the lock rows judge the last 64 reference cycles


def settle_index(error, tau, centre=0.0):
    """First index from which every |error - centre| stays within tau; len(error) if the last one is outside."""
    outside = np.nonzero(np.abs(np.asarray(error, float) - centre) > tau)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def figures(ref_edges, fb_edges, tau, centre, fa_active, lock_flag, kick_cycle=None, kick_step=0.0):
    """ref_edges, fb_edges: rising-edge times (s). fa_active: aid flag sampled at each reference edge.
    lock_flag: the logic's lock output at the end of the run. kick_cycle, kick_step: reference cycle and
    size (s) of the second step, if any. Raises ValueError when a run is too short or an edge is missing."""
    ref = np.asarray(ref_edges, float)
    error = measure.phase_error(ref, fb_edges)
    fa = np.asarray(fa_active, int)
    if len(error) < LOCK_CYCLES + 8 or len(fa) != len(error):
        raise ValueError(f"{len(error)} reference cycles with {len(fa)} aid samples: too short or unequal")
    if tau <= 0:
        raise ValueError("window must be positive")
    t_ref = float(np.median(np.diff(ref)))
    last = error[-LOCK_CYCLES:]
    inside = bool(np.all(np.abs(last - centre) <= tau))
    aid_idle = not np.any(fa[-LOCK_CYCLES:])
    out = {
        "locked": int(inside and aid_idle and bool(lock_flag)),
        "inside_last64": int(inside),
        "aid_idle_last64": int(aid_idle),
        "lock_flag": int(bool(lock_flag)),
        "freq_error_ppm": measure.slope_ppm(last, t_ref),
        "fa_actions": int(fa.sum()),
        "residual_ps_rms": float(np.sqrt(np.mean((last - np.mean(last)) ** 2)) * 1e12),
        "residual_ps_mean": float(np.mean(last) * 1e12),
        "start_error_ps": float(error[0] * 1e12),
        "cycles": len(error),
    }
    first = error[:kick_cycle] if kick_cycle else error
    k1 = settle_index(first, tau, centre)
    out["settle1_ns"] = k1 * t_ref * 1e9 if k1 < len(first) else float("nan")
    if kick_cycle:
        second = error[kick_cycle:]
        final = float(np.mean(last))
        k2 = settle_index(second, 0.25 * abs(kick_step), final)  # back within a quarter of the step
        out["settle2_ns"] = k2 * t_ref * 1e9 if k2 < len(second) else float("nan")
        out["kick_error_ps"] = float(np.max(np.abs(second[:8] - centre)) * 1e12)
    return out, error
