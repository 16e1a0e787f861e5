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
