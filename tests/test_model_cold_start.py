"""Closed-loop cold start in the sampled model with the logic's sequence: band search, integer-N acquisition,
fraction and LMS, lock; the LMS gain from a ±30 % preset; a DTC too short to span a period raises the error.
The fine bank's carry is on, as the registers' reset value has it."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import gain_sweep, loop  # noqa: E402
from model.logic_blocks import ACQUIRE, FRACTION, TRACK  # noqa: E402

T0 = 1 / gain_sweep.F_TARGET
STEP = 0.006                 # coarse step, share of the period
KT = 2 * STEP * T0 / 255     # period per fine LSB at 812.5 MHz
TAU = 350e-12
TAP, LSB = 60e-12, 2.5e-12
GAIN_IDEAL = T0 / TAP * 2**11


def period(c, f):
    """Constant relative coarse steps (812.5 MHz at code 256, fine 128), fine range two coarse steps."""
    return T0 * (1 + STEP) ** (c - 256) * (1 + 2 * STEP / 255 * (f - 128))


def blocks(tap=TAP):
    return loop.Blocks(period=period, dtc_delay=lambda dc, df: dc * tap + df * tap / 24, tau_dz=TAU)


def cold_settings(gain_scale, tap=TAP):
    s = gain_sweep.design(256, 128, KT, tap, tap / 24, TAU)
    return dataclasses.replace(s, preset_start=0, preset_coarse=0, lms_enable=1, relock_enable=1, kick_cycle=-1,
                               mu_g=6, mu_w=0, carry_enable=1, gain_taps=int(round(s.gain_taps * gain_scale)))


@pytest.mark.parametrize("gain_scale", [0.7, 1.0, 1.3])
def test_cold_start_locks_and_calibrates(gain_scale):
    run = loop.simulate(blocks(), cold_settings(gain_scale), 5000)
    acquire = int(np.argmax(run.state == ACQUIRE))
    assert acquire == 1 + 9 * 33                              # start, then nine steps of restart + 32 cycles
    # the search's code: highest at which fine 25 % is still fast at N = 16 (800 MHz), less the fixed delay's bias
    search_code = run.coarse[acquire + 1]
    fast = [c for c in range(512) if period(c, 64) < 1 / 800e6]
    assert max(fast) - 1 <= search_code <= max(fast)
    assert (run.state[-1], run.locked[-1], run.lol.any(), run.cal_error.any()) == (TRACK, 1, 0, 0)
    assert abs(run.gain[-1] / GAIN_IDEAL - 1) < 0.02
    assert np.sqrt(np.mean(run.error[-500:] ** 2)) < 20e-12
    assert abs(run.coarse[-1] - 256) <= 1                    # the aid took the band from 800 to 812.5 MHz


def test_short_dtc_raises_the_error_at_the_time_out():
    """Taps of 30 ps where 60 ps were set: 32 of them span 0.96 ns, short of the 1.23 ns period. The aid acts on
    the residue and the LMS, frozen after each action, never reaches its clamp: no lock comes within the time-out
    of 2048 cycles after the fraction turns on, and the loss-of-lock flag raises the error."""
    run = loop.simulate(blocks(tap=30e-12), cold_settings(1.0), 3000)
    fraction = int(np.argmax(run.state == FRACTION))
    assert not run.locked.any()
    assert int(np.argmax(run.error_flag)) == fraction + loop.LOCK_TIMEOUT
    assert run.error_flag[fraction + loop.LOCK_TIMEOUT:].all() and run.lol[fraction + loop.LOCK_TIMEOUT:].all()


@pytest.mark.xfail(strict=True, reason="listed miss: with the fine code's delta-sigma the 37 ps case locks at cycle "
                   "2747, after the time-out (2428), which raises the error first; 36-40 ps give no case that "
                   "locks within it and then clamps (doc/design_notes.md)")
def test_short_dtc_raises_the_error_at_the_clamp():
    """Taps of 37 ps: 32 span 1.18 ns. The loop locks within the time-out with the residue error inside the window
    (at one fine LSB of tracking step) until the LMS drives g to its clamp: cal_error, loss of lock, no lock after.
    (At 35 ps the aid, its jump four edges late, keeps acting on the residue and no lock comes.)"""
    run = loop.simulate(blocks(tap=37e-12), cold_settings(1.0), 6000)    # the sign-data LMS clamps near 3230
    fraction = int(np.argmax(run.state == FRACTION))
    assert fraction < int(np.argmax(run.locked)) < fraction + loop.LOCK_TIMEOUT
    clamp = int(np.argmax(run.cal_error))
    assert run.cal_error[-1] and run.gain[clamp] == 0xFFFF
    assert int(np.argmax(run.error_flag)) == clamp + 1 and run.error_flag[-1]
    assert not run.locked[clamp + 1:].any() and run.lol[clamp + 1:].all()   # cal_error acts from the next edge


@pytest.mark.xfail(strict=True, reason="listed miss: with the gain LMS's gear (its step doubled for 1024 cycles after "
                   "the fraction turns on) the 37 ps case raises the error at the time-out (2467) and then neither "
                   "locks nor clamps in 12 000 cycles (gain 41 874 at the end)")
def test_short_dtc_clamp_after_a_late_lock():
    """Taps of 37 ps over 12 000 cycles: the time-out raises the error, the loop locks later, the LMS then drives g
    to its clamp: cal_error, a loss at each clamp, reacquisitions, and no lock after it while the clamps come."""
    run = loop.simulate(blocks(tap=37e-12), cold_settings(1.0), 12000)
    fraction = int(np.argmax(run.state == FRACTION))
    assert int(np.argmax(run.error_flag)) == fraction + loop.LOCK_TIMEOUT
    lock = int(np.argmax(run.locked))
    clamp = int(np.argmax(run.cal_error))
    assert fraction + loop.LOCK_TIMEOUT < lock < clamp and run.gain[clamp] == 0xFFFF
    assert run.cal_error[clamp:].all() and run.error_flag[-1]
    assert not run.locked[clamp + 1:].any() and run.lol[clamp + 1:].all()   # the clamp acts from the next edge
    assert (np.diff((run.state[clamp:] == ACQUIRE).astype(int)) == 1).sum() >= 2   # reacquired, clamped again
