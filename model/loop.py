"""Sampled model of the Sulvo loop at the reference rate, bit-true to the RTL (rtl/sulvo_logic.sv and its parts).

Between logic updates the DCO frequency is constant, so the divider's edges follow exactly from the DCO phase.
Block behaviour comes from a Blocks record, which the benches fill from their own simulations at a corner.
"""

from dataclasses import dataclass, field

import numpy as np

FRAC = 1 << 20  # modulator fraction and phase jumps, in 2^-20 DCO periods
FA_HOLDOFF = 2  # cycles the aid waits after acting: its jump reaches the feedback two edges later


@dataclass
class Blocks:
    """Measured block behaviour; periods and delays in seconds."""

    period: callable            # DCO period T(coarse, fine)
    dtc_delay: callable         # delay(dc, df) above the DTC's zero-code delay
    fixed_delay: float = 0.5e-9  # divider edge to feedback edge at zero DTC code: retime + DTC t0 + wires
    bbpd_zero: float = 0.0      # feedback-minus-reference offset where early flips
    dz_centre: float = 0.0
    tau_dz: float = 350e-12     # half-width of the dead zone
    t_ref: float = 20e-9
    update_delay: float = 10.2e-9  # reference rising edge to new codes (logic on the falling edge)


@dataclass
class Settings:
    """The logic's registers (sulvo_logic ports)."""

    fcw: int = (16 << 20) | (FRAC // 4)
    preset_coarse: int = 256
    preset_fine: int = 128
    preset_acc: int = 0
    gain_taps: int = 16 << 11     # u5.11 DTC taps per DCO period
    fine_per_tap: int = 64 << 5   # u7.5 fine LSBs per tap
    alpha_acq: int = 256          # 2^-8 LSB
    beta_acq: int = 4
    alpha_trk: int = 64
    beta_trk: int = 2
    gear_cycles: int = 64         # quiet cycles before the tracking gains (the lock flag needs 64 too)
    lam: int = FRAC // 8          # frequency-aid phase jump, 2^-20 DCO periods
    fa_enable: int = 1
    kick_cycle: int = -1          # logic cycle of a phase step written to the modulator
    kick_value: int = 0


def clamp(x, lo, hi):
    return max(lo, min(hi, x))


@dataclass
class Logic:
    """The RTL's state and its one-cycle update (inputs: the comparison of the last reference edge)."""

    s: Settings
    coarse: int = 0
    integ: int = 0     # 8.8 fixed point
    fine: int = 0
    acc: int = 0
    p: int = 16
    dc: int = 0
    df: int = 0
    quiet_run: int = 0
    locked: int = 0
    lol: int = 0
    error: int = 0
    misses: list = field(default_factory=list)  # dz_out of the last 31 cycles, newest last
    fa_active: int = 0
    holdoff: int = 0
    quiet_gear: int = 0
    tracking: int = 0
    cycle: int = 0

    def __post_init__(self):
        self.coarse, self.integ, self.acc = self.s.preset_coarse, self.s.preset_fine << 8, self.s.preset_acc
        self.fine = self.s.preset_fine
        self.p = clamp(self.s.fcw >> 20, 8, 31)
        self.dc, self.df = dtc_map(self.acc, self.s)

    def step(self, early, dz_out, dz_sign, phase_add=None, clear_error=False):
        """One logic edge. phase_add: a step written to the modulator this cycle (2^-20 periods); without it the
        Settings' kick applies at kick_cycle."""
        s = self.s
        e = 1 if early else -1
        room = self.coarse < 511 if dz_sign else self.coarse > 0  # no action toward the rail
        fa = bool(s.fa_enable and dz_out and self.holdoff == 0 and room)
        self.holdoff = FA_HOLDOFF if fa else max(self.holdoff - 1, 0)
        tracking = self.tracking and not dz_out  # back to acquisition gains as soon as the aid acts
        alpha, beta = (s.alpha_trk, s.beta_trk) if tracking else (s.alpha_acq, s.beta_acq)
        self.integ = clamp(self.integ + alpha * e, 0, 0xFFFF)
        self.fine = clamp(((self.integ + 128) >> 8) + beta * e, 0, 255)
        if dz_out:
            self.quiet_gear, self.tracking = 0, 0
        else:
            self.quiet_gear = min(self.quiet_gear + 1, 255)
            self.tracking = int(self.quiet_gear >= s.gear_cycles)
        jump = 0
        if fa:
            self.coarse = clamp(self.coarse + (1 if dz_sign else -1), 0, 511)
            jump += s.lam if dz_sign else -s.lam
        if phase_add is not None:
            jump += phase_add
        elif self.cycle == s.kick_cycle:
            jump += s.kick_value
        total = self.acc + (s.fcw & (FRAC - 1)) + jump
        carry, self.acc = total // FRAC, total % FRAC  # floor: carry may be -1..2
        self.p = clamp((s.fcw >> 20) + carry, 8, 31)
        self.dc, self.df = dtc_map(self.acc, s)
        self.fa_active = int(fa)
        self.lock_step(dz_out, fa, cal_error=False, clear_error=clear_error)
        self.cycle += 1

    def lock_step(self, dz_out, fa, cal_error, clear_error):
        """lock_detect: lock on 64 quiet cycles; loss on 8 dz_out in any 32 cycles while locked, or cal_error."""
        self.quiet_run = 0 if (dz_out or fa) else min(self.quiet_run + 1, 64)
        loss = (self.locked and dz_out and sum(self.misses) >= 7) or cal_error
        self.misses = (self.misses + [int(dz_out)])[-31:]
        if loss:
            self.locked, self.lol, self.error = 0, 1, 1
        elif self.quiet_run == 64:
            self.locked, self.lol = 1, 0
        if clear_error and not loss:
            self.error = 0


def dtc_map(acc, s):
    taps = acc * s.gain_taps                     # 20 + 11 fraction bits
    dc = taps >> 31
    rem = taps & ((1 << 31) - 1)
    if dc > 31:
        return 31, 127
    df = (rem * s.fine_per_tap + (1 << 35)) >> 36  # rem 31 bits, fine_per_tap 5 fraction bits
    return dc, clamp(df, 0, 127)


@dataclass
class Run:
    t_ref: np.ndarray
    t_fb: np.ndarray
    error: np.ndarray           # feedback minus reference, s
    coarse: np.ndarray
    fine: np.ndarray
    fa_active: np.ndarray
    locked: np.ndarray
    period: np.ndarray = field(default=None)


def simulate(blocks, settings, cycles, start_phase=0.0, t0=0.0):
    """Run the loop for a number of reference cycles.

    start_phase: feedback edge 0 minus reference edge 0 (s). The DCO runs at the preset codes until the
    first logic update. Returns a Run with one entry a reference cycle.
    """
    logic = Logic(settings)
    b = blocks
    # Divider edge 0 placed so that feedback edge 0 has the asked phase error.
    t_div = t0 + start_phase - b.fixed_delay - b.dtc_delay(logic.dc, logic.df)
    p_next = logic.p
    dtc_queue = [(logic.dc, logic.df)] * 2  # codes for this feedback edge and the next
    out = {k: [] for k in ("t_ref", "t_fb", "error", "coarse", "fine", "fa", "locked", "period")}
    for k in range(cycles):
        t_ref = t0 + k * b.t_ref
        t_fb = t_div + b.fixed_delay + b.dtc_delay(*dtc_queue[0])
        err = t_fb - t_ref
        early = err < b.bbpd_zero
        dz_out = abs(err - b.dz_centre) > b.tau_dz
        dz_sign = err < b.dz_centre
        p_cycle = p_next  # loaded by the divider at its edge, before this cycle's update
        codes_before = (logic.coarse, logic.fine)
        logic.step(early, dz_out, dz_sign)
        p_next = logic.p
        # The DTC registers the new code at the next feedback edge's fall: it acts one edge later than p.
        dtc_queue = [dtc_queue[1], (logic.dc, logic.df)]
        t_div = advance(t_div, p_cycle, b.period(*codes_before), b.period(logic.coarse, logic.fine),
                        t_ref + b.update_delay)
        for key, val in (("t_ref", t_ref), ("t_fb", t_fb), ("error", err), ("coarse", codes_before[0]),
                         ("fine", codes_before[1]), ("fa", logic.fa_active), ("locked", logic.locked),
                         ("period", b.period(logic.coarse, logic.fine))):
            out[key].append(val)
    return Run(*(np.array(out[k]) for k in ("t_ref", "t_fb", "error", "coarse", "fine", "fa", "locked")),
               period=np.array(out["period"]))


def advance(t_start, count, period_old, period_new, t_change):
    """Time of the count-th DCO edge after t_start when the period steps at t_change."""
    t_end_old = t_start + count * period_old
    if t_change >= t_end_old:
        return t_end_old
    if t_change <= t_start:
        return t_start + count * period_new
    done = (t_change - t_start) / period_old
    return t_change + (count - done) * period_new
