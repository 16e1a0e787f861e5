"""Experiment, not in the RTL: the DTC gain LMS as sign-data LMS on the high-passed residue (Settings.lms_highpass).
Bit-true form of the lms.sv change proposed in doc/notes/model.md (spur floor); the stage-weight LMS, rescale and hop hold
are logic_blocks.Lms's."""

from dataclasses import dataclass, replace

from model.logic_blocks import G_MAX, G_MIN, Lms

RESIDUE_BITS = 8      # the residue's top bits the regressor uses (acc[19:12])
FRACTION_BITS = 8     # fraction bits below the gain's LSB, and of the low-pass


@dataclass
class HighpassLms(Lms):
    """g += sign(early) * (q - LP(q)) * 2^(mu_g - 1) / 2^RESIDUE_BITS, q the residue's top bits, LP a first-order
    low-pass of pole 1 - 2^-lms_highpass. The sign-sign form correlates the decision with q >= 1/2; at a slow
    fraction the loop tracks the residue's ramp and its integral path's recovery after each wrap flips decisions
    in step with q, which pulls the gain off (0.9-2.5 % at 1/64 and 4/64 on the spur runs' tables made linear).
    The loop cannot track the high-passed residue, so the decisions it correlates with are the gain error's."""

    residue_d: int = 0       # residue of the code the next decision judges (q_half_d's word)
    lowpass: int = 0         # LP(q), FRACTION_BITS fraction bits
    gain_fraction: int = 0

    def update(self, s, run, early, dz_out, aid_step, q_half, dc, residue=0):
        enabled = self.update_enabled(run, aid_step)
        q = self.residue_d >> (20 - RESIDUE_BITS)
        x = q - (self.lowpass >> FRACTION_BITS)
        self.lowpass += ((q << FRACTION_BITS) - self.lowpass) >> s.lms_highpass
        gain_before = self.gain
        super().update(replace(s, mu_g=0), run, early, dz_out, aid_step, q_half, dc)
        if self.gain != gain_before:           # a rescale's quotient or a clamp: its fraction starts at 0
            self.gain_fraction = 0
        elif enabled and s.mu_g:
            step = (x if early else -x) << (s.mu_g - 1)    # early: the code came short, so more gain where x > 0
            total = (self.gain << FRACTION_BITS) + self.gain_fraction + (step << FRACTION_BITS - RESIDUE_BITS)
            g = total >> FRACTION_BITS
            if g > G_MAX or g < G_MIN:
                self.gain, self.gain_fraction, self.cal_error = (G_MAX if g > G_MAX else G_MIN), 0, 1
            else:
                self.gain, self.gain_fraction = g, total & ((1 << FRACTION_BITS) - 1)
        self.residue_d = residue
