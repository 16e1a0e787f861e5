"""Known-answer tests of the swing and runt count used by the DTC code-step bench."""

import numpy as np
import pytest

from sulvo import measure


def wave(corners, step=1e-12):
    """Piecewise-linear signal through (time, level) corners, sampled every step."""
    times, levels = zip(*corners)
    t = np.arange(times[0], times[-1] + step / 2, step)
    return t, np.interp(t, times, levels)


def test_full_swings_timed_at_mid_level():
    # 1.8 V edges of 100 ps: a rise centred at 1.05 ns, a fall centred at 3.05 ns
    t, v = wave([(0, 0), (1e-9, 0), (1.1e-9, 1.8), (3e-9, 1.8), (3.1e-9, 0), (4e-9, 0)])
    rise, fall, runt = measure.swings(t, v, 0.45, 1.35)
    assert rise == pytest.approx([1.05e-9], abs=1e-13)
    assert fall == pytest.approx([3.05e-9], abs=1e-13)
    assert len(runt) == 0


def test_runt_is_not_an_edge():
    # a glitch to 1.2 V (past vdd/4, short of 3vdd/4) in the low time, then a dip to 1.0 V in the high time
    t, v = wave([(0, 0), (1e-9, 0), (1.05e-9, 1.2), (1.1e-9, 0), (2e-9, 0), (2.1e-9, 1.8),
                 (3e-9, 1.8), (3.05e-9, 1.0), (3.1e-9, 1.8), (4e-9, 1.8)])
    rise, fall, runt = measure.swings(t, v, 0.45, 1.35)
    assert rise == pytest.approx([2.05e-9], abs=1e-13)
    assert len(fall) == 0
    # each runt is timed where it left its rail: 1.0 + 0.05 * 0.45 / 1.2 ns and 3.0 + 0.05 * 0.45 / 0.8 ns
    assert runt == pytest.approx([1.01875e-9, 3.028125e-9], abs=1e-13)


def test_small_ripple_is_neither_edge_nor_runt():
    t, v = wave([(0, 0), (1e-9, 0), (1.05e-9, 0.3), (1.1e-9, 0), (2e-9, 0)])
    rise, fall, runt = measure.swings(t, v, 0.45, 1.35)
    assert len(rise) == len(fall) == len(runt) == 0


def test_double_rise_counts_twice_and_rise_is_not_fall():
    # a second full rise 0.8 ns after the first, as a late tap would give
    t, v = wave([(0, 0), (1e-9, 0), (1.1e-9, 1.8), (1.5e-9, 1.8), (1.6e-9, 0), (2.3e-9, 0),
                 (2.4e-9, 1.8), (3e-9, 1.8)])
    rise, fall, runt = measure.swings(t, v, 0.45, 1.35)
    assert rise == pytest.approx([1.05e-9, 2.35e-9], abs=1e-13)
    assert fall == pytest.approx([1.55e-9], abs=1e-13)
    inverted_rise, inverted_fall, _ = measure.swings(t, 1.8 - v, 0.45, 1.35)
    assert inverted_fall == pytest.approx(rise, abs=1e-13)
    assert inverted_rise == pytest.approx(fall, abs=1e-13)


def test_non_monotonic_edge_is_timed_at_its_last_mid_crossing():
    # the rise stalls back below mid before it completes: one edge, timed at its last mid crossing
    t, v = wave([(0, 0), (1e-9, 0), (1.05e-9, 1.1), (1.1e-9, 0.7), (1.2e-9, 1.8), (2e-9, 1.8)])
    rise, fall, runt = measure.swings(t, v, 0.45, 1.35)
    assert rise == pytest.approx([1.1e-9 + 0.2e-9 / 1.1 * 0.1], abs=1e-13)
    assert len(runt) == 0


def test_garbled_input_fails():
    t, v = wave([(0, 0), (1e-9, 0), (1.1e-9, 1.8), (2e-9, 1.8)])
    with pytest.raises(ValueError):
        measure.swings(t, v, 1.35, 0.45)       # levels swapped
    with pytest.raises(ValueError):
        measure.swings(t, v[:-1], 0.45, 1.35)  # lengths differ
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError):
        measure.swings(t, bad, 0.45, 1.35)
    with pytest.raises(ValueError):
        measure.swings(t[::-1], v, 0.45, 1.35)  # time runs backwards


def test_ci_sweep_applies_the_coverage_rows_changes():
    # CI's one-pass sweep: 40 changes in each of the two runs (the coverage row asks for 80), every change
    # inside the 20 ns cycle, the full-range step in turn, and 0.5 ns points over the cycle's second half
    from sulvo.benches import dtc_step
    total = 0
    for run in dtc_step.RUNS:
        periods = dtc_step.short_schedule(run)
        changes = [p for p in periods if p is not None]
        total += len(changes)
        assert periods[0] is None and periods[-2:] == [None, None]
        assert all(0 <= tau < dtc_step.PERIOD for _, tau in changes)
        grid = sorted(tau for code, tau in changes[:30] if tau >= 10e-9)
        assert np.diff(grid) == pytest.approx([0.5e-9] * (len(grid) - 1), abs=1e-15)
        codes = [code for code, _ in changes[:30]]
        assert codes[:2] == [dtc_step.TOP, dtc_step.ZERO] and len(set(codes)) == 2
    assert total == 80


def fine_delays(weights, lsb=1.5e-12, t0=1.0e-9):
    """at(dc, df) of a DTC whose fine bit j adds weights[j] steps (tap 0 only)."""
    def at(dc, df):
        assert dc == 0
        return t0 + lsb * sum(w for j, w in enumerate(weights) if df >> j & 1)
    return at


def test_fine_weights_binary_bank_reads_zero():
    from sulvo.benches import dtc
    at = fine_delays([1, 2, 4, 8, 16, 32, 64])
    assert dtc.fine_weights(at)["fine_weight_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_fine_weights_swapped_bits_five_and_six_read_32_steps_either_way():
    from sulvo.benches import dtc
    # code 127 is unchanged by the swap, so the mean step stays; codes 32 and 64 read 64 and 32
    assert dtc.fine_weights(fine_delays([1, 2, 4, 8, 16, 64, 32]))["fine_weight_error_lsb"] == pytest.approx(32)
    # one weight 3 steps short, then the same at another bit and in the other sense: the worst is the largest
    # magnitude, whichever bit and sign (mean step from 127 moves with it: 124 over 127)
    short = dtc.fine_weights(fine_delays([1, 2, 4, 8, 16, 29, 64]))["fine_weight_error_lsb"]
    assert short == pytest.approx(32 - 29 * 127 / 124, abs=1e-9)
    long = dtc.fine_weights(fine_delays([1, 2, 4, 11, 16, 32, 64]))["fine_weight_error_lsb"]
    assert long == pytest.approx(11 * 127 / 130 - 8, abs=1e-9)


def test_fine_weights_missing_code_or_no_step_fails():
    from sulvo import spice
    from sulvo.benches import dtc
    with pytest.raises(spice.SimError):
        dtc.fine_weights(lambda dc, df: 1e-9)                 # every code the same delay: no step
    measured = {(0, 0): 1e-9, (0, 127): 1.2e-9}

    def at(dc, df):
        if (dc, df) not in measured:
            raise spice.SimError(f"code ({dc}, {df}) not measured")
        return measured[(dc, df)]
    with pytest.raises(spice.SimError):
        dtc.fine_weights(at)
