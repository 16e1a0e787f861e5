"""Tests of the supply model: a sine through a known first-order transfer, a known period per volt, a constant
supply, the spur of a known phase modulation, the plant's use of the perturbations, and bad tables."""

import numpy as np
import pytest

from model import loop, supply

T = supply.T_REF
F_CORNER = 1e6


def first_order(fc=F_CORNER, gain=1.0):
    f = np.logspace(3, 9, 601)
    return supply.Table(f, gain / (1 + 1j * f / fc))


def transfers(**change):
    base = dict(ldo=supply.Table.flat(1.0), ring_per_volt=-1.2e-9, t_dco=1 / 812.5e6, dtc_delays=(0.0, 1e-9),
                dtc_per_volt=(-0.5e-9, -1.5e-9), retime_per_volt=-0.2e-9, refbuf_per_volt=-0.3e-9)
    return supply.Transfers(**{**base, **change})


def fit_sine(t, y, freq):
    """Amplitude and phase (rad) of y's component at freq (least squares against sin and cos)."""
    a = np.column_stack([np.sin(2 * np.pi * freq * t), np.cos(2 * np.pi * freq * t), np.ones_like(t)])
    (s, c, _), *_ = np.linalg.lstsq(a, y, rcond=None)
    return np.hypot(s, c), np.arctan2(c, s)


@pytest.mark.parametrize("freq", [F_CORNER, 0.1 * F_CORNER, 4 * F_CORNER])
def test_sine_through_a_first_order_transfer(freq):
    cycles = 2000
    t, v = supply.vdd_sine(1.8, 100 * T, cycles, freq, 10e-3)
    y = supply.through(first_order(), t, v)
    late = t > 20e-6                      # 20 time constants after the onset
    amplitude, phase = fit_sine(t[late] - 100 * T, y[late], freq)
    h = 1 / (1 + 1j * freq / F_CORNER)
    assert amplitude == pytest.approx(10e-3 * abs(h), rel=0.01)
    assert phase == pytest.approx(np.angle(h), abs=np.radians(1))


def test_table_interpolates_and_holds_a_real_dc_gain():
    table = first_order(gain=-0.01)       # an inverting transfer: DC is -0.01, phase pi
    assert table(0.0) == pytest.approx(-0.01, rel=1e-3)
    assert table(F_CORNER) == pytest.approx(-0.01 / (1 + 1j), rel=1e-3)
    flat = supply.Table.flat(10 ** (-50 / 20))
    assert abs(flat(3e5)) == pytest.approx(0.00316, rel=1e-3)


def test_constant_vdd_gives_no_perturbation():
    t = np.arange(200 * supply.SAMPLES + 1) * (T / supply.SAMPLES)
    found = supply.cycles_of(transfers(ldo=first_order()), t, np.full_like(t, 1.8))
    for name in ("dco_step", "ref_shift", "fb_fixed", "dtc_volts"):
        assert np.all(getattr(found, name) == 0)


@pytest.mark.parametrize("k_rail", [-1.2e-9, 0.6e-9])
def test_known_period_per_volt_gives_the_cycle_period_change(k_rail):
    t, v = supply.vdd_step(1.8, 10 * T, 400, size=10e-3, edge=T, hold=1.0)   # up 10 mV and held
    gain = 0.1
    found = supply.cycles_of(transfers(ldo=supply.Table.flat(gain), ring_per_volt=k_rail), t, v)
    periods = T / (1 / 812.5e6)            # DCO periods a reference cycle
    expected = k_rail * gain * 10e-3 * periods   # each period longer by K u: the edge later by that a period
    assert found.dco_step[:10] == pytest.approx(0, abs=1e-18)
    assert found.dco_step[11] == pytest.approx(expected, rel=1e-6)
    assert found.dco_step[10] == pytest.approx(expected / 2, rel=1e-3)   # the edge's cycle: its mean, half
    assert found.ref_shift[12] == pytest.approx(-0.3e-9 * 10e-3, rel=1e-9)


def test_a_cycle_long_sine_averages_to_nothing_and_a_fast_one_to_its_mean():
    """The DCO's step is the cycle's mean: a whole 50 MHz period gives zero, a 10 MHz sine its cycle mean."""
    for freq in (50e6, 10e6):
        t, v = supply.vdd_sine(1.8, 0.0, 100, freq, 10e-3)
        found = supply.cycles_of(transfers(), t, v)
        k = np.arange(100)
        w = 2 * np.pi * freq
        mean = 10e-3 * (np.cos(w * k * T) - np.cos(w * (k + 1) * T)) / (w * T)
        expected = -1.2e-9 * 812.5e6 * mean * T
        assert found.dco_step == pytest.approx(expected, abs=2e-3 * np.max(np.abs(expected)) + 1e-21)


def test_spur_of_a_known_phase_modulation():
    n, m, f_tone = 16.25, 16000, 1e6
    p = np.tile([16, 16, 16, 17], m // 4)
    count = np.cumsum(np.r_[0, p[:-1]])
    for dbc in (-40.0, -60.0):
        peak = 2 * 10 ** (dbc / 20) / (2 * np.pi * n / T)    # sidebands (phi_p / 2)^2
        k = np.arange(m)
        result = {"p": p, "t_div": count * T / n + peak * np.sin(2 * np.pi * f_tone * k * T + 0.4)}
        phi = supply.output_phase(result, slice(0, m), n)
        from model import spectrum
        assert spectrum.tones_dbc(phi, T, [f_tone])[0] == pytest.approx(dbc, abs=0.5)


def test_lock_drops_counted_from_the_start():
    locked = np.array([0, 1, 1, 1, 0, 0, 1, 0, 1, 1])
    assert supply.lock_drops(locked, 2) == 2
    with pytest.raises(ValueError):
        supply.lock_drops(locked, 5)        # not locked at cycle 4: nothing to count from
    with pytest.raises(ValueError):
        supply.lock_drops(locked, 0)


@pytest.mark.parametrize("v0, times, volts", [
    (1.80, [0, 0.5e-3, 1.5e-3, 2.5e-3, 3.0e-3], [1.80, 1.71, 1.89, 1.71, 1.80]),
    (1.71, [0, 0, 1e-3, 2e-3, 2e-3], [1.71, 1.71, 1.89, 1.71, 1.71]),
    (1.89, [0, 0, 1e-3, 2e-3, 2e-3], [1.89, 1.89, 1.71, 1.89, 1.89])])
def test_drift_visits_the_whole_range_at_its_slope(v0, times, volts):
    found_t, found_v = supply.drift_corners(v0)
    assert found_t == pytest.approx(times, abs=1e-9)
    assert found_v == pytest.approx(volts)


def test_step_rises_and_falls_where_asked():
    t, v = supply.vdd_step(1.8, 1e-6, 1000)
    assert v[np.searchsorted(t, 0.99e-6)] == pytest.approx(1.8)
    assert v[np.searchsorted(t, 1.05e-6)] == pytest.approx(1.815, abs=1e-4)   # half way up the 100 ns edge
    assert v[np.searchsorted(t, 5e-6)] == pytest.approx(1.83)
    assert v[np.searchsorted(t, 11.2e-6)] == pytest.approx(1.8)


class Fixed:
    """A plant's blocks at one period and one DTC delay."""
    period = staticmethod(lambda coarse, fine: 1.25e-9)
    dtc_delay = staticmethod(lambda dc, df: 1e-9)
    fixed_delay, bbpd_zero, dz_centre, tau_dz, dz_hysteresis = 0.5e-9, 0.0, 0.0, 350e-12, 0.0
    bbpd_code_zero = {}
    t_ref, update_delay, restart_delay = T, 10.2e-9, 0.44e-9


def test_plant_takes_each_perturbation_with_its_sign():
    n = 8
    cycles = supply.Cycles(dco_step=np.full(n, 2e-12), ref_shift=np.full(n, 3e-12), fb_fixed=np.full(n, 5e-12),
                           dtc_volts=np.full(n, 0.01), dtc_base=-1e-9, dtc_slope=-0.5)
    quiet = loop.Plant(Fixed, 0, 0, 16, 0, 0)
    moved = loop.Plant(Fixed, 0, 0, 16, 0, 0, supply=cycles)
    for k in range(3):
        quiet.compare()
        moved.compare()
        assert moved.t_ref - quiet.t_ref == pytest.approx(3e-12, abs=1e-18)
        # divider edges carry the DCO's steps; the edge itself 5 ps + 0.01 V x (-1 ns/V - 0.5 x 1 ns / V)
        assert moved.t_fb - quiet.t_fb == pytest.approx(k * 2e-12 + 5e-12 - 0.01 * 1.5e-9, abs=1e-18)
        quiet.update(0, 0, 16, 0, 0, 0)
        moved.update(0, 0, 16, 0, 0, 0)


@pytest.mark.parametrize("freqs, h", [
    ([1e3], [1.0]),                                  # one point
    ([1e3, 1e9, 1e6], [1, 1, 1]),                    # not rising
    ([1e3, 1e9], [1, np.nan]),                       # not finite
    ([1e5, 1e9], [1, 1]),                            # starts above 10 kHz
    ([1e3, 1e7], [1, 1]),                            # ends below 100 MHz
    ([1e3, 1e6, 1e9], [1, 0, 1])])                   # H = 0
def test_a_garbled_table_fails(freqs, h):
    with pytest.raises(ValueError):
        supply.Table(freqs, h)


def test_transfers_need_a_dtc_line():
    with pytest.raises(ValueError):
        transfers(dtc_delays=(0.0,), dtc_per_volt=(-1e-9,)).dtc_line()
    base, slope = transfers().dtc_line()
    assert (base, slope) == pytest.approx((-0.5e-9, -1.0))


def test_badly_sampled_vdd_fails():
    t = np.arange(101) * (T / 10)
    with pytest.raises(ValueError):
        supply.cycles_of(transfers(), t, np.full_like(t, 1.8))
    t = np.arange(201) * (T / supply.SAMPLES)
    v = np.full_like(t, 1.8)
    v[5] = np.nan
    with pytest.raises(ValueError):
        supply.cycles_of(transfers(), t, v)


def test_ring_frequency_follows_its_rail():
    t, v = supply.vdd_step(1.8, 10 * T, 100, size=10e-3, edge=T, hold=1.0)
    f = supply.ring_frequency(transfers(ldo=supply.Table.flat(0.1)), t, v)
    assert f[0] == pytest.approx(812.5e6, rel=1e-9)
    assert f[-1] == pytest.approx(1 / (1 / 812.5e6 - 1.2e-9 * 1e-3), rel=1e-6)   # 1 mV on the rail: faster


def linear_loop():
    """A loop of linear blocks near the drawn ones at tt (DCO 68 fs a fine LSB, DTC 106 ps taps) and its shipped
    registers at 812.5 MHz."""
    from model import plant, presets
    low = {0: 0.684e-9, 511: 0.684e-9 + 511 * 4.8e-12}
    dco = plant.Dco(low, {c: p + 255 * 68e-15 for c, p in low.items()})
    dtc = plant.Dtc([(0, 0), (31, 0), (0, 127)], [1.08e-9, 1.08e-9 + 31 * 106e-12, 1.08e-9 + 127 * 1.54e-12])
    window = dict(bbpd_zero=0.0, dz_lo=-386e-12, dz_hi=386e-12, tau_dz=386e-12)
    coarse, fine = dco.codes_for(presets.F_TARGET)
    return plant.blocks(dco, dtc, window, 84e-12), presets.shipped(coarse, fine, dtc.tap, dtc.lsb)


def test_figures_quiet_and_shaken():
    """No supply transfer: no drops, the ripple's spur at the loop's floor; the ring on vdd with no regulator:
    the 30 mV step costs the lock."""
    blocks, settings = linear_loop()
    none = transfers(ring_per_volt=0.0, dtc_per_volt=(0.0, 0.0), retime_per_volt=0.0, refbuf_per_volt=0.0)
    found = supply.figures(blocks, settings, none, 1.8, leg=50e-6, freqs=(1e6,))
    assert found["supply_step_lock_drops"] == 0 and found["supply_drift_lock_drops"] == 0
    assert found["supply_spur_dbc"] == found["supply_spur_1m_dbc"] < -60
    drops, _ = supply.step_drops(blocks, settings, transfers(), 1.8)
    assert drops > 0


@pytest.mark.parametrize("block, sign", [("refbuf_per_volt", 1), ("retime_per_volt", -1)])
def test_the_output_follows_an_edge_shift_with_its_sign(block, sign):
    """A reference edge 30 ps later (1 ns/V x 30 mV) moves the locked output 30 ps later; a feedback edge 30 ps later
    moves it 30 ps earlier."""
    blocks, settings = linear_loop()
    quiet = dict(ring_per_volt=0.0, dtc_per_volt=(0.0, 0.0), retime_per_volt=0.0, refbuf_per_volt=0.0)
    _, result = supply.step_drops(blocks, settings, transfers(**{**quiet, block: 1e-9}), 1.8)
    n = settings.fcw / (1 << 20)
    count = np.cumsum(np.r_[0, result["p"][:-1]])
    edge = result["t_div"] - count * T / n
    before = np.mean(edge[supply.LOCK_CYCLES - 300:supply.LOCK_CYCLES])
    held = np.mean(edge[supply.LOCK_CYCLES + 200:supply.LOCK_CYCLES + 480])
    assert held - before == pytest.approx(sign * 30e-12, abs=3e-12)


def test_in_band_ripple_spur_reads_the_edge_shift():
    """A 10 ps reference edge ripple at 100 kHz, inside the bandwidth: sidebands (pi f_out 10 ps)^2, -31.9 dBc."""
    blocks, settings = linear_loop()
    quiet = dict(ring_per_volt=0.0, dtc_per_volt=(0.0, 0.0), retime_per_volt=0.0, refbuf_per_volt=1e-9)
    level, _ = supply.ripple_spur(blocks, settings, transfers(**quiet), 1.8, 100e3)
    assert level == pytest.approx(20 * np.log10(np.pi * 812.5e6 * 10e-12), abs=1.0)
