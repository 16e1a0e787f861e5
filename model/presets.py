"""The loop's register settings from measured block gains: the presets an integrator writes over the shipped
registers, and the transistor run's gains (rules of the model sweep)."""

import numpy as np

from model import logic_blocks
from model import loop as model

F_REF = 50e6
T_REF = 1 / F_REF
N_TARGET = 16.25
F_TARGET = N_TARGET * F_REF
KICK_CYCLE = 16         # logic cycle of the second step
BB_STEP = 20e-12        # proportional bang-bang step at the feedback edge (s): slews a 0.5 tau step in ~10 cycles
BB_RATIO = 16           # proportional over integral gain: damping with two cycles of latency (model sweep)
# Tracking: the proportional step nearest 1 ps at the feedback edge, at least one fine LSB (one LSB at every corner,
# under the plan's 3 ps). A quarter of the acquisition step (4-5 LSBs) held the noisy model's bandwidth at 6-7 MHz
# against the row's 1-5; with the DTC code one edge after the step, at tt 1 LSB gave 1.5 MHz, 2 gave 3.0. With the
# DTC map's two stages the phase error at the detector came out cleaner (5.4 against 8.8 ps rms on one tt record):
# 2 LSBs gave 7.2 MHz, 1 gave 2.9 MHz and 3.1 ps of jitter (doc/design_notes.md).
TRK_STEP = 1e-12


def stage_weights(codes, lsb):
    """Stage weights (u12.4 fine LSBs) from measured delays {code: s}: stage k from code (2^k, 0) against (0, 0)."""
    if not lsb > 0 or any((2 ** k, 0) not in codes for k in range(logic_blocks.STAGES)) or (0, 0) not in codes:
        raise ValueError("stage weights need codes (0, 0) and (2^k, 0), k = 0..4, and a positive fine LSB")
    found = [int(round((codes[(2 ** k, 0)] - codes[(0, 0)]) / lsb * 16)) for k in range(logic_blocks.STAGES)]
    if not all(logic_blocks.W_MIN <= w <= logic_blocks.W_MAX for w in found):
        raise ValueError(f"stage weights {found} outside u12.4")
    return tuple(found)


def shipped(coarse, fine, tap, lsb, weights=None, **change):
    """The registers as the IP ships them (model.Settings' defaults, the register reset) with the presets an
    integrator writes from a characterisation: codes, DTC gain, fine LSBs per tap, stage weights (None: 2^k taps).
    change: a bench's stated departures."""
    ratio = int(round(tap / lsb * 2**5))
    return model.Settings(**{"preset_coarse": coarse, "preset_fine": fine,
                             "gain_taps": int(round(1 / F_TARGET / tap * 2**11)), "fine_per_tap": ratio,
                             "stage_weights": logic_blocks.nominal_weights(ratio) if weights is None else tuple(weights),
                             **change})


def design(coarse, fine, kt, tap, lsb, tau, weights=None):
    """The transistor run's register settings from the measured gains (rules of the model sweep in
    doc/design_notes.md), with what the d_cosim wrapper ties (model.COSIM_TIES): a departure from the shipped state
    for the 18-80 cycles on transistors. weights: stage weights (u12.4 fine LSBs) measured; None: the nominal 2^k
    taps."""
    t_dco = 1 / F_TARGET
    beta = int(np.clip(round(BB_STEP / (N_TARGET * kt)), 1, 31))
    alpha = int(np.clip(round(beta * 256 / BB_RATIO), 1, 4095))
    beta_trk = int(np.clip(round(TRK_STEP / (N_TARGET * kt)), 1, 31))
    ratio = int(round(tap / lsb * 2**5))
    return model.Settings(
        fcw=(16 << 20) | (model.FRAC // 4), preset_coarse=coarse, preset_fine=fine, preset_acc=0,
        gain_taps=int(round(t_dco / tap * 2**11)), fine_per_tap=ratio,
        stage_weights=logic_blocks.nominal_weights(ratio) if weights is None else tuple(weights),
        alpha_acq=alpha, beta_acq=beta, alpha_trk=round(beta_trk * 256 / BB_RATIO), beta_trk=beta_trk,
        beta_trk_frac=0,   # the whole-LSB tracking step of these rules (the settling runs end before the gear shifts)
        lam=int(round(tau / t_dco * model.FRAC)), fa_enable=1, kick_cycle=KICK_CYCLE,
        kick_value=int(round(0.5 * tau / t_dco * model.FRAC)), gear_cycles=64, **model.COSIM_TIES)
