# Tests of the noise bench's measurements: kick shifts and phases, cycle means, the device noise fit, the
# Hajimiri-Lee sum, slopes and switching points, on signals with known answers; garbled inputs raise.
import re

import numpy as np
import pytest

from sulvo import noise as bench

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
    # a lost DC point on either side of the switching point (a latch's node) is not the crossing
    for lost in (50, 150):
        glitch = out.copy()
        glitch[lost] = 1.8 - glitch[lost]
        assert bench.crossing_input(sweep, glitch, 0.9) == pytest.approx(0.85, abs=1e-3)
    rising = 1.8 - out                                     # the other direction, with its own lost point
    rising[30] = 1.8
    assert bench.crossing_input(sweep, rising, 0.9) == pytest.approx(0.85, abs=1e-3)


def test_crossing_of_a_sweep_ended_at_its_top_is_the_whole_sweeps():
    sweep = np.linspace(0, 1.8, 901)
    out = 1.8 / (1 + np.exp((sweep - 0.85) / 0.01))       # an inverting stage switching at 0.85 V
    out[200] = 1.8 - out[200]                               # a lost DC point below the switching point
    top = sweep <= bench.SWEEP_TOP * 1.8
    assert bench.crossing_input(sweep[top], out[top], 0.9) == bench.crossing_input(sweep, out, 0.9)
    assert bench.crossing_input(sweep[top], out[top], 0.9) == pytest.approx(0.85, abs=1e-3)
    late = 1.8 / (1 + np.exp((sweep - 1.3) / 0.01))        # a stage switching past the sweep's top: no crossing
    with pytest.raises(ValueError):
        bench.crossing_input(sweep[top], late[top], 0.9)


def ring_isf(p):
    """A ring node's sensitivity (s/C): peaks at its two transitions, of opposite sign."""
    wrap = lambda x: (x + 0.5) % 1.0 - 0.5   # noqa: E731
    return 0.3 * np.exp(-(wrap(p - 0.2) / 0.08) ** 2) - 0.2 * np.exp(-(wrap(p - 0.7) / 0.1) ** 2) + 0.02


def plan_edges(period, response):
    """Baseline and kicked n3 rising edges of a ring of this period under the kick plan; response(phase, charge)
    gives each kick's shift. Returns the edges and the plan."""
    times, nodes, charges = bench.kick_plan(period)
    base = bench.KICK_START - 10e-9 + period * np.arange(int((times[-1] + 6e-9 - bench.KICK_START + 10e-9) / period))
    kicked = base.copy()
    for t, q in zip(times, charges):
        i = np.nonzero(kicked < t)[0][-1]
        kicked[kicked > t] += response(((t - kicked[i]) / period) % 1.0, q)
    return base, kicked, (times, nodes, charges)


def test_kick_plan_spacing_and_cover():
    period = 1 / 813e6
    times, nodes, charges = bench.kick_plan(period)
    assert 20 <= len(times) <= 50 and times[0] == bench.KICK_START
    assert np.all(nodes[0::2] == "n3") and np.all(nodes[1::2] == "n1")
    assert np.min(np.diff(times)) > bench.RECOVER + 2 * period * 1.03     # recovery and two edges, 3 % slower ring
    assert np.all(charges == bench.KICK_CHARGE)
    for node in ("n3", "n1"):                                              # the kicks cover the cycle
        phases = np.sort(((times[nodes == node] - times[0]) / period) % 1.0)
        assert len(phases) == 10 and np.max(np.diff(np.r_[phases, phases[0] + 1])) < 0.15


def test_kick_source_keeps_the_plan_times_from_a_warm_start():
    times = np.array([65e-9, 69.305e-9])
    whole = bench.kick_source("ik_n3", "n3", times, [4e-15, 4e-15])
    warm = bench.kick_source("ik_n3", "n3", times, [4e-15, 4e-15], start=57.5e-9)
    assert "64995p 0 64997p" in whole and "7495p 0 7497p" in warm and "11800p 0 11802p" in warm
    assert whole.split("PWL(")[1].count(" ") == warm.split("PWL(")[1].count(" ")


def test_ring_edges_skip_the_first_steps_of_a_warm_start(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    t = 57.5e-9 + np.arange(0, 10e-9, 6e-12)
    n3 = 0.9 + 0.9 * np.sin(2 * np.pi * (t - 57.5e-9 - 0.1e-9) / T)       # rises through vdd/2 at 57.6 ns
    edges = bench.ring_edges((t, {"n3": n3}))
    assert edges[0] == pytest.approx(57.6e-9 + T, abs=0.1e-12)               # 57.6 ns is inside WARM_LEAD


def scaled(plan, scale):
    times, nodes, charges = plan
    return times, nodes, charges * scale


def test_isf_from_plan_recovers_sensitivity_and_linearity():
    period = 1 / 813e6
    base, kicked, plan = plan_edges(period, lambda p, q: q * ring_isf(p))
    isf, found_period, scatter = bench.isf_from_run(base, kicked, plan)
    assert found_period == pytest.approx(period, rel=1e-9) and scatter < 1e-18
    for node, (phases, h) in isf.items():
        assert np.allclose(h, ring_isf(phases), rtol=1e-6)                 # s/C, with its sign
    # the 8 fC run against the 4 fC one, kick by kick: linear, then a response that grows with the charge
    for growth, expected in ((0.0, 1.0), (0.2, 1.2)):
        response = lambda p, q, g=growth: q * ring_isf(p) * (1 + g * (q > 5e-15))   # noqa: E731
        times, nodes, charges = bench.kick_plan(period)
        edges = bench.KICK_START - 10e-9 + period * np.arange(int((times[-1] + 16e-9) / period))
        doubled = edges.copy()
        for t, q in zip(times, 2 * charges):
            i = np.nonzero(doubled < t)[0][-1]
            doubled[doubled > t] += response(((t - doubled[i]) / period) % 1.0, q)
        one, _, _ = bench.isf_from_run(*plan_edges(period, response)[:2], plan)
        two, _, _ = bench.isf_from_run(edges, doubled, scaled(plan, 2))
        ratio, apart = bench.linearity(one["n3"][1], two["n3"][1], one["n3"][0], two["n3"][0])
        assert ratio == pytest.approx(expected, abs=2e-3) and apart < 2e-3


def test_doubled_run_of_the_first_kicks_reads_linearity():
    period = 1 / 813e6
    times, nodes, charges = bench.kick_plan(period)
    count = bench.DOUBLED_KICKS
    first = (times[:count], nodes[:count], 2 * charges[:count])
    for growth, expected in ((0.0, 1.0), (0.2, 1.2)):
        response = lambda p, q, g=growth: q * ring_isf(p) * (1 + g * (q > 5e-15))   # noqa: E731
        base, kicked, plan = plan_edges(period, response)
        doubled = base.copy()
        for t, q in zip(*first[::2]):
            i = np.nonzero(doubled < t)[0][-1]
            doubled[doubled > t] += response(((t - doubled[i]) / period) % 1.0, q)
        doubled = doubled[doubled < times[count - 1] + 4e-9]             # the shorter run ends after its kicks
        one, _, _ = bench.isf_from_run(base, kicked, plan)
        two, _, _ = bench.doubled_isf(base, doubled, first)
        for node in ("n3", "n1"):
            assert len(two[node][1]) == count // 2
            ratio, apart = bench.linearity(one[node][1][:count // 2], two[node][1], one[node][0][:count // 2],
                                           two[node][0])
            assert ratio == pytest.approx(expected, abs=2e-3) and apart < 2e-3
    with pytest.raises(ValueError):
        bench.doubled_isf(doubled, base, first)                           # the baseline shorter: garbled


def test_kick_deck_of_the_first_kicks(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    warm = bench.dco.Warm((100, bench.FINE), bench.KICK_START - bench.KICK_LEAD, {})
    whole, plan = bench.kick_deck(100, 2.0, "isf_kick_8fc", warm)
    short, first = bench.kick_deck(100, 2.0, "isf_kick_8fc", warm, bench.DOUBLED_KICKS)
    assert len(plan[0]) == bench.KICKS and len(first[0]) == bench.DOUBLED_KICKS
    assert np.array_equal(first[0], plan[0][:bench.DOUBLED_KICKS]) and np.all(first[2] == 2 * bench.KICK_CHARGE)
    stop = lambda deck: float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))   # noqa: E731
    assert stop(short) == pytest.approx(np.ceil((first[0][-1] + 4e-9 - warm.time) * 1e9) * 1e-9 + 0.5e-9)
    assert stop(short) < 0.6 * stop(whole)
    with pytest.raises(ValueError):
        bench.kick_deck(100, 2.0, "isf_kick_8fc", warm, 1)


def test_linearity_rejects_garbled():
    single, phases = np.array([0.1, -0.05, 0.2]), np.array([0.1, 0.5, 0.8])
    assert bench.linearity(single, -single, phases, phases)[0] == pytest.approx(-1)   # a swapped sign shows
    with pytest.raises(ValueError):
        bench.linearity(single, single, phases, phases + 0.1)                # pairs not at one phase
    with pytest.raises(ValueError):
        bench.linearity(single[:1], single[:1], phases[:1], phases[:1])
    with pytest.raises(ValueError):
        bench.linearity(single, np.r_[single[:2], np.nan], phases, phases)
    with pytest.raises(ValueError):
        bench.linearity(np.zeros(3), single, phases, phases)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_collect_needs_every_detector(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    period = 1 / 813e6
    base, kicked, plan = plan_edges(period, lambda p, q: q * ring_isf(p))
    kicks = [Done((base, {})), Done((kicked, plan)), Done((kicked, scaled(plan, 2)))]
    ref = Done({"ref": (300e-15, {})})
    fb = Done({"dtc": (80e-15, {}), "bbpd": (200e-15, {})})
    measured = bench.collect(100, kicks, [ref, fb], 69e-15, None, {}, 80e-12)
    assert sorted(measured["detectors"]) == ["bbpd", "dtc", "ref"] and (tmp_path / "noise_measured.pkl").exists()
    with pytest.raises(Exception):
        bench.collect(100, kicks, [ref], 69e-15, None, {}, 80e-12)
