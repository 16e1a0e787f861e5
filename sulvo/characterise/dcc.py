"""The duty corrector's source and the duty and mean measures of its waves, shared by the DCC benches."""

import numpy as np

from sulvo import measure, spice

PERIOD = 1e-9
EDGE = 60e-12             # source edges, before the driver inverter
RAMP = 2e-9               # supply ramp from 0: a clean start (an .ic on vctl and filt stopped one mismatch run)


def source_values(duty_in):
    """Fields of a dcc deck's supplies and 1000 MHz source (benches/dcc_loop.sp, dcc_hold.sp, dcc_ratios.sp)."""
    return {"header": spice.env("SIGNOFF_HEADER"), "cells": spice.env("SIGNOFF_NETLIST"), "ramp": f"{RAMP:.4g}",
            "edge": EDGE, "high": f"{(1 - duty_in) * PERIOD - EDGE:.4g}", "period": PERIOD}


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
