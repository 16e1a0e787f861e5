"""Known-answer tests of the DCO bench's schedule and band arithmetic (no simulation)."""

import numpy as np
import pytest

from sulvo.benches import dco as bench
from sulvo.characterise import dco


def linear_bank(unit=3e-12, base=600e-12, fine_span=8e-12):
    """Periods of an ideal bank: base + unit per coarse code, a fixed fine span."""
    low = {k: base + unit * k for k in bench.BAND_CODES}
    high = {k: low[k] + fine_span for k in bench.SPAN_CODES}
    return low, high


def test_coarse_model_is_exact_on_an_additive_bank():
    low, _ = linear_bank()
    model, residue = bench.coarse_model(low)
    assert residue < 1e-18
    assert model[300] == pytest.approx(600e-12 + 3e-12 * 300, rel=1e-9)


def test_overlap_and_step_of_an_ideal_bank():
    low, high = linear_bank(unit=3e-12, fine_span=6e-12)
    figures = bench.band_figures(low, high)
    # each coarse step is half the fine span: overlap ~50 % everywhere (f against 1/T bends it slightly)
    assert np.min(figures["overlap"]) == pytest.approx(50, abs=1.0)
    assert np.max(figures["step"]) == pytest.approx(3 / 603 * 100, rel=1e-3)


def test_overlap_goes_negative_when_a_step_outruns_the_fine_range():
    low, high = linear_bank(unit=3e-12, fine_span=6e-12)
    for k in low:
        if k >= 256:
            low[k] += 10e-12                # bit 8 heavy: the 255 -> 256 carry jumps past the fine range
    for k in high:
        if k >= 256:
            high[k] += 10e-12
    figures = bench.band_figures(low, high)
    assert np.argmin(figures["overlap"]) == 255
    assert np.min(figures["overlap"]) < 0


def test_fine_dnl_of_a_wide_carry():
    codes = [0, 1, 127, 128, 255]
    lsb = 0.05e-12
    periods = [c * lsb for c in codes]
    periods[3] += 0.5 * lsb                 # the 127 -> 128 step is 1.5 LSB
    periods[4] += 0.5 * lsb
    dnl, mean_lsb = bench.fine_dnl(codes, periods)
    assert dnl[127] == pytest.approx(1.5 * 255 / 255.5 - 1, rel=1e-6)
    assert dnl[0] == pytest.approx(255 / 255.5 - 1, rel=1e-6)
    assert mean_lsb == pytest.approx(255.5 * lsb / 255)


def test_schedule_waits_longer_after_a_high_coarse_bit_turns_off(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    begins, windows, stop = dco.schedule([(0, 0), (255, 0), (256, 0)])
    settle_up = windows[1][0] - begins[1]
    settle_carry = windows[2][0] - begins[2]
    assert settle_up == pytest.approx(max(dco.SETTLE, 1.5 * dco.period_estimate(255)), abs=10e-12)
    assert settle_carry == pytest.approx(dco.SETTLE_BIT[7])
    assert stop == pytest.approx(windows[-1][1])


def test_schedule_from_a_warm_start_waits_as_after_a_code_change(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    begins, windows, _ = dco.schedule([(68, 0), (79, 0)], after=dco.WARM_CODE)
    assert begins[0] == dco.WARM_LEAD
    assert windows[0][0] - begins[0] == pytest.approx(dco.SETTLE, abs=10e-12)    # not START: no power-up
    begins, windows, _ = dco.schedule([(80, 0)], after=(79, 0))
    assert windows[0][0] - begins[0] == pytest.approx(dco.SETTLE_BIT[3])


def raw_text(names, kinds, points):
    lines = ["Title: test", "Plotname: Transient Analysis", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for k, row in enumerate(points):
        lines += [f" {k}\t{row[0]:.15e}"] + [f"\t{x:.15e}" for x in row[1:]]
    return "\n".join(lines) + "\n"


def test_read_state_takes_the_last_point_of_every_node(tmp_path):
    names = ["time", "v(xdco.n3)", "v(ckv)", "i(vdd)", "v(m.xdco.xn.msky130_fd_pr__nfet_01v8#body)"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    path = tmp_path / "warm.raw"
    path.write_text(raw_text(names, kinds, [[64.9e-9, 0.1, 1.7, -1e-3, 0.0], [65.5e-9, 0.912345678, 1.8, -2e-3, 0.01]]))
    time, volts = dco.read_state(path)
    assert time == pytest.approx(65.5e-9)
    assert volts == {"xdco.n3": pytest.approx(0.912345678), "ckv": pytest.approx(1.8)}   # no currents, no '#'
    text = raw_text(names, kinds, [[65.5e-9, 0.9, 1.8, -2e-3, 0.01]])
    path.write_text(text[:text.rindex("\t")])                                                # a value short
    with pytest.raises(dco.spice.SimError):
        dco.read_state(path)
    path.write_text("0 1.8 0.9\n")                                                           # not a raw file
    with pytest.raises(dco.spice.SimError):
        dco.read_state(path)


def raw_binary(names, kinds, points):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(points, "<f8").tobytes()


def test_read_state_takes_the_last_point_of_a_binary_raw(tmp_path):
    names = ["time", "v(xdco.n3)", "v(ckv)", "i(vdd)", "v(m.xdco.xn.msky130_fd_pr__nfet_01v8#body)"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    points = [[64.9e-9, 0.1, 1.7, -1e-3, 0.0], [65.5e-9, 0.912345678, 1.8, -2e-3, 0.01]]
    path = tmp_path / "pre.raw"
    path.write_bytes(raw_binary(names, kinds, points))
    time, volts = dco.read_state(path)
    assert time == 65.5e-9 and volts == {"xdco.n3": 0.912345678, "ckv": 1.8}     # exact: the file's own doubles
    path.write_bytes(raw_binary(names, kinds, points)[:-8])                       # a value short
    with pytest.raises(dco.spice.SimError):
        dco.read_state(path)
    path.write_bytes(raw_binary(names, kinds, points).replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(dco.spice.SimError):
        dco.read_state(path)


def test_pwl_steps_only_where_the_level_changes():
    text = dco.pwl([0, 10e-9, 20e-9], [1, 1, 0], 30e-9, 1.8)
    assert text.startswith("0 1.8 ")
    assert "20000p 1.8 20080p 0" in text
    assert "10000p" not in text


def ring_wave(start, stop=40e-9, period=1e-9, vdd=1.8, step=10e-12):
    """A ring node that is flat at vdd/2 until start, then swings rail to rail."""
    t = np.arange(0, stop, step)
    v = vdd / 2 + np.where(t >= start, 0.5 * vdd * np.sin(2 * np.pi * (t - start) / period), 0.0)
    return t, v


def test_startup_time_counts_from_the_ramp_to_steady_swing():
    t, v = ring_wave(12e-9)
    assert bench.startup_time(t, v, 1.8, 5e-9) == pytest.approx(7e-9, abs=1.1e-9)
    t, v = ring_wave(24e-9)
    assert bench.startup_time(t, v, 1.8, 5e-9) == pytest.approx(19e-9, abs=1.1e-9)


def test_startup_time_waits_for_full_swing():
    t, v = ring_wave(10e-9)
    small = (t < 20e-9) & (t >= 10e-9)
    v[small] = 0.9 + (v[small] - 0.9) * 0.4       # 40 % swing: oscillating, but not rail to rail
    assert bench.startup_time(t, v, 1.8, 5e-9) == pytest.approx(15e-9, abs=1.1e-9)


def test_startup_time_fails_on_a_ring_that_never_starts_or_stops():
    t = np.arange(0, 40e-9, 10e-12)
    with pytest.raises(dco.spice.SimError):
        bench.startup_time(t, np.full_like(t, 0.9), 1.8, 5e-9)
    t, v = ring_wave(10e-9)
    v[t > 35e-9] = 1.8                              # stuck high at the end
    with pytest.raises(dco.spice.SimError):
        bench.startup_time(t, v, 1.8, 5e-9)


def test_wrong_sign_finds_a_carry_whose_period_falls():
    periods = {0: 600e-12, 1: 604e-12, 255: 1600e-12, 256: 1598e-12, 511: 2600e-12}
    assert bench.wrong_sign(periods) == [255]
    assert bench.wrong_sign(dict(reversed(list(periods.items())))) == [255]
    periods[256] = 1603e-12
    assert bench.wrong_sign(periods) == []


def test_coarse_model_follows_a_ring_that_slows_less_as_it_loads():
    weights = np.array([5.2, 10.9, 22.0, 44.0, 88.2, 175.6, 347.0, 679.0, 1306.0]) * 1e-12   # bit 8 weak
    c = -2.0e-5 / 1e-12                                                                    # per second
    def period(k):
        u = sum(w for j, w in enumerate(weights) if k >> j & 1)
        return 684e-12 + u + c * u * u
    low = {k: period(k) for k in bench.BAND_CODES}
    model, residue = bench.coarse_model(low)
    assert residue < 1e-15
    for k in (6, 300, 510):
        assert model[k] == pytest.approx(period(k), abs=0.05e-12)


def test_coarse_model_follows_a_bow_beyond_a_parabola():
    # a bank of equal cells whose ring bends as the three-node ring does over 5:1 (tt: 618 to 3275 ps)
    unit = 4.5e-12
    def period(k):
        x = unit * k / 2.6e-9
        return 618e-12 + 2.6e-9 * (x + 0.22 * x * x - 0.30 * x ** 3 + 0.12 * x ** 4)
    low = {k: period(k) for k in bench.BAND_CODES}
    model, residue = bench.coarse_model(low)
    assert residue < 0.02e-12
    for k in (6, 300, 383, 479, 510):
        assert model[k] == pytest.approx(period(k), abs=0.05e-12)
    # the carry 383 -> 384, which no run measures, keeps its one-cell step (a parabola doubled it)
    assert model[384] - model[383] == pytest.approx(period(384) - period(383), rel=0.02)


def test_time_step_is_the_fine_one_while_any_code_is_fast():
    assert dco.time_step([(dco.SLOW_CODE, 0), (511, 255)]) == dco.TMAX_SLOW
    assert dco.time_step([(dco.SLOW_CODE - 1, 0), (511, 255)]) == dco.TMAX
    assert dco.TMAX < dco.TMAX_SLOW < 2 * dco.TMAX


def test_windows_hold_4_5_estimated_periods_and_open_1_5_after_the_change(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    begins, windows, _ = dco.schedule([(0, 0), (511, 0)])
    fast, slow = dco.PERIOD_0_511["tt"]
    assert windows[0][1] - windows[0][0] == pytest.approx(4.5 * fast, abs=10e-12)
    assert windows[1][1] - windows[1][0] == pytest.approx(4.5 * slow, abs=10e-12)
    assert windows[1][0] - begins[1] == pytest.approx(1.5 * slow, abs=10e-12)   # longer than the 3 ns SETTLE
    monkeypatch.setenv("SIGNOFF_CORNER", "no_such_corner")
    with pytest.raises(dco.spice.SimError):
        dco.period_estimate(511)                                             # no row: no guessed windows


def pairs_at(ratios, base=1000e-12, fine_span=8e-12):
    """{coarse: period at fine 0}, {coarse: period at fine 255} with the step from c to c + 1 ratios[c] of the
    fine range at c; the top code has fine 0 only."""
    codes = sorted(ratios)
    low, high = {codes[0]: base}, {}
    for c in codes:
        high[c] = low[c] + fine_span
        low[c + 1] = low[c] + ratios[c] * fine_span
    return low, high


def test_step_over_fine_range_of_a_half_step_bank_and_a_quarter_step():
    low, high = pairs_at({100: 0.5, 101: 0.5, 102: 0.5})
    assert bench.step_over_fine_range(low, high) == pytest.approx({100: 0.5, 101: 0.5, 102: 0.5}, rel=1e-9)
    low, high = pairs_at({100: 0.5, 101: 0.25, 102: 0.5})
    ratios = bench.step_over_fine_range(low, high)
    assert ratios[101] == pytest.approx(0.25, rel=1e-9)        # not 0.5 or 0.125: a factor of 2 shows
    assert bench.farthest_from_half(ratios) == 101


def test_step_over_fine_range_on_the_bench_s_own_band_settings():
    # every pair of the band run at 2 ps a code and a 4 ps fine range: half everywhere, all in 500-1000 MHz
    low = {k: 1100e-12 + 2e-12 * k for k, fine in bench.band_settings() if fine == 0}
    high = {k: low[k] + 4e-12 for k, fine in bench.band_settings() if fine == dco.FINE_MAX}
    ratios = bench.step_over_fine_range(low, high)
    assert sorted(ratios) == [0, 1, 2, 3, 7, 15, 31, 63, 127, 255]
    assert all(r == pytest.approx(0.5, rel=1e-9) for r in ratios.values())


def test_farthest_from_half_takes_the_larger_distance_in_either_order():
    for ratios in ({100: 0.40, 101: 0.58}, {100: 0.58, 101: 0.40}):
        low, high = pairs_at(ratios)
        found = bench.step_over_fine_range(low, high)
        worst = bench.farthest_from_half(found)
        assert found[worst] == pytest.approx(0.40, rel=1e-9)            # 0.10 from one half, against 0.08
        assert worst == min(ratios, key=lambda c: ratios[c])
    found = bench.step_over_fine_range(*pairs_at({100: 0.58, 101: 0.45}))
    assert found[bench.farthest_from_half(found)] == pytest.approx(0.58, rel=1e-9)   # above half, signed
    with pytest.raises(dco.spice.SimError):
        bench.farthest_from_half({})


def test_step_over_fine_range_judges_only_bands_that_reach_into_500_to_1000_mhz():
    span = 20e-12
    low = {10: 0.90e-9, 11: 0.90e-9 + 10e-12,           # 1111-1087 MHz: wholly above
           20: 0.995e-9, 21: 0.995e-9 + 10e-12,         # 1005-985 MHz: straddles 1000 MHz
           30: 1.5e-9, 31: 1.5e-9 + 10e-12,             # 667-658 MHz: inside
           40: 2.1e-9, 41: 2.1e-9 + 10e-12}             # 476-472 MHz: wholly below
    high = {k: low[k] + span for k in (10, 20, 30, 40)}
    ratios = bench.step_over_fine_range(low, high)
    assert sorted(ratios) == [20, 30]
    assert ratios[20] == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(dco.spice.SimError, match="500-1000 MHz"):     # no pair judged at all
        bench.step_over_fine_range({k: low[k] for k in (10, 11, 40, 41)}, {k: high[k] for k in (10, 40)})
    # one run of several may judge none (the bench pools them and fails on an empty pool); garbled input still fails
    assert bench.step_over_fine_range({k: low[k] for k in (40, 41)}, {40: high[40]}, allow_none=True) == {}
    with pytest.raises(dco.spice.SimError, match="not slower"):
        bench.step_over_fine_range({k: low[k] for k in (40, 41)}, {40: low[40]}, allow_none=True)


def test_step_over_fine_range_fails_on_a_swapped_missing_or_garbled_input():
    low, high = pairs_at({100: 0.5, 101: 0.5})
    with pytest.raises(dco.spice.SimError, match="not slower"):
        bench.step_over_fine_range(high | {102: low[102]}, low)          # fine 255 faster than fine 0
    swapped = dict(high)
    swapped[101] = low[101] - 1e-12
    with pytest.raises(dco.spice.SimError, match="not slower"):
        bench.step_over_fine_range(low, swapped)
    with pytest.raises(dco.spice.SimError, match="no fine 255"):
        bench.step_over_fine_range(low, {100: high[100]})                # code 101 missing from fine 255
    with pytest.raises(dco.spice.SimError, match="without fine 0"):
        bench.step_over_fine_range(low, high | {105: 1.2e-9})              # fine 255 at a code never at 0
    for garbled in (np.nan, np.inf, 0.0, -1e-9):
        with pytest.raises(dco.spice.SimError, match="finite"):
            bench.step_over_fine_range(low | {101: garbled}, high)
        with pytest.raises(dco.spice.SimError, match="finite"):
            bench.step_over_fine_range(low, high | {100: garbled})


def test_periods_at_reads_one_fine_code_and_refuses_a_code_set_twice():
    settings = [(98, 0), (98, 255), (99, 0)]
    low = bench.periods_at(settings, [1e9, 0.98e9, 0.99e9], 0)
    assert low == {98: pytest.approx(1e-9), 99: pytest.approx(1 / 0.99e9)}
    assert bench.periods_at(settings, [1e9, 0.98e9, 0.99e9], dco.FINE_MAX) == {98: pytest.approx(1 / 0.98e9)}
    with pytest.raises(dco.spice.SimError):
        bench.periods_at(settings + [(98, 0)], [1e9, 0.98e9, 0.99e9, 1e9], 0)
    with pytest.raises(dco.spice.SimError):
        bench.periods_at(settings, [1e9, 0.98e9], 0)


def test_band_settings_add_fine_255_at_each_pair_s_lower_code():
    settings = bench.band_settings()
    lower = [k for k in bench.BAND_CODES if k + 1 in bench.BAND_CODES]
    assert lower == [0, 1, 2, 3, 7, 15, 31, 63, 127, 255]
    high = [k for k, fine in settings if fine == dco.FINE_MAX]
    assert high == sorted(set(lower) | set(bench.SPAN_CODES))
    assert len(settings) == len(bench.BAND_CODES) + len(high) == 30
    for k in high:                                       # right after its fine-0 setting
        assert settings[settings.index((k, 0)) + 1] == (k, dco.FINE_MAX)
    assert [k for k, _ in settings] == sorted(k for k, _ in settings)


def test_cluster_settings_rise_through_five_codes_fine_0_then_255():
    assert bench.cluster_settings(100) == [(98, 0), (98, 255), (99, 0), (99, 255), (100, 0), (100, 255),
                                           (101, 0), (101, 255), (102, 0)]
    for centre in (1, dco.COARSE_MAX - 1):
        with pytest.raises(ValueError):
            bench.cluster_settings(centre)


def test_fine_settings_keep_the_sweep_and_its_repeat_before_the_cluster():
    settings = bench.fine_settings(34)
    sweep = len(bench.FINE_CODES)
    assert settings[:sweep] == [(34, f) for f in bench.FINE_CODES]
    assert settings[sweep] == (34, 0)                    # the repeat: period_repeat_ps reads it
    assert settings[sweep + 1:] == bench.cluster_settings(34)
    assert len(settings) == sweep + 1 + 9


def test_the_500_mhz_cluster_follows_the_corner_s_code(monkeypatch):
    assert set(dco.CODE_500) == set(dco.FINE_BAND)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert bench.code_500() == dco.CODE_500["ss_cold"]
    monkeypatch.setenv("SIGNOFF_CORNER", "no_such_corner")
    with pytest.raises(dco.spice.SimError):
        bench.code_500()
