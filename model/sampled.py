"""The sampled loop of model/loop.py (its Logic and Plant, as simulate closes them) run over a frequency-word step
and with reference edge offsets."""

import dataclasses

import numpy as np

from model import loop


class OffsetPlant(loop.Plant):
    """loop.Plant with each reference edge moved by a given offset (a phase stimulus)."""

    def __init__(self, offsets, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.offsets = offsets

    def compare(self):
        shift = self.offsets[self.k]
        self.t0 += shift             # this edge's t_ref, and the update and restart that follow it, move with it
        result = super().compare()
        self.t0 -= shift
        return result


def run(blocks, settings, cycles, start_phase=0.0, hop=None, ref_offset=None):
    """Reference cycles of the loop from its presets: loop.simulate's Plant and Logic, with a frequency-word
    step and reference edge offsets.

    hop: (cycle, fcw) written to the logic's frequency word before that cycle's update.
    ref_offset: per-cycle offsets (s) of the reference edges (a phase stimulus; the logic clocks on them too).
    The PFD slips a reference period as loop.Plant has it (its sign holds through the slip); the bang-bang
    detector sees the same folded error. Returns a dict of per-cycle arrays.
    """
    b, s = blocks, dataclasses.replace(settings)
    logic = loop.Logic(s)
    offsets = np.zeros(cycles) if ref_offset is None else np.asarray(ref_offset, float)
    if len(offsets) < cycles:
        raise ValueError("ref_offset shorter than the run")
    plant = OffsetPlant(offsets, b, logic.coarse, logic.fine, logic.p, logic.dc, logic.df, start_phase)
    keys = ("t_ref", "t_fb", "t_div", "error", "pfd_error", "coarse", "fine", "fa", "locked", "tracking",
            "dz_out", "period", "p", "slips", "state", "gain", "ratio", "lol", "cal_error")
    out = {k: np.zeros(cycles) for k in keys}
    out["weights"] = np.zeros((cycles, len(logic.weights_now)))   # stage weights in use after the update
    # the residue after each update and the DTC delay of the code mapped from it (same step)
    out["residue"], out["dtc_delay"] = np.zeros(cycles), np.zeros(cycles)
    for k in range(cycles):
        if hop is not None and k == hop[0]:
            s.fcw = hop[1]
        t_div = plant.t_div
        early, dz_out, dz_sign = plant.compare()
        p_cycle, codes_before = plant.p_next, plant.codes
        logic.step(early, dz_out, dz_sign)
        plant.update(logic.coarse, logic.fine, logic.p, logic.dc, logic.df, logic.restart)
        row = (plant.t_ref, plant.t_fb, t_div, plant.t_fb - plant.t_ref, plant.err, codes_before[0],
               codes_before[1], logic.fa_active, logic.locked, logic.tracking, dz_out,
               b.period(logic.coarse, logic.fine), p_cycle, plant.slips, logic.state, logic.gain_now,
               logic.ratio_now, logic.lol, logic.cal_error)
        for key, value in zip(keys, row):
            out[key][k] = value
        out["weights"][k] = logic.weights_now
        out["residue"][k], out["dtc_delay"][k] = logic.acc / loop.FRAC, b.dtc_delay(logic.dc, logic.df)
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
