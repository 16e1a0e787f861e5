"""The DTC's delay from ckdiv_rt's rise to ckfb's rise at (dc, df) codes, one code a 50 MHz period in one
transient: the DTC bench's run and the loop, model and spur benches' DTC gains and tables."""

import numpy as np

from sulvo import measure, spice

PERIOD = 20e-9
HIGH = 10e-9          # ckdiv high time
FIRST_EDGE = 5e-9     # first ckdiv_rt rise; it runs on the latch's power-up code and is not measured
CODE_AFTER = 5e-9     # codes change this long after each ckdiv_rt rise, while the latch is shut
TMAX = 400e-12        # idle steps; trtol=0.2 sets the edge steps (0.4-4.5 ps off a 5 ps-step run, mostly gain)
BITS = [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(7)]


def _pwl(levels, vdd):
    """Inverted PWL for one bit (the bench driver inverts): level m holds from edge m + CODE_AFTER."""
    rise = 100e-12
    points = [(0.0, levels[0])]
    for m in range(1, len(levels)):
        if levels[m] != levels[m - 1]:
            t = FIRST_EDGE + m * PERIOD + CODE_AFTER
            points += [(t, levels[m - 1]), (t + rise, levels[m])]
    return " ".join(f"{t:.4e} {vdd * (1 - v):g}" for t, v in points)


def _ckv(vdd, n):
    """ckv of the drawn DTC's deck, inverted by its driver: one 1 ns pulse 0.85 ns after each ckdiv edge, held
    low between (the flop's qb floats for under 10 ns; a running ckv would cost ~2.5x the run time)."""
    edge = 50e-12
    ckv = [(0.0, vdd)]  # inverted by its driver: vdd = low
    for k in range(n + 1):
        for s in (FIRST_EDGE - 0.15e-9 + k * PERIOD, FIRST_EDGE - 0.15e-9 + k * PERIOD + HIGH):
            ckv += [(s - edge / 2, vdd), (s + edge / 2, 0), (s + 1e-9 - edge / 2, 0), (s + 1e-9 + edge / 2, vdd)]
    return " ".join(f"{t:.5e} {v:g}" for t, v in ckv)


def code_levels(codes, bit):
    """Level of one code bit in each period."""
    index = int(bit[2:])
    return [((dc if bit.startswith("dc") else df) >> index) & 1 for dc, df in codes]


def _deck(codes, wave, drawn=False):
    """benches/dtc_codes.sp (ckdiv_rt from an inverter) or, for the drawn DTC, benches/dtc_codes_retimed.sp."""
    vdd = spice.vdd()
    n = len(codes)
    values = {"header": spice.env("SIGNOFF_HEADER"), "cells": spice.env("SIGNOFF_NETLIST"), "vdd": vdd,
              "high": f"{HIGH:.4e}", "period": f"{PERIOD:.4e}", "ref_delay": f"{FIRST_EDGE + 15e-9:.4e}",
              "stop": f"{FIRST_EDGE + n * PERIOD + 8e-9:.4e}", "max_step": f"{TMAX:.1e}", "wave": wave}
    values |= {bit: _pwl(code_levels(codes, bit), vdd) for bit in BITS}
    if drawn:
        values |= {"root": spice.ROOT, "ckdiv_delay": f"{FIRST_EDGE - 1.0e-9:.4e}", "ckv": _ckv(vdd, n)}
        return spice.template("dtc_codes_retimed", **values)
    return spice.template("dtc_codes", **values, ck_delay=f"{FIRST_EDGE - 30e-12:.4e}")


def _measure(codes, name, drawn=False):
    wave = f"{name}.dat"
    spice.run(name, _deck(codes, wave, drawn))
    t, v = spice.waves(spice.folder() / wave, ["ckdiv_rt", "ckfb", "idtc"])
    half = spice.vdd() / 2
    rise_in = measure.crossings(t, v["ckdiv_rt"], half, "rise")
    rise_out = measure.crossings(t, v["ckfb"], half, "rise")
    if len(rise_in) != len(codes) + 1:
        raise spice.SimError(f"{name}: {len(rise_in)} ckdiv_rt edges, expected {len(codes) + 1}")
    found = []
    for j in range(1, len(rise_in)):
        out = rise_out[(rise_out > rise_in[j]) & (rise_out < rise_in[j] + PERIOD)]
        if len(out) != 1:
            raise spice.SimError(f"{name}: {len(out)} ckfb rises after ckdiv_rt edge {j} (code {codes[j - 1]})")
        found.append(out[0] - rise_in[j])
    if len(rise_out) != len(rise_in):
        raise spice.SimError(f"{name}: {len(rise_out)} ckfb rises for {len(rise_in)} ckdiv_rt rises (a runt edge)")
    # supply power over whole periods, from the first measured edge
    window = (t >= rise_in[1]) & (t < rise_in[-1])
    tw = t[window]
    power = -spice.vdd() * np.trapezoid(v["idtc"][window], tw) / (tw[-1] - tw[0])
    return np.array(found), power


def delays(codes, name="dtc_codes"):
    """Delay (s) from ckdiv_rt's rise to ckfb's rise for each (dc, df) pair, one PWL-stepped transient."""
    codes = [(int(dc), int(df)) for dc, df in codes]
    for dc, df in codes:
        if not (0 <= dc < 32 and 0 <= df < 128):
            raise ValueError(f"code ({dc}, {df}) out of range")
    return _measure(codes, name)[0]
