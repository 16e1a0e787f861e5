# Tests of the noise bench's measurements: kick shifts and phases, cycle means, the device noise fit, the
# Hajimiri-Lee sum, slopes and switching points, on signals with known answers; garbled inputs raise.
import numpy as np
import pytest

from sulvo.benches import noise as bench

T = 1.2e-9


def kicked_edges(base, kicks, shift):
    """Each kick moves every later edge by shift(phase at the kick, against the kicked ring's last edge)."""
    edges = base.copy()
    for t in kicks:
        i = np.nonzero(edges < t)[0][-1]
        phase = ((t - edges[i]) / (base[i + 1] - base[i])) % 1.0
        edges[edges > t] += shift(phase)
    return edges


def drifting_ring(count=300, t0=1e-9):
    n = np.arange(count)
    return t0 + T * n - 0.02e-12 * n ** 2 / 10     # the period falls 4 fs a cycle (bias settling)


def test_kick_shifts_recover_phase_and_shift():
    kicks = 20e-9 + np.arange(30) * 5e-9 + ((np.arange(30) * bench.GOLDEN) % 1) * T
    shift = lambda p: 0.5e-12 * np.sin(2 * np.pi * p) - 0.1e-12   # noqa: E731
    base = drifting_ring()
    kicked = kicked_edges(base, kicks, shift)
    phases, shifts, period, scatter = bench.kick_shifts(base, kicked, kicks)
    last = base[base < kicks[0]][-1]
    assert phases[0] == pytest.approx((kicks[0] - last) / period, abs=1e-3)
    assert period == pytest.approx(T, rel=1e-2)
    assert np.allclose(shifts, shift(phases), atol=5e-16)      # each shift at its phase, with its sign
    assert scatter < 1e-16


def test_kick_shifts_reject_garbled():
    base = drifting_ring()
    kicks = np.array([10e-9, 20e-9])
    with pytest.raises(ValueError):
        bench.kick_shifts(base[::-1], base[::-1], kicks)
    with pytest.raises(ValueError):
        bench.kick_shifts(base, base[:-1], kicks)                      # edges missing
    with pytest.raises(ValueError):
        bench.kick_shifts(base, base, kicks[::-1])
    with pytest.raises(ValueError):
        bench.kick_shifts(base, base, [10e-9, 11e-9])                  # too close for the windows
    with pytest.raises(ValueError):
        bench.kick_shifts(base, base + 0.4e-9 * (base > 15e-9), kicks)  # not a small kick
    with pytest.raises(ValueError):
        bench.kick_shifts(base, base, [10e-9, 900e-9])                 # after the last edge


def test_periodic_mean():
    phases = np.sort(np.random.default_rng(2).uniform(0, 1, 40))
    assert bench.periodic_mean(phases, np.sin(2 * np.pi * phases) ** 2) == pytest.approx(0.5, abs=0.02)
    assert bench.periodic_mean(phases, np.cos(2 * np.pi * phases)) == pytest.approx(0, abs=0.02)
    with pytest.raises(ValueError):
        bench.periodic_mean([0.1, 0.2], [1, 2])


def test_fit_noise_known_terms():
    freqs = np.logspace(3, 11, 65)
    white, flicker = bench.fit_noise(freqs, np.sqrt(2e-22 + 4e-14 / freqs))
    assert white == pytest.approx(2e-22, rel=1e-3)
    assert flicker == pytest.approx(4e-14, rel=1e-3)
    white, flicker = bench.fit_noise(freqs, np.full(65, 1e-11))     # no flicker: it stays at zero
    assert flicker == pytest.approx(0, abs=1e-18) and white == pytest.approx(1e-22, rel=1e-3)
    with pytest.raises(ValueError):
        bench.fit_noise(freqs, np.r_[np.full(64, 1e-11), np.nan])
    with pytest.raises(ValueError):
        bench.fit_noise(freqs[:3], np.ones(3))


def test_phase_noise_known_sums():
    f0, a = 800e6, 2e3            # h in s/C
    phases = (np.arange(32) + 0.5) / 32
    flat = {"n3": (phases, np.full(32, a))}
    sources = {"n3": {"n": (phases, np.full(32, 1e-22), np.full(32, 1e-14))}}
    found = bench.phase_noise(f0, flat, sources, {"n3": 2})
    assert found.white == pytest.approx(2 * f0 ** 2 * a ** 2 * 1e-22 / 2, rel=1e-3)
    assert found.flicker == pytest.approx(2 * f0 ** 2 * a ** 2 * 1e-14 / 2, rel=1e-3)
    # a sensitivity that averages to zero over the cycle takes no flicker up; its white sum halves
    odd = {"n3": (phases, a * np.sqrt(2) * np.sin(2 * np.pi * phases))}
    found = bench.phase_noise(f0, odd, sources, {"n3": 1})
    assert found.flicker < 1e-3 * f0 ** 2 * a ** 2 * 1e-14
    assert found.white == pytest.approx(f0 ** 2 * a ** 2 * 1e-22 / 2, rel=0.02)


def test_slope_and_crossing_input():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.4e-9) * 1.8 / 100e-12, 0, 1.8)     # 18 V/ns ramp
    assert bench.slope(t, v, 0.9, "rise") == pytest.approx(1.8e10, rel=1e-6)
    with pytest.raises(ValueError):
        bench.slope(t, v, 0.9, "fall")
    sweep = np.linspace(0, 1.8, 181)
    out = 1.8 / (1 + np.exp((sweep - 0.85) * 40))          # an inverter's transfer, mid at 0.85 V
    assert bench.crossing_input(sweep, out, 0.9) == pytest.approx(0.85, abs=1e-3)
    with pytest.raises(ValueError):
        bench.crossing_input(sweep, np.zeros(181), 0.9)
