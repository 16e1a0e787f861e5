"""Sampled model of the Sulvo loop at the reference rate, bit-true to the RTL (rtl/sulvo_logic.sv and its parts).

Between logic updates the DCO frequency is constant, so the divider's edges follow exactly from the DCO phase.
Block behaviour comes from a Blocks record, which the benches fill from their own simulations at a corner.
Logic is the RTL's state and update (control blocks in model/logic_blocks.py), Plant the analog loop around it,
simulate() the two closed.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from model.logic_blocks import (RESIDUE_BITS, TRACK, BandSearch, Lms, Sequencer, delay_search, dtc_code,
                                dtc_search, gain_lsbs, map_delay, nominal_weights)

FRAC = 1 << 20  # modulator fraction and phase jumps, in 2^-20 DCO periods
FA_HOLDOFF = 4  # cycles the aid waits after acting: its jump reaches the feedback four edges later
MAP_EDGES = 2   # the DTC map's stages: p and the code leave this many edges after the modulator's step
SEARCH_FINE = 64  # fine code during the band search: 25 % of the range
CARRY_LOW, CARRY_HIGH = 16, 240   # fine codes past which a coarse carry re-centres the fine bank
LOCK_TIMEOUT = 2048  # cycles with the fraction on and no lock before a loss of lock is declared


@dataclass
class Blocks:
    """Measured block behaviour; periods and delays in seconds."""

    period: callable            # DCO period T(coarse, fine)
    dtc_delay: callable         # delay(dc, df) above the DTC's zero-code delay
    fixed_delay: float = 0.5e-9  # divider edge to feedback edge at zero DTC code: retime + DTC t0 + wires
    bbpd_zero: float = 0.0      # feedback-minus-reference offset where early flips
    # the zero for an edge of DTC code (dc, df), where it differs from bbpd_zero (a transistor run's detectors see
    # each code's feedback edge shape: agreement.loop_bbpd_zeros); other codes take bbpd_zero
    bbpd_code_zero: dict = field(default_factory=dict)
    dz_centre: float = 0.0
    tau_dz: float = 350e-12     # half-width of the dead zone
    dz_hysteresis: float = 0.0  # the window's edges this much further out after an inside decision (out flop's memory)
    t_ref: float = 20e-9
    update_delay: float = 10.2e-9  # reference rising edge to new codes (logic on the falling edge)
    # reference edge to the first ckv edge a restarted divider counts: its hold falls 0.30 ns after ckref's rise and
    # cell 1 needs part of a ckv low phase after it (the divider's restart deck at tt, stepped 30 ps: a ckv rise
    # 454 ps after ckref's was counted, one 424 ps after it was not)
    restart_delay: float = 0.44e-9


@dataclass
class Settings:
    """The logic's registers (sulvo_logic ports); the defaults are the register block's reset values (rtl/regs.sv),
    the state the IP ships in: a cold start at 812.5 MHz with every LMS, reacquisition and the carry on. An
    integrator writes the word and the presets (fcw to stage_weights); the rest are the loop's settings."""

    fcw: int = (16 << 20) | (FRAC // 4)
    preset_coarse: int = 256
    preset_fine: int = 128
    preset_acc: int = 0
    gain_taps: int = 23674        # u5.11 DTC taps per DCO period: 11.56 at 812.5 MHz (the drawn DTC at tt)
    fine_per_tap: int = 2210      # u7.5 fine LSBs per tap: 69.06
    stage_weights: tuple = nominal_weights(2210)   # u12.4 fine LSBs of coarse stages 0..4: 2^k taps
    alpha_acq: int = 496          # 2^-8 LSB: the proportional step over 16
    beta_acq: int = 31            # the register's top: 17.6 ps at the feedback edge at tt (20 ps needs 34 at K_T ~35 fs)
    alpha_trk: int = 24           # the tracking step over 16, as in acquisition
    beta_trk: int = 1
    beta_trk_frac: int = 8        # the tracking proportional step's fraction, 1/16 LSB (added to beta_trk): 1.5 LSB
    gear_cycles: int = 64         # quiet cycles before the tracking gains (the lock flag needs 64 too)
    lam: int = 0x4F276            # frequency-aid phase jump, 2^-20 DCO periods: 380.5 ps at 812.5 MHz (tau_dz at tt)
    fa_enable: int = 1
    kick_cycle: int = -1          # logic cycle of a phase step written to the modulator (not a register)
    kick_value: int = 0
    preset_start: int = 0         # 1: reset enters tracking with the presets (the transistor run)
    lms_enable: int = 1
    relock_enable: int = 1        # loss of lock in tracking returns to acquisition
    search_wait: int = 32         # band search: cycles from a step's start to the sign's reading, >= 3
    mu_g: int = 7                 # LMS steps 2^(mu-1) LSB; 0: that gain not calibrated
    mu_w: int = 2                 # stage weights' LMS step 2^(mu_w-1) of 1/16 LSB (1/8 LSB); 0: not calibrated
    carry_enable: int = 1         # coarse carry when the fine integral nears a rail
    lms_hp: int = 3               # gain LMS: 0 sign-sign; n > 0 sign-data on the residue less its 2^-n low-pass


# What the d_cosim wrapper (cosim/sulvo_cosim.sv) ties for the transistor loop run: a preset start in tracking from
# the loop bench's codes, no LMS (the run is 18-80 cycles, the LMS's steps would not settle in it), no
# reacquisition or carry (the run holds one band). The gains, beta_trk_frac among them, come from preset.hex.
COSIM_TIES = dict(preset_start=1, lms_enable=0, relock_enable=0, carry_enable=0, mu_g=0, mu_w=0, lms_hp=2,
                  search_wait=32)


def clamp(x, lo, hi):
    return max(lo, min(hi, x))


def proportional(beta, frac=0):
    """The bang-bang filter's proportional step in 2^-8 fine LSBs: beta whole LSBs and frac sixteenths."""
    return beta << 8 | frac << 4


def tracking_step(s):
    """The tracking proportional step in fine LSBs (beta_trk + beta_trk_frac / 16)."""
    return proportional(s.beta_trk, s.beta_trk_frac) / 256


@dataclass
class Logic:
    """The RTL's state and its one-cycle update (inputs: the comparison of the last reference edge)."""

    s: Settings
    coarse: int = 0
    integ: int = 0     # 8.8 fixed point
    fine: int = 0
    fine_residue: int = 0   # the fine code's first-order delta-sigma: what the code left below its LSB, 2^-8
    acc: int = 0
    p_step: int = 16   # the modulator's modulus register; p leaves MAP_EDGES edges later
    p: int = 16
    dc: int = 0
    df: int = 0
    dtc_over: int = 0  # df clamped in the code registered with dc/df
    # dtc_map's stage registers: gain x ratio (u12.6), then the delay (searched against the LMS's weights in use);
    # p and the residue's top bits wait beside them (newest first)
    lsb_per_period: int = 0
    delay: int = 0
    p_wait: list = field(default_factory=list)
    residue_wait: list = field(default_factory=list)
    acc_wait: list = field(default_factory=list)   # the whole residue beside them: not a register, for readers
    quiet_run: int = 0
    locked: int = 0    # the user's flag: lock_locked while tracking
    lock_locked: int = 0
    lock_wait: int = 0   # cycles with the fraction on and no lock
    lol: int = 0
    error: int = 0
    cal_held: int = 0  # lock_detect's sticky calibration flag
    misses: list = field(default_factory=list)  # dz_out of the last 31 cycles, newest last
    fa_active: int = 0
    holdoff: int = 0
    quiet_gear: int = 0
    tracking: int = 0
    cycle: int = 0
    settle: int = MAP_EDGES   # edges after reset whose comparisons precede the logic's codes: held
    seq: Sequencer = field(default_factory=Sequencer)
    search: BandSearch = field(default_factory=BandSearch)
    lms: Lms = field(default_factory=Lms)

    def __post_init__(self):
        s = self.s
        self.coarse, self.integ, self.acc = s.preset_coarse, s.preset_fine << 8, s.preset_acc
        self.fine = s.preset_fine
        self.p_step = self.p = clamp(s.fcw >> 20, 8, 31)
        self.seq.reset(s.preset_start)
        self.lms.reset(s)
        # after the four edges in reset: every stage holds the presets' values
        self.lsb_per_period = gain_lsbs(s.gain_taps, s.fine_per_tap)
        self.delay = map_delay(self.acc, self.lsb_per_period)
        self.dc, self.df, self.dtc_over = delay_search(self.delay, tuple(s.stage_weights))
        self.p_wait = [self.p] * MAP_EDGES
        self.residue_wait = [self.acc >> (20 - RESIDUE_BITS)] * MAP_EDGES
        self.acc_wait = [self.acc] * MAP_EDGES

    # outputs of the RTL's top that are not registers of their own
    @property
    def state(self):
        return self.seq.state

    @property
    def restart(self):
        return int(self.search.restart())

    @property
    def cal_error(self):
        """The user's flag: a clamp since reset or the last clear (lms.cal_error is this cycle's clamp)."""
        return int(self.cal_held or self.lms.cal_error)

    @property
    def gain_now(self):
        return self.lms.gain

    @property
    def ratio_now(self):
        return self.lms.ratio

    @property
    def weights_now(self):
        return self.lms.weights

    @property
    def code_residue(self):
        """The residue (2^-20 DCO periods) whose DTC code dc/df holds: MAP_EDGES steps behind acc."""
        return self.acc_wait[-1]

    def map_edge(self):
        """dtc_map's stages and the wait beside them at a clock edge, from the registers before it (no reset)."""
        return ((gain_lsbs(self.lms.gain, self.lms.ratio), map_delay(self.acc, self.lsb_per_period),
                 delay_search(self.delay, tuple(self.lms.weights))),
                [self.p_step] + self.p_wait[:-1], [self.acc >> (20 - RESIDUE_BITS)] + self.residue_wait[:-1],
                [self.acc] + self.acc_wait[:-1])

    def take_map_edge(self, edge):
        stages, self.p_wait, self.residue_wait, self.acc_wait = edge
        self.lsb_per_period, self.delay, code = stages
        self.dc, self.df, self.dtc_over = code
        self.p = self.p_wait[-1]

    def reset_edge(self):
        """The state after one clock edge in reset from this state: presets everywhere; dtc_map's stages (no
        reset) step on from the registers before the edge, p and the residue wait at the preset modulus and
        residue (the reset is meant to cover four edges)."""
        after = Logic(self.s)
        edge = self.map_edge()
        after.take_map_edge((edge[0], [self.p_step] * MAP_EDGES, [self.s.preset_acc >> (20 - RESIDUE_BITS)] * MAP_EDGES,
                             [self.s.preset_acc] * MAP_EDGES))
        after.p_step = clamp(self.lms.fcw_active >> 20, 8, 31)
        return after

    def step(self, early, dz_out, dz_sign, phase_add=None, clear_error=False):
        """One logic edge. phase_add: a step written to the modulator this cycle (2^-20 periods); without it the
        Settings' kick applies at kick_cycle."""
        s = self.s
        e = 1 if early else -1
        # combinational, from the registers before the edge
        ctl = self.seq.outputs(s, self.search.busy, self.search.done, self.lock_locked, self.lms.aid_hold())
        if self.settle:   # sulvo_logic's settle: these feedback edges still ran on the presets' modulus and code
            ctl = dict(ctl, loop_on=False, aid_on=False, lms_on=False)
            dz_out = False
        self.settle = max(self.settle - 1, 0)
        trial = self.search.trial(ctl["search_start"])
        # fine near a rail: coarse one code toward it and the fine integral back by half its range
        carry = 0
        if s.carry_enable and ctl["loop_on"] and not ctl["searching"]:
            if self.integ < CARRY_LOW << 8 and self.coarse > 0:
                carry = -1
            elif self.integ > CARRY_HIGH << 8 and self.coarse < 511:
                carry = 1
        coarse_base = self.coarse + carry
        room = coarse_base < 511 if dz_sign else coarse_base > 0  # no action toward the rail
        fa = bool(ctl["aid_on"] and dz_out and self.holdoff == 0 and room)
        timeout = bool(ctl["frac_on"] and not self.lock_locked and self.lock_wait == LOCK_TIMEOUT - 1)
        cal_event = bool(self.lms.cal_error)
        loss = bool((self.lock_locked and dz_out and sum(self.misses) >= 7) or cal_event or timeout)
        fcw = self.lms.fcw_active
        lms_inputs = (ctl["lms_on"], bool(early), bool(dz_out), fa, self.residue_wait[-1], self.dc,
                      ctl["frac_on"], self.dtc_over)
        map_edge = self.map_edge()
        search_done = self.search.done
        hopping = self.lms.hopping()

        # frequency aid
        if ctl["searching"]:
            self.coarse, self.holdoff, fa_step = trial, 0, False
        else:
            self.holdoff = FA_HOLDOFF if fa else max(self.holdoff - 1, 0)
            fa_step = fa
        # bang-bang filter
        if ctl["searching"]:
            self.integ, self.fine, self.quiet_gear, self.tracking = SEARCH_FINE << 8, SEARCH_FINE, 0, 0
            self.fine_residue = 0
        elif ctl["loop_on"]:
            tracking = self.tracking and not dz_out  # back to acquisition gains as soon as the aid acts
            alpha, beta = (s.alpha_trk, proportional(s.beta_trk, s.beta_trk_frac)) if tracking \
                else (s.alpha_acq, proportional(s.beta_acq))
            self.integ = clamp(self.integ - carry * (128 << 8) + alpha * e, 0, 0xFFFF)
            # fine = the level integ + beta*e (u8.8) through a first-order delta-sigma: its mean is the level
            level = clamp(self.integ + beta * e, 0, 0xFFFF) + self.fine_residue
            self.fine, self.fine_residue = min(level >> 8, 255), level & 0xFF
            if dz_out:
                self.quiet_gear, self.tracking = 0, 0
            else:
                self.quiet_gear = min(self.quiet_gear + 1, 255)
                self.tracking = int(self.quiet_gear >= s.gear_cycles)
        # modulator and DTC code
        jump = 0
        if not ctl["searching"]:
            self.coarse = coarse_base
        if fa_step:
            self.coarse = clamp(self.coarse + (1 if dz_sign else -1), 0, 511)
            jump += s.lam if dz_sign else -s.lam
        if phase_add is not None:
            jump += phase_add
        elif self.cycle == s.kick_cycle:
            jump += s.kick_value
        frac = (fcw & (FRAC - 1)) if ctl["frac_on"] else 0
        total = self.acc + frac + jump
        carry, self.acc = total // FRAC, total % FRAC  # floor: carry may be -2..3
        self.p_step = clamp((fcw >> 20) + carry, 8, 31)
        self.take_map_edge(map_edge)
        self.fa_active = int(fa_step)
        # control blocks
        self.lms.update(s, *lms_inputs)
        self.search.update(ctl["search_start"], bool(dz_sign), s.search_wait)
        self.seq.update(s, search_done, self.lock_locked, loss, hopping)
        self.lock_step(dz_out, fa, loss, clear_error, ctl["lock_restart"], ctl["frac_on"], timeout, cal_event)
        self.locked = int(self.lock_locked and self.seq.state == TRACK)
        self.cycle += 1

    def lock_step(self, dz_out, fa, loss, clear_error, restart=False, timing=False, timeout=False, cal_event=False):
        """lock_detect: lock on 64 quiet cycles; loss on 8 dz_out in any 32 cycles while locked, on each
        calibration clamp (which restarts the quiet count), or on no lock within LOCK_TIMEOUT cycles of the
        fraction being on. error and the calibration flag: sticky until clear_error."""
        if loss:
            self.lol, self.error = 1, 1
        elif clear_error:
            self.error = 0
        if cal_event:
            self.cal_held = 1
        elif clear_error:
            self.cal_held = 0
        if restart:
            self.quiet_run, self.misses, self.lock_locked, self.lock_wait = 0, [], 0, 0
            return
        self.lock_wait = self.lock_wait + 1 if (timing and not self.lock_locked and not timeout) else 0
        self.quiet_run = 0 if (dz_out or fa or cal_event) else min(self.quiet_run + 1, 64)
        self.misses = (self.misses + [int(dz_out)])[-31:]
        if loss:
            self.lock_locked = 0
        elif self.quiet_run == 64:
            self.lock_locked = 1
            if timing:              # an integer-N lock in acquisition is not the user's
                self.lol = 0


def dtc_map(acc, s):
    """DTC code (dc, df) of a residue at the preset gains and stage weights."""
    return dtc_code(acc, s.gain_taps, s.fine_per_tap, s.stage_weights)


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
    state: np.ndarray = field(default=None)       # sequencer state after each cycle's update
    gain: np.ndarray = field(default=None)        # LMS gains in use after the update
    ratio: np.ndarray = field(default=None)
    lol: np.ndarray = field(default=None)
    error_flag: np.ndarray = field(default=None)
    cal_error: np.ndarray = field(default=None)
    compared: np.ndarray = field(default=None)    # 0 where the divider and PFD restarted (no comparison)


class Plant:
    """The analog loop around the logic at the reference rate: DCO, divider, DTC and the detectors.

    compare() gives this reference edge's detector outputs; update() takes the logic's codes after its edge.
    A band-search restart holds the divider and the PFD from the logic edge that raises it to the next reference
    edge, which releases them (circuits/mmd.spice, circuits/dzd.spice). That edge has no dead-zone comparison: the
    out flop keeps its last decision, sign reads late (DN cleared) and the BBPD reads early (the held divider's
    output stands high). The PFD's slips clear. The divider counts from the first DCO edge later than
    restart_delay after the reference edge: its first output edge comes p periods after that one, and retime
    takes it on the next edge, p + 1 periods on.
    supply: per-cycle supply perturbations (model.supply.Cycles) or None: the reference edge's shift, the feedback
    edge's at the detectors (its fixed stages' and the DTC's at the code it holds) and the DCO's phase over each
    cycle, carried on by the divider.
    """

    def __init__(self, blocks, coarse, fine, p, dc, df, start_phase=0.0, t0=0.0, supply=None):
        b = self.b = blocks
        self.t0, self.k = t0, 0
        self.supply = supply
        # Divider edge 0 placed so that feedback edge 0 has the asked phase error.
        self.t_div = t0 + start_phase - b.fixed_delay - b.dtc_delay(dc, df)
        self.p_next = p
        self.codes = (coarse, fine)
        self.dtc_queue = [(dc, df)] * 2  # codes for this feedback edge and the next
        self.restarting = False
        self.dco_edge, self.dco_period = self.t_div, b.period(coarse, fine)  # a DCO edge, and the period from it on
        self.slips = 0   # reference cycles the PFD has slipped: it pairs edges within one reference period
        if not b.tau_dz + b.dz_hysteresis > 0:
            raise ValueError(f"dead zone {b.tau_dz:.3g} s with hysteresis {b.dz_hysteresis:.3g} s leaves no window")
        self.dz_inside = True  # the dead-zone detector's last decision

    def compare(self):
        """(early, dz_out, dz_sign) of this reference edge; sets t_ref, t_fb, err."""
        b = self.b
        self.t_ref = self.t0 + self.k * b.t_ref
        code_delay = b.dtc_delay(*self.dtc_queue[0])
        self.t_fb = self.t_div + b.fixed_delay + code_delay
        if self.supply is not None:
            self.t_ref += self.supply.ref_shift[self.k]
            self.t_fb += self.supply.fb_shift(self.k, code_delay)
        if self.restarting:
            self.slips = 0
        err = self.t_fb - self.t_ref - self.slips * b.t_ref
        while not self.restarting and abs(err) > b.t_ref:   # a flip-flop PFD slips a cycle, keeps the sign
            step = 1 if err > 0 else -1
            self.slips += step
            err -= step * b.t_ref
        self.err = err
        if self.restarting:
            return True, not self.dz_inside, False   # no comparison: the out flop keeps its state
        # entering the window at tau_dz, leaving it at tau_dz + hysteresis
        dz_out = abs(err - b.dz_centre) > b.tau_dz + (b.dz_hysteresis if self.dz_inside else 0.0)
        self.dz_inside = not dz_out
        return err < b.bbpd_code_zero.get(self.dtc_queue[0], b.bbpd_zero), dz_out, err < b.dz_centre

    def update(self, coarse, fine, p, dc, df, restart):
        """The logic's outputs after its edge of this cycle."""
        b = self.b
        p_cycle = self.p_next  # loaded by the divider at its edge, before this cycle's update
        self.p_next = p
        # The DTC registers the new code at the next feedback edge's fall: it acts one edge later than p.
        self.dtc_queue = [self.dtc_queue[1], (dc, df)]
        period_old, period_new, t_change = b.period(*self.codes), b.period(coarse, fine), self.t_ref + b.update_delay
        if self.restarting:
            # dco_edge lies after the last period change, which came before this reference edge
            t_first = self.dco_edge + np.ceil((self.t_ref + b.restart_delay - self.dco_edge) / self.dco_period) \
                * self.dco_period
            self.t_div = advance(t_first, p_cycle + 1, period_old, period_new, t_change)
        else:
            self.t_div = advance(self.t_div, p_cycle, period_old, period_new, t_change)
        # the first DCO edge at or after this update's period change (advance keeps the phase through it)
        if self.t_div >= t_change:
            self.dco_edge = self.t_div
        else:
            self.dco_edge = t_change + (1 - ((t_change - self.t_div) / period_old) % 1.0) * period_new
        self.dco_period = period_new
        self.codes = (coarse, fine)
        self.compared = not self.restarting
        self.restarting = bool(restart)
        if self.supply is not None:   # the DCO's phase over this cycle: the next divider edge and the edges after it
            self.t_div += self.supply.dco_step[self.k]
            self.dco_edge += self.supply.dco_step[self.k]
        self.k += 1


def simulate(blocks, settings, cycles, start_phase=0.0, t0=0.0, words=()):
    """Run the loop (Plant around Logic) for a number of reference cycles.

    start_phase: feedback edge 0 minus reference edge 0 (s). The DCO runs at the preset codes until the
    first logic update. words: (cycle, fcw) pairs, a new frequency word written before that cycle's update,
    or (cycle, {register: value}) for several registers at once.
    Returns a Run with one entry a reference cycle.
    """
    settings = replace(settings)   # the word changes below stay in this run
    writes = dict(words)
    logic = Logic(settings)
    b = blocks
    plant = Plant(b, logic.coarse, logic.fine, logic.p, logic.dc, logic.df, start_phase, t0)
    extra = ("period", "state", "gain", "ratio", "lol", "error_flag", "cal_error", "compared")
    out = {k: [] for k in ("t_ref", "t_fb", "error", "coarse", "fine", "fa", "locked") + extra}
    for k in range(cycles):
        early, dz_out, dz_sign = plant.compare()
        if k in writes:
            for name, value in (writes[k] if isinstance(writes[k], dict) else {"fcw": writes[k]}).items():
                setattr(settings, name, value)
        codes_before = plant.codes
        logic.step(early, dz_out, dz_sign)
        plant.update(logic.coarse, logic.fine, logic.p, logic.dc, logic.df, logic.restart)
        for key, val in (("t_ref", plant.t_ref), ("t_fb", plant.t_fb), ("error", plant.err),
                         ("coarse", codes_before[0]), ("fine", codes_before[1]), ("fa", logic.fa_active),
                         ("locked", logic.locked), ("period", b.period(logic.coarse, logic.fine)),
                         ("state", logic.state), ("gain", logic.gain_now), ("ratio", logic.ratio_now),
                         ("lol", logic.lol), ("error_flag", logic.error), ("cal_error", logic.cal_error),
                         ("compared", int(plant.compared))):
            out[key].append(val)
    return Run(*(np.array(out[k]) for k in ("t_ref", "t_fb", "error", "coarse", "fine", "fa", "locked")),
               **{k: np.array(out[k]) for k in extra})


def advance(t_start, count, period_old, period_new, t_change):
    """Time of the count-th DCO edge after t_start when the period steps at t_change."""
    t_end_old = t_start + count * period_old
    if t_change >= t_end_old:
        return t_end_old
    if t_change <= t_start:
        return t_start + count * period_new
    done = (t_change - t_start) / period_old
    return t_change + (count - done) * period_new
