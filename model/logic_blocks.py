"""Bit-true models of the logic's control blocks (rtl/sequencer.sv, band_search.sv, lms.sv), used by model/loop.py.

Each block's outputs() gives its combinational outputs from its registers and this cycle's inputs; update()
takes the clock edge. model/loop.py's Logic evaluates every block's outputs before it updates any register.
"""

from dataclasses import dataclass

SEARCH, ACQUIRE, FRACTION, TRACK = 1, 2, 3, 4
BLOCK = 32           # cycles the aid is blocked after the fraction turns on
FREEZE = 32          # LMS frozen after each aid action
HOP_IDLE = 64        # aid idle that long after a word change: the aid is held, LMS works outside the window
HOP_QUIET = 32       # until that many cycles inside the window
G_MIN, G_MAX = 1, 0xFFFF    # DTC gain, u5.11 taps per DCO period
R_MIN, R_MAX = 1, 0xFFF     # fine LSBs per tap, u7.5


@dataclass
class Sequencer:
    state: int = TRACK
    block_count: int = 0

    def reset(self, preset_start):
        self.state, self.block_count = (TRACK if preset_start else SEARCH), 0

    def outputs(self, s, search_busy, search_done, locked, aid_hold):
        st = self.state
        frac_on = st in (FRACTION, TRACK)
        return {
            "search_start": st == SEARCH and not search_busy and not search_done,
            "searching": st == SEARCH,
            "frac_on": frac_on,
            "loop_on": st == ACQUIRE or frac_on,
            "aid_on": bool(s.fa_enable) and st in (ACQUIRE, TRACK) and not aid_hold,
            "lms_on": bool(s.lms_enable) and frac_on,
            "lock_restart": st == ACQUIRE and bool(locked),
            "tracking": st == TRACK,
        }

    def update(self, s, search_done, locked, loss):
        if self.state == SEARCH:
            if search_done:
                self.state = ACQUIRE
        elif self.state == ACQUIRE:
            if locked:
                self.state, self.block_count = FRACTION, 0
        elif self.state == FRACTION:
            if self.block_count == BLOCK - 1:
                self.state = TRACK
            self.block_count = (self.block_count + 1) & 63
        elif self.state == TRACK:
            if loss and s.relock_enable:
                self.state = ACQUIRE
        else:
            self.state = SEARCH


@dataclass
class BandSearch:
    """Highest coarse code at which the DCO (fine at 25 %) is still fast, one bit a step from the MSB."""

    busy: int = 0
    done: int = 0
    result: int = 0
    bit_index: int = 8
    count: int = 0

    def trial(self):
        return (self.result | (1 << self.bit_index)) if self.busy else self.result

    def restart(self):
        return bool(self.busy and self.count == 0)

    def update(self, start, dz_sign, wait_cycles):
        self.done = 0
        if not self.busy:
            if start:
                self.busy, self.result, self.bit_index, self.count = 1, 0, 8, 0
        elif self.count < wait_cycles:
            self.count += 1
        else:
            if dz_sign:                           # still fast at this code: keep the bit
                self.result |= 1 << self.bit_index
            self.count = 0
            if self.bit_index == 0:
                self.busy, self.done = 0, 1
            else:
                self.bit_index -= 1


@dataclass
class Lms:
    """Sign-sign LMS of the DTC gain g and ratio r, the word in use and its rescale, the hold after a hop."""

    gain: int = 0
    ratio: int = 0
    fcw_active: int = 0
    fcw_new: int = 0
    q_half_d: int = 0
    rem_half_d: int = 0
    freeze: int = 0
    rescaling: int = 0
    dividend: int = 0
    quotient: int = 0
    quotient_bit: int = 0
    hop: int = 0
    hop_count: int = 0
    cal_error: int = 0

    def reset(self, s):
        self.__init__(gain=s.gain_taps, ratio=s.fine_per_tap, fcw_active=s.fcw, fcw_new=s.fcw)

    def aid_hold(self):
        return self.hop == 2

    def update_enabled(self, run, aid_step):
        return bool(run and not self.rescaling and (self.fcw_active & 0xFFFFF) and not aid_step and self.freeze == 0)

    def update(self, s, run, early, dz_out, aid_step, q_half, rem_half):
        up_g, up_r = early == self.q_half_d, early == self.rem_half_d
        gain_before = self.gain
        enabled = self.update_enabled(run, aid_step)
        if enabled and s.mu_g:                     # mu = 0: that gain is not calibrated
            g = self.gain + ((1 << (s.mu_g - 1)) if up_g else -(1 << (s.mu_g - 1)))
            if g > G_MAX or g < G_MIN:
                self.gain, self.cal_error = (G_MAX if up_g else G_MIN), 1
            else:
                self.gain = g
        if enabled and s.mu_r:
            r = self.ratio + ((1 << (s.mu_r - 1)) if up_r else -(1 << (s.mu_r - 1)))
            if r > R_MAX or r < R_MIN:
                self.ratio, self.cal_error = (R_MAX if up_r else R_MIN), 1
            else:
                self.ratio = r
        self.q_half_d, self.rem_half_d = int(q_half), int(rem_half)
        self.freeze = FREEZE if aid_step else max(self.freeze - 1, 0)

        finishing = bool(self.rescaling and self.quotient_bit == 0)
        if not self.rescaling:
            if s.fcw != self.fcw_active:          # g = T_DCO in taps: rescale by N_old / N_new
                self.rescaling, self.fcw_new = 1, s.fcw
                self.dividend, self.quotient, self.quotient_bit = gain_before * self.fcw_active, 0, 17
        else:
            shifted = self.fcw_new << self.quotient_bit
            if self.dividend >= shifted:
                self.dividend -= shifted
                self.quotient |= 1 << self.quotient_bit
            if finishing:
                self.rescaling, self.fcw_active = 0, self.fcw_new
                if self.quotient > G_MAX or self.quotient < G_MIN:
                    self.gain, self.cal_error = (G_MAX if self.quotient > G_MAX else G_MIN), 1
                else:
                    self.gain = self.quotient
            self.quotient_bit = (self.quotient_bit - 1) & 31

        if finishing:
            self.hop, self.hop_count = (1 if self.fcw_new & 0xFFFFF else 0), 0
        elif self.hop == 1:
            self.hop_count = 0 if aid_step else self.hop_count + 1
            if not aid_step and self.hop_count == HOP_IDLE:
                self.hop, self.hop_count = 2, 0
        elif self.hop == 2:
            self.hop_count = 0 if dz_out else self.hop_count + 1
            if not dz_out and self.hop_count == HOP_QUIET:
                self.hop = 0
