"""DTC bench: ckdiv_rt rise to ckfb rise over dc/df codes, one code a 50 MHz period in one transient, the BBPD
and DZD on ckfb. With --drawn (the drawn DTC's configuration, which holds the DTC alone) ckdiv_rt comes from the
retime flop as in the loop, and the flop and the detectors are their schematics, included here as the DTC's fixture.

delays(codes, name) is the entry point for the closed-loop bench's preset gains.
"""

import sys

import numpy as np

from sulvo import measure, spice

PERIOD = 20e-9
HIGH = 10e-9          # ckdiv high time
FIRST_EDGE = 5e-9     # first ckdiv_rt rise; it runs on the latch's power-up code and is not measured
CODE_AFTER = 5e-9     # codes change this long after each ckdiv_rt rise, while the latch is shut
TMAX = 400e-12        # idle steps; trtol=0.2 sets the edge steps (0.4-4.5 ps off a 5 ps-step run, mostly gain)
BITS = [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(7)]

# Every coarse carry from all-ones, fine weights around the major carry, mixed codes and repeats.
CODES = ([(dc, 0) for dc in (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 31)]
         + [(0, df) for df in (1, 2, 8, 32, 63, 64, 127)]
         + [(31, 127), (16, 64), (15, 127), (8, 33), (0, 0)])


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


def decks():
    """The deck main() runs at this corner (the drawn DTC's with --drawn, as main)."""
    return [("dtc_codes", _deck(CODES, "dtc_codes.dat", drawn="--drawn" in sys.argv))]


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


FINE_BITS = (1, 2, 8, 32, 64)   # the fine codes that CODES measures alone, at tap 0


def fine_weights(at):
    """Worst error of a fine bit's weight measured alone at tap 0, in the fine stage's mean step ((0, 127) over
    127): a bit that drives another's bank reads tens of steps off, which the map's binary weights do not learn."""
    step = (at(0, 127) - at(0, 0)) / 127
    if not step > 0:
        raise spice.SimError(f"fine stage's mean step {step * 1e12:.3f} ps is not positive")
    errors = [(at(0, df) - at(0, 0)) / step - df for df in FINE_BITS]
    return {"fine_weight_error_lsb": float(np.max(np.abs(errors)))}


def figures(codes, found):
    """Two-gain least-squares fit (taps, fine LSBs) and the figures derived from it."""
    codes = np.array(codes, float)
    fit = np.column_stack([np.ones(len(codes)), codes[:, 0], codes[:, 1]])
    (t0, tap, lsb), *_ = np.linalg.lstsq(fit, found, rcond=None)
    residual = found - fit @ np.array([t0, tap, lsb])

    def at(dc, df):
        picks = [d for (c, f), d in zip(codes.tolist(), found) if (c, f) == (dc, df)]
        if not picks:
            raise spice.SimError(f"code ({dc}, {df}) not measured")
        return float(np.mean(picks))

    span = found.max() - found.min()
    inl = np.abs(residual).max()
    return {**fine_weights(at),
            "range_ns": (at(31, 127) - at(0, 0)) * 1e9,
            "tap_ps": tap * 1e12,
            "fine_lsb_ps": lsb * 1e12,
            "fine_range_taps": (at(0, 127) - at(0, 0)) / tap,
            "inl_ps": inl * 1e12,
            "inl_pct": inl / span * 100,
            "t0_ns": at(0, 0) * 1e9}, residual


def main():
    found, power = _measure(CODES, "dtc_codes", drawn="--drawn" in sys.argv)
    values, residual = figures(CODES, found)
    for (dc, df), d, r in zip(CODES, found, residual):
        print(f"# dc={dc:2d} df={df:3d} delay={d * 1e12:8.2f} ps residual={r * 1e12:6.2f} ps")
    for key, value in values.items():
        spice.figure(key, value)
    spice.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    main()
