"""The duty corrector's source, the duty and mean measures of its waves, and the settled test that ends its closed
runs, shared by the DCC benches."""

import numpy as np

from sulvo import measure, spice

PERIOD = 1e-9
EDGE = 60e-12             # source edges, before the driver inverter
RAMP = 2e-9               # supply ramp from 0: a clean start (an .ic on vctl and filt stopped one mismatch run)
# Settled: clk_out's mean level over each of the last SETTLE_BLOCKS blocks of 10 periods lies within SETTLE_SPREAD
# of vdd of the others, tested inside the transient every 10 periods from FIRST_CHECK on; the run ends there. Its
# final window is then the last 50 of those 60 periods. A run that never meets it runs to its stop time and is judged
# there as before, so no run passes that would have failed at full length. The mean level follows the duty
# one for one (the edges do not move with vctl); a run ended by it reads its duty within about 0.08 % of the
# value at full length (the corrector's notes, "Runs that end once settled").
BLOCK = 10 * PERIOD
SETTLE_BLOCKS = 6
SETTLE_SPREAD = 0.0007
FIRST_CHECK = 100 * PERIOD


def source_values(duty_in):
    """Fields of a dcc deck's supplies and 1000 MHz source (benches/dcc_loop.sp, dcc_hold.sp, dcc_ratios.sp)."""
    return {"header": spice.env("SIGNOFF_HEADER"), "cells": spice.env("SIGNOFF_NETLIST"), "ramp": f"{RAMP:.4g}",
            "edge": EDGE, "high": f"{(1 - duty_in) * PERIOD - EDGE:.4g}", "period": PERIOD}


def settle_values(first, stop):
    """Fields of the settled test in a deck's control section (benches/dcc_loop.sp, dcc_ratios.sp)."""
    return {"first": f"{first:.6g}", "block": f"{BLOCK:.6g}", "blocks": SETTLE_BLOCKS,
            "band": f"{SETTLE_SPREAD * spice.vdd():.6g}", "stop": f"{stop:.6g}"}


def cycle_duty(t, v, level):
    """Duty of each whole period (rising edge to rising edge) and the period's start time."""
    rise = measure.crossings(t, v, level, "rise")
    fall = measure.crossings(t, v, level, "fall")
    if len(rise) < 12:
        raise spice.SimError(f"only {len(rise)} rising edges at clk_out")
    starts, duties = [], []
    for a, b in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > a) & (fall < b)]
        if len(inside) != 1:
            raise spice.SimError(f"not one falling edge between rising edges at {a * 1e9:.2f} ns")
        starts.append(a)
        duties.append((inside[0] - a) / (b - a))
    return np.array(starts), np.array(duties)


def time_mean(t, v, start, stop):
    """Mean over [start, stop] weighted by time: the solver's steps crowd at the edges."""
    sel = (t >= start) & (t <= stop)
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def level_spread(t, v, end, vdd):
    """Highest less lowest mean of v over the SETTLE_BLOCKS blocks of BLOCK before end, as a share of vdd (the
    deck's settled test: meas integ over each block, interpolated at its edges, over the block's length)."""
    if len(t) != len(v) or len(t) < 2 or not np.all(np.diff(t) > 0):
        raise spice.SimError("level_spread: times and values garbled")
    if end - SETTLE_BLOCKS * BLOCK < t[0] - 1e-15 or end > t[-1] + 1e-15:
        raise spice.SimError(f"level_spread: {end * 1e9:.1f} ns and its {SETTLE_BLOCKS} blocks are not all in the wave")
    means = []
    for k in range(SETTLE_BLOCKS):
        a, b = end - (k + 1) * BLOCK, end - k * BLOCK
        inside = (t > a) & (t < b)
        times = np.r_[a, t[inside], b]
        values = np.r_[np.interp(a, t, v), v[inside], np.interp(b, t, v)]
        means.append(np.trapezoid(values, times) / BLOCK)
    return float((max(means) - min(means)) / vdd)


def run_end(log, t, v, stop):
    """Where the run's figures end: the time the deck found it settled (checked again on the waves), or stop."""
    settled = spice.measure(log, "settled_at")
    if settled is None:
        if t[-1] < stop * (1 - 1e-9):
            raise spice.SimError(f"the wave ends at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.0f} ns, and not settled")
        return stop
    if not (t[-1] >= settled and t[-1] - settled < BLOCK):
        raise spice.SimError(f"settled at {settled * 1e9:.1f} ns but the wave ends at {t[-1] * 1e9:.1f} ns")
    spread = level_spread(t, v, settled, spice.vdd())
    if spread > 1.05 * SETTLE_SPREAD:  # the same test as the deck's, on the written waves
        raise spice.SimError(f"settled at {settled * 1e9:.1f} ns in the deck, but clk_out's block means spread "
                             f"{100 * spread:.3f} % of vdd there")
    return settled
