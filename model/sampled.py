"""The sampled loop of model/loop.py (its Logic, Blocks and advance, and simulate's band-search restarts) run over
a frequency-word step, with reference edge offsets, and with the dead-zone detector's PFD slipping a reference
edge as the circuit does."""

import dataclasses

import numpy as np

from model import loop


def run(blocks, settings, cycles, start_phase=0.0, hop=None, ref_offset=None):
    """Reference cycles of the loop from its presets, as loop.simulate with three additions.

    hop: (cycle, fcw) written to the logic's frequency word before that cycle's update.
    ref_offset: per-cycle offsets (s) of the reference edges (a phase stimulus; the logic clocks on them too).
    The PFD pairs edges: when feedback lags (leads) by more than a reference period it skips a reference
    (feedback) edge and from then on measures against the next one; its sign holds through the slip. The
    bang-bang detector sees the same error folded into one reference period.
    Returns a dict of per-cycle arrays.
    """
    b, s = blocks, dataclasses.replace(settings)
    logic = loop.Logic(s)
    offsets = np.zeros(cycles) if ref_offset is None else np.asarray(ref_offset, float)
    if len(offsets) < cycles:
        raise ValueError("ref_offset shorter than the run")
    t_div = start_phase - b.fixed_delay - b.dtc_delay(logic.dc, logic.df)
    p_next = logic.p
    dtc_queue = [(logic.dc, logic.df)] * 2
    slip = 0
    restarting = False
    keys = ("t_ref", "t_fb", "t_div", "error", "pfd_error", "coarse", "fine", "fa", "locked", "tracking",
            "dz_out", "period", "p", "slips", "state", "gain", "ratio", "lol", "cal_error")
    out = {k: np.zeros(cycles) for k in keys}
    for k in range(cycles):
        if hop is not None and k == hop[0]:
            s.fcw = hop[1]
        t_ref = k * b.t_ref + offsets[k]
        t_fb = t_div + b.fixed_delay + b.dtc_delay(*dtc_queue[0])
        err = t_fb - t_ref
        if restarting:   # divider and PFD released on this reference edge: no comparison (as loop.simulate)
            slip, pfd = 0, err
            early = dz_out = dz_sign = False
        else:
            pfd = err - slip * b.t_ref
            if pfd - b.dz_centre > b.t_ref:
                slip += 1
            elif pfd - b.dz_centre < -b.t_ref:
                slip -= 1
            folded = (pfd + 0.5 * b.t_ref) % b.t_ref - 0.5 * b.t_ref
            early = folded < b.bbpd_zero
            dz_out = abs(pfd - b.dz_centre) > b.tau_dz
            dz_sign = pfd < b.dz_centre
        p_cycle = p_next
        codes_before = (logic.coarse, logic.fine)
        logic.step(early, dz_out, dz_sign)
        p_next = logic.p
        dtc_queue = [dtc_queue[1], (logic.dc, logic.df)]
        period_new = b.period(logic.coarse, logic.fine)
        row = (t_ref, t_fb, t_div, err, pfd, codes_before[0], codes_before[1], logic.fa_active, logic.locked,
               logic.tracking, dz_out, period_new, p_cycle, slip, logic.state, logic.gain_now, logic.ratio_now,
               logic.lol, logic.cal_error)
        for key, value in zip(keys, row):
            out[key][k] = value
        t_div = loop.advance(t_ref if restarting else t_div, p_cycle, b.period(*codes_before), period_new,
                             t_ref + b.update_delay)
        restarting = bool(logic.restart)
    return out


def dco_frequency(result, blocks):
    """DCO frequency after each update and the times it holds from (each update's time)."""
    return 1 / result["period"], result["t_ref"] + blocks.update_delay


def settle_time(freq, t_change, f_target, t_step, window=1e-6, ppm=100.0, hold=20e-6):
    """Time from t_step until the trailing moving mean of freq over `window` stays within ppm of f_target.

    freq[k] holds from t_change[k] to t_change[k + 1] (equal intervals). The last `hold` of the run must be
    inside, or the run has not shown that it stays: then None. A window that straddles the step counts.
    """
    freq, t_change = np.asarray(freq, float), np.asarray(t_change, float)
    if len(freq) != len(t_change) or len(freq) < 3:
        raise ValueError("need matching frequency and time arrays")
    dt = np.diff(t_change)
    if np.ptp(dt) > 1e-3 * dt.mean():
        raise ValueError("updates are not evenly spaced")
    count = int(round(window / dt.mean()))
    if count < 1 or count > len(freq):
        raise ValueError("window longer than the run")
    means = np.convolve(freq, np.ones(count) / count, mode="valid")   # means[i] over freq[i .. i+count-1]
    ends = t_change[count - 1:] + dt.mean()                         # end of each window
    outside = np.abs(means / f_target - 1) > ppm * 1e-6
    after = ends > t_step
    if not np.any(after):
        raise ValueError("the run ends before the step")
    bad = np.nonzero(outside & after)[0]
    if len(bad) == 0:
        return 0.0
    last = bad[-1]
    if last + 1 >= len(ends) or ends[-1] - ends[last + 1] < hold:
        return None
    return ends[last + 1] - t_step
