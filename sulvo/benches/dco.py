"""DCO bench: frequency over coarse and fine codes from PWL-stepped transients started by a supply ramp.

Simulated: fine 0 at coarse 0, 511 and both sides of every carry (2^j - 1, 2^j); fine 255 at coarse 0, 128
and 511; a fine sweep through every fine carry at one band near 812.5 MHz; start-up at 511/255. Computed: the
other coarse codes from per-bit weights and the ring's curvature fitted to every measured code (measured codes
keep their values); the fine range between measured bands by linear interpolation against period.
Deck: benches/dco_codes.sp; the model bench starts its decks from one run's last point (warm start).
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from sulvo import measure, spice
from sulvo.characterise.dco import (COARSE_BITS, COARSE_MAX, FINE_BAND, FINE_MAX, RAMP, bits, deck, schedule,
                                    simulate, window_frequencies)


def startup_time(t, out, vdd, after):
    """Time (s) from `after` (the ramp's end) to the first rising edge of the output from which every cycle
    swings past 10 % and 90 % of vdd and lasts within 5 % of the run's last period. The output, not the ring:
    at ff_hot and 511/255 the heavy ring node swings only 19-80 % of vdd, and the buffer squares it."""
    edges = measure.crossings(t, out, vdd / 2, "rise")
    if len(edges) < 8:
        raise spice.SimError(f"ring did not start: {len(edges)} rising edges")
    periods = np.diff(edges)
    last = float(np.median(periods[-4:]))
    good = []
    for a, b, period in zip(edges[:-1], edges[1:], periods):
        inside = out[(t >= a) & (t <= b)]
        good.append(abs(period - last) <= 0.05 * last and inside.min() < 0.1 * vdd and inside.max() > 0.9 * vdd)
    good = np.array(good)
    if not good[-3:].all() or t[-1] - edges[-1] > 2 * last:
        raise spice.SimError("ring not oscillating steadily at the end of the start-up run")
    first = len(good) - np.argmin(good[::-1]) if not good.all() else 0   # first cycle of the final good run
    return max(0.0, float(edges[first] - after))


def coarse_model(low):
    """Period (s) at fine 0 for all 512 coarse codes from {coarse: period} holding 0 and every 2^j.

    Each bit adds its own weight u_j to a sum u, and the period is T0 + u + c u^2: the ring slows less per
    added fF as its load grows, so the single-bit steps from code 0 do not simply add. The weights and c are
    fitted to every measured code; measured codes keep their measured period. Returns the periods and the
    largest fit residue (s).
    """
    known = np.array(sorted(low))
    measured = np.array([low[k] for k in known]) * 1e12        # ps, for a well-scaled fit
    base = low[0] * 1e12
    table = np.array([bits(int(k), COARSE_BITS) for k in range(COARSE_MAX + 1)], float)

    def period(p, rows):
        u = table[rows] @ p[:COARSE_BITS]
        return base + u + p[COARSE_BITS] * u * u

    start = [low[2 ** j] * 1e12 - base for j in range(COARSE_BITS)] + [0.0]
    fit = least_squares(lambda p: period(p, known) - measured, start)
    if not fit.success:
        raise spice.SimError(f"coarse model fit failed: {fit.message}")
    model = period(fit.x, np.arange(COARSE_MAX + 1))
    residue = float(np.max(np.abs(model[known] - measured)))
    model[known] = measured
    return model * 1e-12, residue * 1e-12


def band_figures(low, high):
    """Band edges over all coarse codes from {coarse: period at fine 0} and {coarse: period at fine 255} (s)."""
    model_low, residue = coarse_model(low)
    known = np.array(sorted(high))
    span = np.array([high[k] - low[k] for k in known])
    span_all = np.interp(model_low, [low[k] for k in known], span)   # fine range against band period
    span_all[known] = span
    f_top = 1 / model_low                     # f(k, 0)
    f_bottom = 1 / (model_low + span_all)     # f(k, 255)
    overlap = (f_top[1:] - f_bottom[:-1]) / (f_top[:-1] - f_bottom[:-1]) * 100
    step = (f_top[:-1] - f_top[1:]) / f_top[:-1] * 100
    return {"overlap": overlap, "step": step, "residue": residue}


def wrong_sign(periods):
    """Codes k, with k and k + 1 both measured, where the period does not rise from k to k + 1."""
    return [k for k in sorted(periods) if k + 1 in periods and periods[k + 1] <= periods[k]]


def fine_dnl(codes, periods):
    """DNL (LSB) of each measured one-code step, against the mean LSB from code 0 to 255."""
    period = dict(zip(codes, periods))
    lsb = (period[FINE_MAX] - period[0]) / FINE_MAX
    return {c: (period[c + 1] - period[c]) / lsb - 1 for c in codes if c + 1 in period}, lsb


def edge_times(t, v, lo, hi, vdd):
    """Mean 10-90 % rise and fall times (s) of v between lo and hi."""
    inside = (t >= lo) & (t <= hi)
    t, v = t[inside], v[inside]
    result = []
    for edge in ("rise", "fall"):
        low_x = measure.crossings(t, v, 0.1 * vdd, edge)
        high_x = measure.crossings(t, v, 0.9 * vdd, edge)
        first, second = (low_x, high_x) if edge == "rise" else (high_x, low_x)
        pairs = [b - a for a in first for b in second[second > a][:1] if b - a < 1e-9]
        if not pairs:
            raise spice.SimError(f"no whole ckv {edge} edge between {lo:.4g} and {hi:.4g} s")
        result.append(float(np.mean(pairs)))
    return result


BAND_CODES = sorted({0, COARSE_MAX} | {2 ** j for j in range(COARSE_BITS)} |
                    {2 ** j - 1 for j in range(1, COARSE_BITS)})
SPAN_CODES = [0, 128, COARSE_MAX]      # also measured at fine 255 (each costs a 100 ns wait after)
FINE_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, FINE_MAX]
STARTUP_RUN = 50e-9     # the slowest code's own run after the ramp: 9 periods at ss_cold (194 MHz)


def band_settings():
    codes = []
    for k in BAND_CODES:                 # up the coarse codes, so few high bits turn off
        codes.append((k, 0))
        if k in SPAN_CODES:
            codes.append((k, FINE_MAX))
    return codes


def fine_settings(band):
    return [(band, f) for f in FINE_CODES] + [(band, 0)]     # the repeat at the end gives the noise floor


def decks():
    """The three transients main() runs at this corner."""
    band = FINE_BAND.get(spice.corner(), 150)
    runs = [(band_settings(), "dco_bands", None), (fine_settings(band), "dco_fine", None),
            ([(COARSE_MAX, FINE_MAX)], "dco_start_slowest", RAMP + STARTUP_RUN)]
    return [(name, deck(codes, name, until)[0]) for codes, name, until in runs]


def main():
    vdd = spice.vdd()
    band = FINE_BAND.get(spice.corner(), 150)
    bands = band_settings()
    fine = fine_settings(band)
    with ThreadPoolExecutor(2) as pool:                      # two transients at once: half the wall time
        band_run = pool.submit(simulate, bands, "dco_bands")
        fine_run = pool.submit(simulate, fine, "dco_fine")
        slow_run = pool.submit(simulate, [(COARSE_MAX, FINE_MAX)], "dco_start_slowest", RAMP + STARTUP_RUN)
        t, w, windows = band_run.result()
        tf, wf, windows_f = fine_run.result()
        ts, ws, _ = slow_run.result()
    # start-up from the ramp: the band run opens at code 0/0 and the fine run at its band (mid codes) with
    # fine 0, each up to its first code change; the slowest code 511/255 has a run of its own
    first_change = schedule(bands)[0][1], schedule(fine)[0][1]
    startup = {"code0": startup_time(t[t < first_change[0]], w["ckv"][t < first_change[0]], vdd, RAMP),
               "mid": startup_time(tf[tf < first_change[1]], wf["ckv"][tf < first_change[1]], vdd, RAMP),
               "slowest": startup_time(ts, ws["ckv"], vdd, RAMP)}

    f_bands = window_frequencies(t, w["n3"], windows)
    low = {k: 1 / f for (k, c), f in zip(bands, f_bands) if c == 0}
    high = {k: 1 / f for (k, c), f in zip(bands, f_bands) if c == FINE_MAX}
    figures = band_figures(low, high)
    kt = np.array([(high[k] - low[k]) / FINE_MAX for k in SPAN_CODES])

    f_fine = window_frequencies(tf, wf["n3"], windows_f)
    period = 1 / f_fine
    dnl, lsb = fine_dnl(FINE_CODES, period[:-1])

    spice.figure("fmax_mhz", 1e-6 / low[0])
    spice.figure("fmin_mhz", 1e-6 / high[COARSE_MAX])
    spice.figure("f_code0_mhz", 1e-6 / low[0])
    spice.figure("band_overlap_min_pct", float(np.min(figures["overlap"])))
    spice.figure("band_overlap_min_code", float(np.argmin(figures["overlap"])))
    spice.figure("coarse_step_max_pct", float(np.max(figures["step"])))
    spice.figure("coarse_step_max_code", float(np.argmax(figures["step"])))
    spice.figure("coarse_model_residue_ps", figures["residue"] * 1e12)
    measured_steps = {k: low[k + 1] - low[k] for k in sorted(low) if k + 1 in low}
    spice.figure("coarse_wrong_sign", len(wrong_sign(low)))
    spice.figure("coarse_steps_measured", len(measured_steps))
    spice.figure("coarse_step_min_ps", min(measured_steps.values()) * 1e12)
    spice.figure("coarse_step_min_code", min(measured_steps, key=measured_steps.get))
    for case, time in startup.items():
        spice.figure(f"startup_ns_{case}", time * 1e9)
    spice.figure("startup_ns_max", max(startup.values()) * 1e9)
    spice.figure("kt_ps_min", float(np.min(kt)) * 1e12)
    spice.figure("kt_ps_max", float(np.max(kt)) * 1e12)
    spice.figure("fine_band_code", band)
    spice.figure("fine_band_f0_mhz", f_fine[0] / 1e6)
    spice.figure("fine_band_f255_mhz", f_fine[len(FINE_CODES) - 1] / 1e6)
    spice.figure("fine_lsb_ppm", lsb * f_fine[0] * 1e6)
    spice.figure("fine_dnl_lsb", float(max(abs(v) for v in dnl.values())))
    spice.figure("period_repeat_ps", abs(period[-1] - period[0]) * 1e12)

    # power and ckv edges at the measured coarse code whose frequency is nearest 1 GHz, fine 0
    nearest = int(np.argmin([abs(f - 1e9) if c == 0 else np.inf for (k, c), f in zip(bands, f_bands)]))
    lo, hi = windows[nearest]
    inside = (t >= lo) & (t <= hi)
    ring_edges = measure.crossings(t[inside], w["n3"][inside], vdd / 2, "rise")
    whole = (t >= ring_edges[0]) & (t <= ring_edges[-1])   # whole periods: the window holds only 5
    ti, ii = t[whole], w["i_vdco"][whole]
    power = -vdd * np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(ti)) / (ti[-1] - ti[0])
    spice.figure("power_f_mhz", f_bands[nearest] / 1e6)
    spice.figure("power_mw", power * 1e3)
    rise, fall = edge_times(t, w["ckv"], lo, hi, vdd)
    spice.figure("ckv_rise_ps", rise * 1e12)
    spice.figure("ckv_fall_ps", fall * 1e12)
    spice.figure("ckv_duty_pct", measure.duty(t[inside], w["ckv"][inside], vdd / 2) * 100)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"dco bench failed: {err}")
