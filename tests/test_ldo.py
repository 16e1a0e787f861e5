"""Known-answer tests of the regulator bench's measurements (sulvo/characterise/ldo.py) and of its decks' stimuli."""

import numpy as np
import pytest

from sulvo.benches import ldo as bench
from sulvo.characterise import ldo


def test_mean_current_over_whole_periods_not_the_window():
    t = np.linspace(0, 10e-9, 10001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)          # 2 mA mean, 1 ns period
    edges = np.arange(0.25e-9, 9.3e-9, 1e-9)                     # whole periods only
    assert ldo.mean_current(t, current, edges) == pytest.approx(2e-3, rel=1e-5)
    # a window of 8.5 periods would read the part period; the whole periods do not
    with pytest.raises(ValueError):
        ldo.mean_current(t, current, edges[:3])                  # 2 periods: too few
    with pytest.raises(ValueError):
        ldo.mean_current(t, current, edges + 5e-9)               # edges past the wave


def test_ring_current_sign_and_level():
    t = np.linspace(0, 20e-9, 20001)
    clock = (np.sin(2 * np.pi * 0.5e9 * t) > 0) * 1.5
    source = -(3e-3 + 1e-3 * np.cos(2 * np.pi * 0.5e9 * t))    # the rail's branch current: negative, delivering
    assert ldo.ring_current(t, source, clock, 0.75, 2e-9) == pytest.approx(3e-3, rel=1e-4)


def test_small_signal_load_known_and_rejects_a_wrong_sign():
    i0, g = ldo.small_signal_load(2.56e-3, 2.614e-3, 1.50, 1.51)
    assert i0 == pytest.approx(2.56e-3)
    assert g == pytest.approx(5.4e-3, rel=1e-9)
    with pytest.raises(ValueError):
        ldo.small_signal_load(2.614e-3, 2.56e-3, 1.50, 1.51)    # current falling with the rail: swapped
    with pytest.raises(ValueError):
        ldo.small_signal_load(2.56e-3, 2.614e-3, 1.51, 1.50)


def test_held_values_and_line_regulation():
    t = np.linspace(0, 5e-3, 5001)
    vdd = 1.7 + 0.05 * np.floor(t / 1e-3)                         # five levels, 1.70 to 1.90 V
    vout = 1.5 + 0.002 * (vdd - 1.8)                              # 2 mV/V
    ends = [k * 1e-3 - 1e-6 for k in range(1, 6)]
    held_vdd = ldo.held_values(t, vdd, ends, 50e-6)
    assert held_vdd == pytest.approx([1.70, 1.75, 1.80, 1.85, 1.90])
    held_out = ldo.held_values(t, vout, ends, 50e-6)
    # over 1.71 to 1.89 V: 0.18 V x 2 mV/V
    assert ldo.line_regulation(held_vdd, held_out, 1.71, 1.89) == pytest.approx(0.36e-3, rel=1e-6)
    # a bump inside the range is found whatever its sign
    bumped = held_out + np.array([0, 0, 1e-3, 0, 0])
    dipped = held_out - np.array([0, 0, 1e-3, 0, 0])
    assert ldo.line_regulation(held_vdd, bumped, 1.71, 1.89) == pytest.approx(ldo.line_regulation(held_vdd, dipped, 1.71, 1.89))
    with pytest.raises(ValueError):
        ldo.line_regulation(held_vdd[1:], held_out[1:], 1.71, 1.89)   # the sweep starts at 1.75 V
    with pytest.raises(ValueError):
        ldo.line_regulation(held_vdd[::-1], held_out, 1.71, 1.89)     # axis not rising
    with pytest.raises(ValueError):
        ldo.held_values(t, vout, [6e-3], 50e-6)                       # past the wave


def test_transfer_db_interpolates_and_refuses_outside():
    f = np.logspace(3, 8, 251)
    ratio = 1e-3 * (f / 1e6)                                      # -60 dB at 1 MHz, +20 dB a decade
    assert ldo.transfer_db(f, ratio, 1e6) == pytest.approx(-60, abs=1e-9)
    assert ldo.transfer_db(f, ratio, 3.3e6) == pytest.approx(-60 + 20 * np.log10(3.3), abs=1e-6)
    assert ldo.transfer_db(f, -ratio, 1e6) == pytest.approx(-60, abs=1e-9)   # magnitude, whatever the sign
    with pytest.raises(ValueError):
        ldo.transfer_db(f, ratio, 2e8)
    with pytest.raises(ValueError):
        ldo.transfer_db(f, ratio * np.nan, 1e6)


def test_noise_rms_white_and_pink():
    f = np.logspace(4, np.log10(30e6), 300)
    white = np.full_like(f, 10e-9)                                # 10 nV/rtHz
    assert ldo.noise_rms(f, white, 1e4, 25e6) == pytest.approx(10e-9 * np.sqrt(25e6 - 1e4), rel=1e-6)
    pink = 1e-6 / np.sqrt(f)                                      # density^2 = 1e-12 / f
    assert ldo.noise_rms(f, pink, 1e4, 25e6) == pytest.approx(np.sqrt(1e-12 * np.log(2500)), rel=1e-6)
    with pytest.raises(ValueError):
        ldo.noise_rms(f[f < 20e6], white[f < 20e6], 1e4, 25e6)      # the sweep stops short of the band
    with pytest.raises(ValueError):
        ldo.noise_rms(f, -white, 1e4, 25e6)


def test_settle_time_both_ways_and_not_settled():
    t = np.linspace(0, 2e-6, 20001)
    start = 0.5e-6
    tau = 50e-9
    after = np.clip(t - start, 0, None)
    up = 1.5 + 5e-3 * np.exp(-after / tau) * (t >= start)          # 5 mV overshoot up, decaying
    down = 1.5 - 5e-3 * np.exp(-after / tau) * (t >= start)
    expect = tau * np.log(5)                                       # to within 1 mV
    assert ldo.settle_time(t, up, start, 1e-3) == pytest.approx(expect, rel=1e-3)
    assert ldo.settle_time(t, down, start, 1e-3) == pytest.approx(expect, rel=1e-3)
    slow = 1.5 + 5e-3 * np.exp(-after / (3 * tau)) * (t >= start)   # three times slower: three times longer
    assert ldo.settle_time(t, slow, start, 1e-3) == pytest.approx(3 * expect, rel=1e-3)
    ramp = 1.5 + 20e-3 * (t - start) / 1e-6                         # still moving at the end
    with pytest.raises(ValueError):
        ldo.settle_time(t, ramp, start, 1e-3)
    assert ldo.settle_time(t, np.full_like(t, 1.5), start, 1e-3) == 0.0


def test_worst_picks_the_larger_in_both_orders():
    assert ldo.worst({"down": 77e-9, "up": 120e-9}) == ("up", 120e-9)
    assert ldo.worst({"up": 77e-9, "down": 120e-9}) == ("down", 120e-9)
    with pytest.raises(ValueError):
        ldo.worst({})


def test_load_steps_and_line_staircase():
    points, down, up, stop = bench.step_points(2.56e-3, 2.45e-3)
    values = [float(x) for x in points.split()[1::2]]
    assert values == pytest.approx([2.56e-3, 2.56e-3, 2.45e-3, 2.45e-3, 2.56e-3, 2.56e-3])
    assert down == pytest.approx(bench.RAMP + bench.SETTLE_AFTER_RAMP) and up - down == pytest.approx(bench.STEP_HOLD)
    levels, ends = bench.line_points()
    numbers = [float(x) for x in levels.split()]
    times, volts = numbers[0::2], numbers[1::2]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert min(volts[1:]) < bench.LINE[0] and max(volts) > bench.LINE[1]
    assert len(ends) == len(bench.LINE_LEVELS)


def test_dco_instance_pins_follow_the_code():
    line = bench.dco_line("a", (0b101, 0b10000000), "ck", "rail").split()
    assert line[1:10] == ["code1", "code0", "code1"] + ["code0"] * 6
    assert line[10:18] == ["code0"] * 7 + ["code1"]
    assert line[-3:] == ["rail", "0", "dco"]
