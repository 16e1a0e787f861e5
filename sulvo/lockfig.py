"""Figures of a closed-loop run: lock, frequency error, settling, aid actions and divider counts, from
interpolated edges."""

import numpy as np

from sulvo import measure

LOCK_CYCLES = 64  # the lock rows judge the last 64 reference cycles
FIT_CYCLES = 32   # fewest settled cycles a frequency error is fitted over


def settle_index(error, tau, centre=0.0):
    """First index from which every |error - centre| stays within tau; len(error) if the last one is outside."""
    outside = np.nonzero(np.abs(np.asarray(error, float) - centre) > tau)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def recovery_index(error, start, final):
    """First index at or after start where error reaches final from the side it started on: a bang-bang loop
    slews a step back, then limit-cycles about its final phase. len(error) if it never gets there."""
    side = np.sign(np.asarray(error[start:], float) - final)
    reached = np.nonzero(side != side[0])[0] if len(side) else []
    return start + int(reached[0]) if len(reached) else len(error)


def figures(ref_edges, fb_edges, tau, centre, fa_active, lock_flag, kick_cycle=None, kick_step=0.0):
    """ref_edges, fb_edges: rising-edge times (s). fa_active: aid flag sampled at each reference edge.
    lock_flag: the logic's lock output at the end of the run. kick_cycle, kick_step: reference cycle and
    size (s) of the second step, if any. Raises ValueError when a run is too short or an edge is missing.
    freq_error_ppm is NaN when the run has fewer than FIT_CYCLES cycles after its last step settled."""
    ref = np.asarray(ref_edges, float)
    error = measure.phase_error(ref, fb_edges)
    fa = np.asarray(fa_active, int)
    if len(error) < LOCK_CYCLES + 8 or len(fa) != len(error):
        raise ValueError(f"{len(error)} reference cycles with {len(fa)} aid samples: too short or unequal")
    if tau <= 0:
        raise ValueError("window must be positive")
    t_ref = float(np.median(np.diff(ref)))
    last = error[-LOCK_CYCLES:]
    final = float(np.mean(last))
    inside = bool(np.all(np.abs(last - centre) <= tau))
    aid_idle = not np.any(fa[-LOCK_CYCLES:])
    out = {
        "locked": int(inside and aid_idle and bool(lock_flag)),
        "inside_last64": int(inside),
        "aid_idle_last64": int(aid_idle),
        "lock_flag": int(bool(lock_flag)),
        "fa_actions": int(fa.sum()),
        "start_error_ps": float(error[0] * 1e12),
        "cycles": len(error),
    }
    first = error[:kick_cycle] if kick_cycle else error
    k1 = settle_index(first, tau, centre)
    out["settle1_ns"] = k1 * t_ref * 1e9 if k1 < len(first) else float("nan")
    fit_from = recovery_index(error, min(k1, len(error)), final)
    if kick_cycle:
        second = error[kick_cycle:]
        # the settled phase after the step, from the run's tail: the 64-cycle window may still hold its recovery
        settled_phase = float(np.mean(error[-FIT_CYCLES:]))
        k2 = settle_index(second, 0.25 * abs(kick_step), settled_phase)  # back within a quarter of the step
        out["settle2_ns"] = k2 * t_ref * 1e9 if k2 < len(second) else float("nan")
        out["kick_error_ps"] = float(np.max(np.abs(second[:8] - centre)) * 1e12)
        fit_from = max(kick_cycle + k2, recovery_index(error, kick_cycle, settled_phase))
    # The slope is read only once the last step has been slewed back: its recovery is no frequency error.
    fit_from = max(fit_from, len(error) - LOCK_CYCLES)
    out["freq_fit_cycles"] = len(error) - fit_from
    settled = error[fit_from:]
    enough = len(settled) >= FIT_CYCLES
    out["freq_error_ppm"] = measure.slope_ppm(settled, t_ref) if enough else float("nan")
    # The residual limit cycle, read over the same settled stretch (the 64-cycle lock window may hold the
    # second step's recovery)
    out["residual_ps_rms"] = float(np.std(settled) * 1e12) if enough else float("nan")
    out["residual_ps_mean"] = float(np.mean(settled) * 1e12) if enough else float("nan")
    return out, error


def modulus_figures(ckdiv_edges, ckv_edges, modulus, judged=LOCK_CYCLES):
    """ckv periods counted in each divider cycle against the modulus the logic set for it.

    ckdiv_edges: the divider's rising edges; modulus[k]: the modulus loaded for the cycle that starts at
    ckdiv edge k (len(ckdiv_edges) - 1 of them). Returns count errors over every cycle, the cycles checked,
    and the mean count over the last `judged` cycles."""
    counts = measure.periods_between(ckdiv_edges, ckv_edges)
    modulus = np.asarray(modulus, int)
    if len(modulus) != len(counts) or len(counts) < judged:
        raise ValueError(f"{len(counts)} divider cycles for {len(modulus)} moduli (need {judged})")
    return {"ckv_count_errors": int(np.sum(counts != modulus)), "ckv_cycles_checked": len(counts),
            "ckv_count_mean_last64": float(np.mean(counts[-judged:])),
            "ckv_count_min": int(counts.min()), "ckv_count_max": int(counts.max())}, counts


def correction_figures(error, fine, fa_active, kick_index, kick_step, tau, centre, kt):
    """A short run started in lock with one phase step written to the modulator: in lock before the step, the
    step where it was written, and the bang-bang answer to it.

    error: phase error a reference cycle (s, feedback late positive); fine: the fine code the logic set from
    each of those comparisons; fa_active: the aid's action flag for each; kick_index: the first cycle whose
    error carries the step; kick_step: the step written (s); kt: DCO period per fine LSB (s).
    Raises ValueError for missing, unequal or non-finite input, or too few cycles either side of the step."""
    error, fine, fa = (np.asarray(x, float) for x in (error, fine, fa_active))
    if error.ndim != 1 or fine.shape != error.shape or fa.shape != error.shape:
        raise ValueError(f"{error.shape} errors, {fine.shape} fine codes, {fa.shape} aid samples: unequal")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(fine)) and np.all(np.isfinite(fa))):
        raise ValueError("non-finite error, fine code or aid sample")
    if kick_index < 2 or len(error) - kick_index < 6:
        raise ValueError(f"{kick_index} cycles before the step and {len(error) - kick_index} after: need 2 and 6")
    if not (tau > 0 and kick_step != 0 and kt != 0 and np.isfinite(kt) and np.isfinite(kick_step)):
        raise ValueError("window, step and DCO gain must be finite and non-zero (window positive)")
    before = error[:kick_index]
    settled = float(np.mean(before))
    seen = float(error[kick_index] - settled)
    inside = bool(np.all(np.abs(before - centre) <= tau))
    aid_idle = not np.any(fa)
    # the step as written, within 30 % (the limit cycle moves each edge by about one proportional step)
    step_right = bool(abs(seen - kick_step) <= 0.3 * abs(kick_step))
    # The cycles the error stays on the step's side while the bang-bang slews it back: their fine codes
    # against those before the step. Late feedback must make the DCO faster (fine down where kt > 0).
    if seen:
        side = np.sign(error[kick_index:] - settled) == np.sign(seen)
        slewing = kick_index + (len(side) if np.all(side) else int(np.argmin(side)))
    else:
        slewing = kick_index + 1
    move = float(np.mean(fine[kick_index:slewing]) - np.mean(fine[:kick_index]))
    sign_right = bool(move * seen * kt < 0)
    # and the error comes back: less than half the step left at the last cycle, either side
    remaining = float((error[-1] - settled) / seen) if seen else float("inf")
    returned = bool(abs(remaining) < 0.5)
    out = {
        "in_lock_before": int(inside and aid_idle),
        "inside_before": int(inside),
        "aid_idle": int(aid_idle),
        "settled_ps": settled * 1e12,
        "step_ps": seen * 1e12,
        "step_right": int(step_right),
        "slew_cycles": slewing - kick_index,
        "fine_move_lsb": move,
        "sign_right": int(sign_right),
        "remaining_pct": 100 * remaining,
        "returned": int(returned),
        "cycles": len(error),
    }
    out["correct"] = int(inside and aid_idle and step_right and sign_right and returned)
    return out


def tracking_figures(error, fa_active, held, tau, centre):
    """A run started in lock and held at the tracking gains: the cycles judged (from index held on: the edges
    before it still ran on the presets), how many of them fall inside the window, the aid's actions over the whole
    run, and the residual about the run's mean (RMS) and that mean (s).

    error: phase error a reference cycle (s); fa_active: the aid flag of each comparison. Raises ValueError for
    missing, unequal or non-finite input, fewer than two judged cycles or a window that is not positive."""
    error, fa = np.asarray(error, float), np.asarray(fa_active, float)
    if error.ndim != 1 or fa.shape != error.shape:
        raise ValueError(f"{error.shape} errors and {fa.shape} aid samples: unequal")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(fa))):
        raise ValueError("non-finite error or aid sample")
    if not (held >= 0 and len(error) - held >= 2):
        raise ValueError(f"{len(error)} cycles with {held} held: fewer than two judged")
    if not (np.isfinite(tau) and tau > 0 and np.isfinite(centre)):
        raise ValueError("window must be positive and its centre finite")
    judged = error[held:]
    inside = int(np.sum(np.abs(judged - centre) <= tau))
    return {"cycles": len(judged), "inside_cycles": inside, "outside_cycles": len(judged) - inside,
            "fa_actions": int(np.sum(fa > 0.5)), "residual_rms": float(np.std(judged)),
            "residual_mean": float(np.mean(judged))}
