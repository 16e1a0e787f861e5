"""The logic bench's cases: the loop model's blocks at a corner (tests/cases/logic_CORNER.json), register settings
by the loop bench's rules, and the judges of each case. Shared by the cocotb test and its tests."""

import json
from dataclasses import dataclass, field

import numpy as np

from model import loop
from model.logic_blocks import STAGES, TRACK, dtc_code, nominal_weights
from sulvo.spice import ROOT

F_REF = 50e6
CORNERS = ("tt", "ss_cold", "ff_hot")
BB_STEP = 20e-12       # beta*N*K_T: proportional step at the feedback edge
BB_RATIO = 16          # beta / alpha
SETTLE_PPM = 100
HOP_TIME = 30e-6
RESCALE_CYCLES = 32    # word write to the rescaled gain: the divider takes 18 cycles
RESCALE_TOLERANCE = 0.005   # rescaled gain against the old one times N_old / N_new
GAIN_TOLERANCE = 0.01       # LMS gain at the run's end against the new period over the tap
WEIGHT_ERROR_PS = 10.0      # the stage-weight case: DTC code error peak over the channel's residues at the end
WEIGHT_ERROR_SHARE = 1 / 3  # and at most this share of the presets' peak


def corner(name):
    return json.loads((ROOT / "tests" / "cases" / f"logic_{name}.json").read_text())


def period_model(c):
    """DCO period (coarse, fine) of a corner: code 0 at f_max, equal relative steps, fine range two steps."""
    step = c["coarse_step"]
    return lambda coarse, fine: (1 + step) ** coarse * (1 + 2 * step / 255 * (fine - 128)) / c["f_max"]


def dtc_delay(c, tap_scale=1.0, stage_errors=False):
    """delay(dc, df) above code 0: 2^k taps a stage (plus the set's stage errors if asked), the fine LSB."""
    tap, lsb = c["tap"] * tap_scale, c["lsb"] * tap_scale
    errors = c["stage_errors"] if stage_errors else [0.0] * STAGES
    return lambda dc, df: dc * tap + sum(e for k, e in enumerate(errors) if dc >> k & 1) + df * lsb


def blocks(c, tap_scale=1.0, stage_errors=False):
    return loop.Blocks(period=period_model(c), dtc_delay=dtc_delay(c, tap_scale, stage_errors),
                       fixed_delay=c["fixed_delay"], bbpd_zero=c["bbpd_zero"], tau_dz=c["tau_dz"])


def cold_settings(c, n, gain_scale=1.0):
    """Cold start in the shipped state (the register reset, every LMS on) with the presets an integrator writes:
    the word, the DTC gain for it (gain_scale times the corner's), the fine LSBs per tap and stage weights of 2^k
    taps (what a chip knows without a bench)."""
    t = 1 / (n * F_REF)
    ratio = int(round(c["tap"] / c["lsb"] * 32))
    return loop.Settings(fcw=int(round(n * loop.FRAC)), preset_fine=128, preset_acc=0, fine_per_tap=ratio,
                         gain_taps=min(0xFFFF, int(round(t / c["tap"] * 2**11 * gain_scale))),
                         stage_weights=nominal_weights(ratio), kick_cycle=-1)


@dataclass
class Case:
    name: str
    corner: str
    kind: str                   # cold_start, hop, frac_hop, short_dtc, stage_weights
    cycles: int
    n: float = 16.25
    n_to: float = 0.0
    write_cycle: int = 0
    gain_scale: float = 1.0
    tap_scale: float = 1.0
    writes: dict = field(default_factory=dict)   # cycle: {register: value}

    def setup(self):
        c = corner(self.corner)
        weights = self.kind == "stage_weights"
        settings = cold_settings(c, self.n, self.gain_scale)
        # a hop writes the word alone: the logic rescales the gain, the loop's settings stay
        writes = {self.write_cycle: dict(fcw=int(round(self.n_to * loop.FRAC)))} if self.kind in ("hop", "frac_hop") else {}
        return blocks(c, self.tap_scale, weights), settings, writes


CASES = [Case(f"cold_start_{k}", k, "cold_start", 1500, gain_scale=1.2) for k in CORNERS] + \
        [Case(f"hop_{k}", k, "hop", 3000, n=12.0, n_to=17.0, write_cycle=1200) for k in CORNERS] + \
        [Case("short_dtc_tt", "tt", "short_dtc", 2800, tap_scale=0.25),
         Case("frac_hop_ff_hot", "ff_hot", "frac_hop", 3000, n=10.25, n_to=19.75, write_cycle=1200),
         Case("stage_weights_tt", "tt", "stage_weights", 5000, n=16 + 1 / 64)]


def settle_cycle(t_fb, start):
    """First cycle from start after which the 16-cycle mean feedback period stays within 100 ppm of the
    reference period; None if it never does."""
    ppm = (np.diff(np.asarray(t_fb, dtype=float)) * F_REF - 1) * 1e6
    if len(ppm) < start + 16:
        raise ValueError("run too short to judge settling")
    mean = np.convolve(ppm, np.ones(16) / 16, "valid")
    bad = np.nonzero(np.abs(mean[start:]) >= SETTLE_PPM)[0]
    if len(bad) == 0:
        return start
    return start + bad[-1] + 1 if start + bad[-1] + 1 < len(mean) else None


def judge(case, rows):
    """Checks of one case from its per-cycle rows (dicts: t_fb, locked, error, state, gain, cal_error).
    Returns (failed check names, figures)."""
    locked = np.array([r["locked"] for r in rows])
    error = np.array([r["error"] for r in rows])
    failed, figures = [], {}
    c = corner(case.corner)
    if case.kind == "cold_start":
        t = 1 / (case.n * F_REF)
        ideal = t / c["tap"] * 2**11
        if not locked[-64:].all():
            failed.append("not locked over the last 64 cycles")
        if error.any():
            failed.append("error flag raised")
        if abs(rows[-1]["gain"] / ideal - 1) > 0.02:
            failed.append(f"DTC gain {rows[-1]['gain']} against {ideal:.0f}")
    elif case.kind == "hop":
        settled = settle_cycle([r["t_fb"] for r in rows], case.write_cycle)
        took = None if settled is None else (settled - case.write_cycle) / F_REF
        figures["hop_settle_us"] = float("nan") if took is None else took * 1e6
        figures["hop_settled"] = int(took is not None and took <= HOP_TIME)
        if not locked[case.write_cycle - 1]:
            failed.append("not locked before the hop")
        if not figures["hop_settled"]:
            failed.append(f"hop not within {SETTLE_PPM} ppm in {HOP_TIME * 1e6:.0f} us")
        if not locked[-64:].all():
            failed.append("not relocked after the hop")
    elif case.kind == "frac_hop":
        failed, figures = judge_frac_hop(case, rows, c)
    elif case.kind == "stage_weights":
        failed, figures = judge_stage_weights(case, rows, c)
    elif case.kind == "short_dtc":
        figures["short_dtc_flagged"] = int(bool(error[-1]) and not locked.any())
        if not figures["short_dtc_flagged"]:
            failed.append("short DTC: no error, or a lock claimed")
    else:
        raise ValueError(f"unknown case kind {case.kind}")
    return failed, figures


def code_error_peak(c, n, settings, gain, weights):
    """Peak (s) over the channel's residues of the stage-error DTC's delay at the code the map gives, against the
    residue's share of the DCO period; the mean is removed (the loop's phase takes it)."""
    delay = dtc_delay(c, stage_errors=True)
    t_dco = 1 / (n * F_REF)
    step = settings.fcw & (loop.FRAC - 1)
    acc = sorted({k * step % loop.FRAC for k in range(loop.FRAC // np.gcd(step, loop.FRAC))})
    error = np.array([delay(*dtc_code(a, gain, settings.fine_per_tap, weights)) - a / loop.FRAC * t_dco
                      for a in acc])
    return float(np.max(np.abs(error - error.mean())))


def judge_stage_weights(case, rows, c):
    """Cold start with the stage weights' LMS from 2^k presets on a DTC with the set's stage errors: locked, no
    error or cal_error, and the code error at the end within WEIGHT_ERROR_PS and a share of the presets'."""
    failed, figures = [], {}
    _, settings, _ = case.setup()
    before = code_error_peak(c, case.n, settings, settings.gain_taps, settings.stage_weights)
    after = code_error_peak(c, case.n, settings, rows[-1]["gain"], rows[-1]["weights"])
    figures["weights_code_error_before_ps"], figures["weights_code_error_ps"] = before * 1e12, after * 1e12
    if not all(r["locked"] for r in rows[-64:]):
        failed.append("not locked over the last 64 cycles")
    if any(r["error"] for r in rows) or any(r["cal_error"] for r in rows):
        failed.append("error or cal_error raised")
    if after * 1e12 > WEIGHT_ERROR_PS or after > WEIGHT_ERROR_SHARE * before:
        failed.append(f"code error {after * 1e12:.1f} ps after, {before * 1e12:.1f} ps with the presets")
    return failed, figures


def judge_frac_hop(case, rows, c):
    """A hop between fractional channels with the LMS on: settled within 100 ppm in 30 us, the DTC gain rescaled
    by N_old / N_new at the word write and reconverged by the LMS, no cal_error, no reacquisition, relocked."""
    failed, figures = [], {}
    gain = np.array([r["gain"] for r in rows], dtype=float)
    start = case.write_cycle
    settled = settle_cycle([r["t_fb"] for r in rows], start)
    took = None if settled is None else (settled - start) / F_REF
    figures["frac_hop_settle_us"] = float("nan") if took is None else took * 1e6
    if not rows[start - 1]["locked"]:
        failed.append("not locked before the hop")
    if took is None or took > HOP_TIME:
        failed.append(f"hop not within {SETTLE_PPM} ppm in {HOP_TIME * 1e6:.0f} us")
    jumps = np.nonzero(np.abs(np.diff(gain[start - 1:start + RESCALE_CYCLES])) > 0.1 * gain[start - 1])[0]
    if len(jumps) == 0:
        failed.append(f"no gain rescale within {RESCALE_CYCLES} cycles of the word write")
    else:
        rescaled = start + jumps[0]
        expected = gain[start - 1] * case.n / case.n_to
        figures["frac_hop_rescale_error_pct"] = (gain[rescaled] / expected - 1) * 100
        if abs(gain[rescaled] / expected - 1) > RESCALE_TOLERANCE:
            failed.append(f"gain rescaled to {gain[rescaled]:.0f} against {expected:.0f}")
        if np.all(gain[rescaled:] == gain[rescaled]):
            failed.append("LMS idle after the rescale")
    ideal = 1 / (case.n_to * F_REF) / c["tap"] * 2**11
    figures["frac_hop_gain_error_pct"] = (gain[-1] / ideal - 1) * 100
    if abs(gain[-1] / ideal - 1) > GAIN_TOLERANCE:
        failed.append(f"DTC gain {gain[-1]:.0f} against {ideal:.0f} after the hop")
    if any(r["cal_error"] for r in rows):
        failed.append("cal_error raised")
    if any(r["state"] != TRACK for r in rows[start:]):
        failed.append("left tracking during the word change")
    if not all(r["locked"] for r in rows[-64:]):
        failed.append("not relocked after the hop")
    return failed, figures
