"""Bit-true models of the logic's control blocks (rtl/sequencer.sv, band_search.sv, lms.sv, dtc_map.sv), used by
model/loop.py.

Each block's outputs() gives its combinational outputs from its registers and this cycle's inputs; update()
takes the clock edge. model/loop.py's Logic evaluates every block's outputs before it updates any register.
"""

from dataclasses import dataclass

SEARCH, ACQUIRE, FRACTION, TRACK = 1, 2, 3, 4
BLOCK = 32           # cycles the aid is blocked after the fraction turns on
FREEZE = 32          # LMS frozen after each aid action
HOP_IDLE = 64        # aid idle that long after a word change: the aid is held, LMS works outside the window
HOP_QUIET = 32       # until that many cycles inside the window
HOP_LIMIT = 2048     # watchdog: the hop's wait and hold end this many cycles after the rescale
G_MIN, G_MAX = 1, 0xFFFF    # DTC gain, u5.11 taps per DCO period
STAGES = 5                  # DTC coarse stages, stage k nominally 2^k taps
W_MIN, W_MAX = 1, 0xFFFF    # stage weights, u12.4 fine LSBs
RESIDUE_BITS = 8            # residue bits the gain LMS sees (acc[19:12])
FRACTION_BITS = 8           # the gain's fraction below its LSB, and the low-pass's
GAIN_GEAR = 1024            # cycles with the fraction on during which the gain LMS steps twice as far
WEIGHT_LEAK = 8             # one weight update in this many steps the stages in use together toward their 2^k taps'
                            # sum (the preset ratio), and each stage out of use toward its own: pins the weights'
                            # and the gain's shared scale where a channel's few residues leave it free
WEIGHT_PIN = 32             # one update in this many steps every stage toward its own 2^k taps instead: holds the
                            # stages in use apart where a table's error would trade one for another
USE_WINDOW = 256            # cycles over which a stage counts as in use: its bit on in a judged code


def nominal_weights(fine_per_tap):
    """Stage weights of an ideal binary line, 2^k taps, from the fine LSBs per tap (u7.5 to u12.4)."""
    return tuple(min(W_MAX, (fine_per_tap << k) >> 1) for k in range(STAGES))


def gain_lsbs(gain_taps, fine_per_tap):
    """dtc_map's first stage: the gain in fine LSBs per DCO period, u12.6 (the product's top 18 bits)."""
    return (gain_taps * fine_per_tap) >> 10


def map_delay(acc, lsb_period):
    """dtc_map's second stage: the desired delay in fine LSBs (u12.4) from the residue's top 15 bits and the u12.6
    gain, within 0.14 fine LSB of acc * gain * ratio at any gain (0.03 at the presets)."""
    return ((acc >> 5) * lsb_period) >> 17


def dtc_search(acc, gain_taps, fine_per_tap, weights):
    """dtc_map: the desired delay D = acc * gain * ratio in fine LSBs (u12.4, narrowed as map_delay), the coarse
    stages by successive approximation against the learned weights, MSB first, then the rounded remainder as the
    fine code. The remainder after the search is below the largest carry step (w_k less the stages below it), which
    is under the fine range while every stage is within a fraction of a tap of 2^k taps. Returns (dc, df, over):
    over when the remainder is past 1.5 fine ranges (191 LSBs), the gain or the weights grossly off; a learned
    carry step just past the range while the weights converge only clamps df."""
    return delay_search(map_delay(acc, gain_lsbs(gain_taps, fine_per_tap)), weights)


def delay_search(delay, weights):
    """dtc_map's second stage: (dc, df, over) of a desired delay in fine LSBs (u12.4) against the stage weights."""
    remainder = delay
    dc = 0
    for k in reversed(range(STAGES)):
        if remainder >= weights[k]:
            remainder -= weights[k]
            dc |= 1 << k
    fine = (remainder + 8) >> 4
    return dc, min(fine, 127), int(fine > 191)


def dtc_code(acc, gain_taps, fine_per_tap, weights):
    """dtc_map's (dc, df)."""
    return dtc_search(acc, gain_taps, fine_per_tap, weights)[:2]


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

    def update(self, s, search_done, locked, loss, hopping=False):
        if self.state == SEARCH:
            if search_done:
                self.state = ACQUIRE
        elif self.state == ACQUIRE:
            if locked:
                self.state, self.block_count = FRACTION, 0
        elif self.state == FRACTION:
            if self.block_count == BLOCK - 1:
                self.state = TRACK
            self.block_count = (self.block_count + 1) % (1 << (BLOCK - 1).bit_length())
        elif self.state == TRACK:
            if loss and s.relock_enable and not hopping:   # a word change: the aid takes the frequency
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
    restart_flag: int = 0    # a register: high while count is 1, the trial code in place by then

    def trial(self, start=False):
        """The code to apply; with start, the first trial (coarse goes from its preset straight to it)."""
        if self.busy:
            return self.result | (1 << self.bit_index)
        return 1 << 8 if start else self.result

    def restart(self):
        return bool(self.restart_flag)

    def update(self, start, dz_sign, wait_cycles):
        self.done = 0
        self.restart_flag = int(bool(self.busy and self.count == 0 and self.count < wait_cycles))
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
    """LMS of the DTC gain g and sign-sign LMS of the coarse stage weights w_k, the word in use and its rescale,
    the hold after a hop. The fine LSBs per tap r is held at its preset: with learned weights only g * r matters,
    which g's LMS already sets. g's LMS by lms_hp: 0 sign-sign on q >= 1/2; n > 0 sign-data,
    g += e * (q - LP(q)) * 2^(mu_g - 1) / 2^8, q the residue's top 8 bits, LP a low-pass of pole 1 - 2^-n."""

    gain: int = 0
    ratio: int = 0
    weights: tuple = (0,) * STAGES
    fcw_active: int = 0
    fcw_new: int = 0
    residue_d: int = 0       # top residue bits of the code the next decision judges
    dc_d: int = 0
    lowpass: int = 0         # LP(q), FRACTION_BITS fraction bits
    gain_fraction: int = 0
    freeze: int = 0
    leak_count: int = 0      # free-running: the weights' update at each WEIGHT_LEAK-th is the leak's
    stages_seen: int = 0     # stages on in a judged code in this window so far
    stages_used: int = (1 << STAGES) - 1   # the same over the last whole window (all before one)
    stages_seen_off: int = 0  # stages off in a judged code in this window so far
    stages_varied: int = (1 << STAGES) - 1   # on in one judged code and off in another over the last whole window
    gear_count: int = 0      # cycles with the fraction on, saturating at GAIN_GEAR
    rescaling: int = 0
    dividend: int = 0
    quotient: int = 0
    quotient_bit: int = 0
    hop: int = 0
    hop_count: int = 0
    hop_watch: int = 0       # cycles since the hop began
    cal_error: int = 0       # one cycle for each edge at which a clamp was reached (lock_detect keeps the flag)

    def reset(self, s):
        self.__init__(gain=s.gain_taps, ratio=s.fine_per_tap, weights=tuple(s.stage_weights), fcw_active=s.fcw,
                      fcw_new=s.fcw)

    def aid_hold(self):
        return self.hop == 2

    def hopping(self):
        return bool(self.rescaling or self.hop)

    def update_enabled(self, run, aid_step):
        return bool(run and not self.rescaling and (self.fcw_active & 0xFFFFF) and not aid_step and self.freeze == 0)

    def update(self, s, run, early, dz_out, aid_step, residue, dc, frac_on=False, dtc_over=False):
        """residue: the top RESIDUE_BITS of the residue whose code was registered this cycle (with dc)."""
        self.cal_error = 0                         # set again below by this edge's clamp
        q = self.residue_d
        x = q - (self.lowpass >> FRACTION_BITS)
        self.lowpass += ((q << FRACTION_BITS) - self.lowpass) >> s.lms_hp
        gain_before = self.gain
        enabled = self.update_enabled(run, aid_step)
        mu_g = s.mu_g + 1 if 0 < s.mu_g < 15 and self.gear_count < GAIN_GEAR else s.mu_g   # the gain first, then finer
        self.gear_count = min(self.gear_count + 1, GAIN_GEAR) if frac_on else 0
        if enabled and mu_g and s.lms_hp:          # mu = 0: that gain is not calibrated
            step = (x if early else -x) << (mu_g - 1)      # early: the code came short, so more gain where x > 0
            total = (self.gain << FRACTION_BITS) + self.gain_fraction + step
            g = total >> FRACTION_BITS
            if g > G_MAX or g < G_MIN:
                self.gain, self.gain_fraction, self.cal_error = (G_MAX if g > G_MAX else G_MIN), 0, 1
            else:
                self.gain, self.gain_fraction = g, total & ((1 << FRACTION_BITS) - 1)
        elif enabled and mu_g:
            up_g = early == bool(q >> (RESIDUE_BITS - 1))
            g = self.gain + ((1 << (mu_g - 1)) if up_g else -(1 << (mu_g - 1)))
            self.gain_fraction = 0
            if g > G_MAX or g < G_MIN:
                self.gain, self.cal_error = (G_MAX if up_g else G_MIN), 1
            else:
                self.gain = g
        if enabled and s.mu_w:
            # early: the edge came too soon. With stage k on the line is shorter than w_k says: w_k down;
            # with it off the other stages and the fine code carried the delay: w_k up. A stage on in every judged
            # code of the last window, or off in every one, takes no such step: its delay is then the same in each
            # edge, which the loop's phase takes up, so the error says nothing of it (at ff_hot, 812.5 MHz, stage 0
            # on in all four codes walked to its clamp on the decisions' mean, the gain with it). One update in WEIGHT_LEAK
            # is the leak's instead: the stages in use step together toward their references' sum, which sets
            # the one scale they share with the gain where the error leaves it free (a channel of few residues)
            # and leaves their mismatch to the error; a stage out of use steps toward its own reference. One in
            # WEIGHT_PIN of those steps every stage toward its own reference.
            step, weights = 1 << (s.mu_w - 1), list(self.weights)
            leak = self.leak_count % WEIGHT_LEAK == WEIGHT_LEAK - 1
            pin = self.leak_count % WEIGHT_PIN == WEIGHT_PIN - 1
            reference = nominal_weights(self.ratio)
            used = [bool(self.stages_used >> k & 1) for k in range(STAGES)]
            total = sum(w for w, u in zip(weights, used) if u)
            total_ref = sum(r for r, u in zip(reference, used) if u)
            for k in range(STAGES):
                if not leak:
                    if not self.stages_varied >> k & 1:
                        continue
                    up = bool(early) != bool(self.dc_d >> k & 1)
                elif used[k] and not pin:
                    if total == total_ref:
                        continue
                    up = total < total_ref
                else:
                    if weights[k] == reference[k]:
                        continue
                    up = weights[k] < reference[k]
                w = weights[k] + (step if up else -step)
                if w > W_MAX or w < W_MIN:
                    weights[k], self.cal_error = (W_MAX if up else W_MIN), 1
                else:
                    weights[k] = w
            self.weights = tuple(weights)
        if frac_on and dtc_over:                   # LMS on or off: a gain or weights past the line's reach
            self.cal_error = 1
        seen = self.stages_seen | self.dc_d
        seen_off = self.stages_seen_off | (~self.dc_d & ((1 << STAGES) - 1))
        if self.leak_count == USE_WINDOW - 1:
            self.stages_used, self.stages_varied, seen, seen_off = seen, seen & seen_off, 0, 0
        self.stages_seen, self.stages_seen_off = seen, seen_off
        self.residue_d, self.dc_d = int(residue), int(dc)
        self.freeze = FREEZE if aid_step else max(self.freeze - 1, 0)
        self.leak_count = (self.leak_count + 1) % USE_WINDOW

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
                self.rescaling, self.fcw_active, self.gain_fraction = 0, self.fcw_new, 0
                if self.quotient > G_MAX or self.quotient < G_MIN:
                    self.gain, self.cal_error = (G_MAX if self.quotient > G_MAX else G_MIN), 1
                else:
                    self.gain = self.quotient
            self.quotient_bit = (self.quotient_bit - 1) & 31

        watch = self.hop_watch
        self.hop_watch = (watch + 1) % HOP_LIMIT if self.hop else 0
        if finishing:
            self.hop, self.hop_count, self.hop_watch = (1 if self.fcw_new & 0xFFFFF else 0), 0, 0
        elif self.hop and watch == HOP_LIMIT - 1:  # watchdog: the aid and reacquisition come back
            self.hop = 0
        elif self.hop == 1:
            self.hop_count = 0 if aid_step else self.hop_count + 1
            if not aid_step and self.hop_count == HOP_IDLE:
                self.hop, self.hop_count = 2, 0
        elif self.hop == 2:
            self.hop_count = 0 if dz_out else self.hop_count + 1
            if not dz_out and self.hop_count == HOP_QUIET:
                self.hop = 0
