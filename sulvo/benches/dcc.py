"""Duty-cycle corrector bench: 1000 MHz at the row's input duty through dcc -> postdiv (/1) -> outbuf -> 200 fF,
sense = clk_out, run from a supply ramp (the corrector's power-up preset) until settled, 300 ns at most; the
uncorrected row's run holds it there."""

import os

import numpy as np

from sulvo import measure, spice

PERIOD = 1e-9
EDGE = 60e-12             # source edges, before the driver inverter
STOP = 300e-9             # from preset: the longest run, where one that has not settled ends
HOLD_STOP = 30e-9         # uncorrected run
FINAL_WINDOW = 50e-9      # duty_pct is the mean over the last 50 ns
SETTLE_BAND = 0.005       # settled once the 10-cycle mean duty stays within 0.5 % of the final duty
PRESET = 0.5              # the corrector's split MIMs start vctl and filt at vdd/2 on the supply ramp
RAMP = 2e-9               # supply ramp from 0: a clean start (an .ic on vctl and filt stopped one mismatch run)
RAW_DUTIES = (0.4, 0.6)   # the uncorrected row has no input duty of its own: its run takes both
LOOP_STEP = 20e-12        # closed run's max step, T/50 (the reason beside the deck's .tran)
# Settled: clk_out's mean level over each of the last SETTLE_BLOCKS blocks of 10 periods lies within SETTLE_SPREAD
# of vdd of the others, tested inside the transient every 10 periods from FIRST_CHECK on; the run ends there. Its
# final window is then the last 50 of those 60 periods. A run that never meets it runs to STOP and is judged there as
# before (SETTLE_BAND), so no run passes that would have failed at full length. The mean level follows the duty
# one for one (the edges do not move with vctl); a run ended by it reads its duty within about 0.08 % of the
# value at full length (the corrector's notes, "Runs that end once settled").
BLOCK = 10 * PERIOD
SETTLE_BLOCKS = 6
SETTLE_SPREAD = 0.0007
FIRST_CHECK = 100 * PERIOD


def input_duty():
    """The row's input duty, or None in the run of the uncorrected row (which sets none)."""
    value = os.environ.get("SIGNOFF_DUTY_IN")
    if not value:
        return None
    value = float(value)
    if not 0.3 <= value <= 0.7:
        raise spice.SimError(f"SIGNOFF_DUTY_IN = {value} is outside 0.3-0.7")
    return value


def source_values(duty_in):
    """Fields of a dcc deck's supplies and 1000 MHz source (benches/dcc_loop.sp, dcc_hold.sp, dcc_ratios.sp)."""
    return {"header": spice.env("SIGNOFF_HEADER"), "cells": spice.env("SIGNOFF_NETLIST"), "ramp": f"{RAMP:.4g}",
            "edge": EDGE, "high": f"{(1 - duty_in) * PERIOD - EDGE:.4g}", "period": PERIOD}


def settle_values(first, stop):
    """Fields of the settled test in a deck's control section (benches/dcc_loop.sp, dcc_ratios.sp)."""
    return {"first": f"{first:.6g}", "block": f"{BLOCK:.6g}", "blocks": SETTLE_BLOCKS,
            "band": f"{SETTLE_SPREAD * spice.vdd():.6g}", "stop": f"{stop:.6g}"}


def deck(duty_in, stop, out_file, hold=False, max_step=5e-12):
    """benches/dcc_loop.sp (the corrector closed, ending once settled) or, with hold, benches/dcc_hold.sp."""
    if hold:
        return spice.template("dcc_hold", **source_values(duty_in), stop=stop, max_step=max_step, wave=out_file)
    return spice.template("dcc_loop", **source_values(duty_in), **settle_values(FIRST_CHECK, stop),
                          max_step=max_step, wave=out_file)


def decks():
    """The decks main() runs at this corner: the row's input duty (SIGNOFF_DUTY_IN) closed, or both held."""
    duty_in = input_duty()
    if duty_in is not None:
        return [("dcc_loop", deck(duty_in, STOP, "dcc_loop.dat", max_step=LOOP_STEP))]
    names = [f"dcc_hold_in{round(100 * duty)}" for duty in RAW_DUTIES]
    return [(name, deck(duty, HOLD_STOP, f"{name}.dat", hold=True)) for name, duty in zip(names, RAW_DUTIES)]


NAMES = ["ckv", "clk_out", "vctl", "i_dcc", "i_pd", "i_ob"]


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


def corrected(duty_in):
    """Closed corrector from its preset until settled: final duty at clk_out, settling time, final vctl, block
    powers, each over the last 50 ns of the run."""
    log = spice.run("dcc_loop", deck(duty_in, STOP, "dcc_loop.dat", max_step=LOOP_STEP))
    t, w = spice.waves(spice.folder() / "dcc_loop.dat", NAMES)
    vdd = spice.vdd()
    end = run_end(log, t, w["clk_out"], STOP)
    keep = t <= end
    t, w = t[keep], {name: value[keep] for name, value in w.items()}
    starts, duties = cycle_duty(t, w["clk_out"], vdd / 2)
    tail_start = end - FINAL_WINDOW
    tail = t >= tail_start
    try:  # one clk_out period per ckv period: a half-rate clk_out of dropped pulses reads near 50 % too
        duty = measure.duty_per_reference(t[tail], w["clk_out"][tail], w["ckv"][tail], vdd / 2)
    except ValueError as err:
        raise spice.SimError(f"clk_out over the last {FINAL_WINDOW * 1e9:.0f} ns: {err}") from None
    final = duties[starts >= tail_start]
    if len(final) < 40:
        raise spice.SimError("fewer than 40 periods in the final window")
    smooth = np.convolve(duties, np.ones(10) / 10, mode="valid")
    smooth_t = starts[9:]
    outside = np.nonzero(np.abs(smooth - duty) > SETTLE_BAND)[0]
    settle = float(smooth_t[outside[-1]]) if len(outside) else float(smooth_t[0])
    if settle > end - FINAL_WINDOW:
        raise spice.SimError(f"duty still moving at {settle * 1e9:.0f} ns, inside the final window")
    ckv = w["ckv"][tail]
    return {
        "duty_pct": 100 * duty,
        "settle_ns": 1e9 * settle,
        "run_ns": 1e9 * end,
        "duty_ripple_pct": 100 * float(np.std(final)),
        "duty_in_pct": 100 * measure.duty(t[tail], ckv, vdd / 2),
        "vctl_v": time_mean(t, w["vctl"], tail_start, end),
        "dcc_mw": -1e3 * vdd * time_mean(t, w["i_dcc"], tail_start, end),
        "postdiv_div1_mw": -1e3 * vdd * time_mean(t, w["i_pd"], tail_start, end),
        "outbuf_mw": -1e3 * vdd * time_mean(t, w["i_ob"], tail_start, end),
    }


def uncorrected(duty_in):
    """Same chain with the corrector's input held at vdd/2, so vctl stays at its preset: duty over 10-30 ns."""
    name = f"dcc_hold_in{round(100 * duty_in)}"
    spice.run(name, deck(duty_in, HOLD_STOP, f"{name}.dat", hold=True))  # T/200
    t, w = spice.waves(spice.folder() / f"{name}.dat", NAMES)
    vdd = spice.vdd()
    sel = t >= 10e-9
    try:
        raw = measure.duty_per_reference(t[sel], w["clk_out"][sel], w["ckv"][sel], vdd / 2)
    except ValueError as err:
        raise spice.SimError(f"clk_out with the corrector held, 10-30 ns: {err}") from None
    # vctl carries the skew stage's 1 GHz kick-back: judge its 5 ns means, from the ramp's end, against the preset
    means = [time_mean(t, w["vctl"], a, a + 5e-9) for a in np.arange(5e-9, HOLD_STOP - 1e-12, 5e-9)]
    drift = np.max(np.abs(np.array(means) - PRESET * vdd))
    return {"duty_raw_pct": 100 * raw, "raw_vctl_drift_mv": 1e3 * float(drift)}


def main():
    spice.env("SIGNOFF_DIR")
    duty_in = input_duty()
    if duty_in is not None:   # the duty_cycle row: one input duty, with mismatch
        for name, value in corrected(duty_in).items():
            spice.figure(name, value)
        return
    for duty in RAW_DUTIES:   # the uncorrected row: both input duties, nominal devices
        for name, value in uncorrected(duty).items():
            spice.figure(name, value)
            spice.figure(f"{name}_in{round(100 * duty)}", value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"dcc bench: {err}")
