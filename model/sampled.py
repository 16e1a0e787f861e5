"""The sampled loop of model/loop.py (its Logic and Plant, as simulate closes them) run over a frequency-word step
and with reference edge offsets."""

import dataclasses

import numpy as np

from model import loop


class OffsetPlant(loop.Plant):
    """loop.Plant with each reference edge moved by a given offset (a phase stimulus). Optionally also each
    feedback edge as the detectors see it (fb_offsets: DTC and detector timing noise, the divider's state
    untouched) and the DCO's own timing noise (dco_steps: added to each divider edge and carried on)."""

    def __init__(self, offsets, *args, fb_offsets=None, dco_steps=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.offsets, self.fb_offsets, self.dco_steps = offsets, fb_offsets, dco_steps

    def compare(self):
        shift = self.offsets[self.k]
        fb_shift = 0.0 if self.fb_offsets is None else self.fb_offsets[self.k]
        self.t0 += shift             # this edge's t_ref, and the update and restart that follow it, move with it
        self.t_div += fb_shift       # this feedback edge only
        result = super().compare()
        self.t0 -= shift
        self.t_div -= fb_shift
        self.t_fb -= fb_shift
        return result

    def update(self, *args):
        k = self.k
        super().update(*args)
        if self.dco_steps is not None:
            self.t_div += self.dco_steps[k]   # the DCO's timing noise over the cycle just divided
            self.dco_edge += self.dco_steps[k]


def run(blocks, settings, cycles, start_phase=0.0, hop=None, ref_offset=None, fb_offset=None, dco_steps=None,
        supply=None):
    """Reference cycles of the loop from its presets: loop.simulate's Plant and Logic, with a frequency-word
    step and reference edge offsets.

    hop: (cycle, fcw) written to the logic's frequency word before that cycle's update.
    ref_offset: per-cycle offsets (s) of the reference edges (a phase stimulus; the logic clocks on them too).
    The PFD slips a reference period as loop.Plant has it (its sign holds through the slip); the bang-bang
    detector sees the same folded error. fb_offset: per-cycle offsets (s) of the feedback edge at the
    detectors only (the error includes them, t_fb does not); dco_steps: per-cycle DCO timing noise (s) added to
    each divider edge (OffsetPlant); supply: per-cycle supply perturbations (model.supply.Cycles, loop.Plant).
    Returns a dict of per-cycle arrays.
    """
    b, s = blocks, dataclasses.replace(settings)
    logic = loop.Logic(s)
    offsets = np.zeros(cycles) if ref_offset is None else np.asarray(ref_offset, float)
    for name, values in (("ref_offset", offsets), ("fb_offset", fb_offset), ("dco_steps", dco_steps)):
        if values is not None and (np.ndim(values) != 1 or len(values) < cycles
                                   or not np.all(np.isfinite(values))):
            raise ValueError(f"{name}: need {cycles} finite values a cycle")
    if supply is not None and (len(supply) < cycles or not all(
            np.all(np.isfinite(getattr(supply, k))) and len(getattr(supply, k)) >= cycles
            for k in ("dco_step", "ref_shift", "fb_fixed", "dtc_volts"))):
        raise ValueError(f"supply: need {cycles} finite perturbations a cycle")
    plant = OffsetPlant(offsets, b, logic.coarse, logic.fine, logic.p, logic.dc, logic.df, start_phase,
                        fb_offsets=None if fb_offset is None else np.asarray(fb_offset, float),
                        dco_steps=None if dco_steps is None else np.asarray(dco_steps, float), supply=supply)
    keys = ("t_ref", "t_fb", "t_div", "error", "pfd_error", "coarse", "fine", "fa", "locked", "tracking",
            "dz_out", "period", "p", "slips", "state", "gain", "ratio", "lol", "cal_error")
    out = {k: np.zeros(cycles) for k in keys}
    out["weights"] = np.zeros((cycles, len(logic.weights_now)))   # stage weights in use after the update
    # the residue of the DTC code in force after each update, and that code's delay (same step)
    out["residue"], out["dtc_delay"] = np.zeros(cycles), np.zeros(cycles)
    out["integ"] = np.zeros(cycles)   # the fine integral after each update, in fine LSBs (the code rounds it)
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
        out["residue"][k], out["dtc_delay"][k] = logic.code_residue / loop.FRAC, b.dtc_delay(logic.dc, logic.df)
        out["integ"][k] = logic.integ / 256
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
