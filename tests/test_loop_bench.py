"""Known-gain tests of the loop bench's register design, on its own and closed around the sampled model."""

import numpy as np
import pytest

from model import loop as model
from sulvo import lockfig, spice
from sulvo.benches import loop

T_DCO = 1 / loop.F_TARGET
TAP, LSB = 41.3e-12, 0.73e-12        # DTC tap delay and fine LSB: no power-of-2 ratio to the DCO period
KT = 0.26e-12                        # DCO period per fine LSB
TAU = 390e-12


def settings(**change):
    gains = dict(coarse=264, fine=100, kt=KT, tap=TAP, lsb=LSB, tau=TAU) | change
    return loop.design(**gains)


def dtc_seconds(s, acc):
    dc, df = model.dtc_map(acc, s)
    return dc * TAP + df * LSB


def test_dtc_gain_cancels_the_accumulator():
    s = settings()
    for acc in (0, model.FRAC // 4, model.FRAC // 2, 3 * model.FRAC // 4, 1000003, model.FRAC - 1):
        assert dtc_seconds(s, acc) == pytest.approx(acc / model.FRAC * T_DCO, abs=1.5 * LSB)


@pytest.mark.parametrize("tap,lsb", [(TAP, LSB), (2 * TAP, LSB), (TAP, 2 * LSB)])
def test_dtc_registers_scale_with_the_gains(tap, lsb):
    s = settings(tap=tap, lsb=lsb)
    assert s.gain_taps / 2**11 == pytest.approx(T_DCO / tap, rel=1e-3)     # taps per DCO period
    assert s.fine_per_tap / 2**5 == pytest.approx(tap / lsb, rel=2e-2)     # fine LSBs per tap


@pytest.mark.parametrize("kt", [0.26e-12, 0.61e-12])
def test_bang_bang_step_in_time(kt):
    s = settings(kt=kt)
    step = s.beta_acq * loop.N_TARGET * kt                 # proportional step at the feedback edge
    assert step == pytest.approx(loop.BB_STEP, rel=0.15)
    assert s.alpha_acq == pytest.approx(s.beta_acq * 256 / loop.BB_RATIO, abs=1)
    assert (s.alpha_trk, s.beta_trk) == (max(1, s.alpha_acq // 4), max(1, s.beta_acq // 4))


def test_presets_jumps_and_modulus():
    s = settings(coarse=301, fine=97, tau=2 * TAU)
    assert (s.preset_coarse, s.preset_fine, s.preset_acc) == (301, 97, 0)
    assert s.fcw / model.FRAC == pytest.approx(loop.N_TARGET, abs=1e-9)
    assert s.lam / model.FRAC * T_DCO == pytest.approx(2 * TAU, rel=1e-5)       # aid jump of tau_dz
    assert s.kick_value / model.FRAC * T_DCO == pytest.approx(TAU, rel=1e-5)    # second step of tau_dz / 2
    assert s.kick_cycle == loop.KICK_CYCLE and s.fa_enable == 1


def closed_loop(s, cycles=160):
    """DCO 0.7751 ns + 1.6 ps a coarse code + KT a fine code: 812.5 MHz at coarse 264, fine 128."""
    blocks = model.Blocks(period=lambda c, f: 0.7751e-9 + 1.6e-12 * c + KT * f,
                          dtc_delay=lambda dc, df: dc * TAP + df * LSB, tau_dz=TAU)
    return model.simulate(blocks, s, cycles, start_phase=1.5 * TAU)


def test_designed_loop_locks_with_a_small_residual():
    run = closed_loop(settings())
    out, _ = lockfig.figures(run.t_ref, run.t_fb, TAU, 0.0, run.fa_active, run.locked[-1])
    assert out["locked"] == 1
    assert out["residual_ps_rms"] < 25


def test_gain_taps_twice_too_large_reads_unlocked():
    s = settings()
    s.gain_taps *= 2           # the slip that once read locked: the residue's error pattern now leaves the window
    run = closed_loop(s)
    out, _ = lockfig.figures(run.t_ref, run.t_fb, TAU, 0.0, run.fa_active, run.locked[-1])
    assert out["locked"] == 0 and not out["inside_last64"]
    assert not out["residual_ps_rms"] < 100    # no settled stretch (NaN) or a large one


RUSAGE = """Transient analysis time = 96.4403
Transient load time = 76.0999
Transient iterations = 14416
Transient iterations for the last time point = 0
Accepted timepoints = 3051
Rejected timepoints = 612
"""


def test_run_cost_from_ngspice_account():
    cost = loop.run_cost(RUSAGE, 60e-9)
    assert cost["ms_per_point"] == pytest.approx(96.4403 / 3051 * 1e3)
    assert cost["points_per_ns"] == pytest.approx(3051 / 60)
    assert cost["rejected_pct"] == pytest.approx(100 * 612 / 3663)
    assert cost["iterations_per_point"] == pytest.approx(14416 / 3051)
    assert cost["load_pct"] == pytest.approx(100 * 76.0999 / 96.4403)


@pytest.mark.parametrize("drop", ["Accepted timepoints", "Transient analysis time"])
def test_run_cost_missing_line_fails(drop):
    text = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith(drop))
    with pytest.raises(spice.SimError):
        loop.run_cost(text, 60e-9)

