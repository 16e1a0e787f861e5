"""DCO bench: frequency over coarse and fine codes from PWL-stepped transients started by a supply ramp.

Simulated: fine 0 at coarse 0, 511 and both sides of every carry (2^j - 1, 2^j); fine 255 at coarse 0, 128,
511 and the lower code of each pair; a fine sweep through every fine carry at one band near 812.5 MHz; five
coarse codes about 812.5 MHz and about 500 MHz at fine 0, the lower four also at fine 255 (the coarse step
against the fine range); start-up at 511/255. Computed: the other coarse codes from per-bit weights and the
ring's curvature (a quartic in their sum) fitted to every measured code (measured codes keep their values); the
fine range between measured bands by linear interpolation against period.
Deck: benches/dco_codes.sp; the model bench starts its decks from one run's last point (warm start).
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from sulvo import measure, spice
from sulvo.characterise.dco import (CODE_500, COARSE_BITS, COARSE_MAX, FINE_BAND, FINE_MAX, RAMP, bits, deck,
                                    schedule, simulate, window_frequencies)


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


CURVATURE_ORDER = 4     # the ring's bow as a polynomial in the bank's sum to this power


def coarse_model(low):
    """Period (s) at fine 0 for all 512 coarse codes from {coarse: period} holding 0 and every 2^j.

    Each bit adds its own weight u_j to a sum u, and the period is T0 + u plus a polynomial in u from u^2 to
    u^CURVATURE_ORDER: the ring slows less per added fF as its load grows, so the single-bit steps from code 0 do
    not simply add, and over a 5:1 range the bow is no parabola (a quadratic left 6.1-7.9 ps of residue on the
    three-node ring, a quartic 0.2-0.5). The weights and the curvature are fitted to every measured code; measured
    codes keep their measured period. Returns the periods and the largest fit residue (s).
    """
    known = np.array(sorted(low))
    measured = np.array([low[k] for k in known]) * 1e12        # ps, for a well-scaled fit
    base = low[0] * 1e12
    span = max(measured) - base                               # the curvature terms in u / span, of order one
    table = np.array([bits(int(k), COARSE_BITS) for k in range(COARSE_MAX + 1)], float)
    powers = np.arange(2, CURVATURE_ORDER + 1)

    def period(p, rows):
        u = table[rows] @ p[:COARSE_BITS]
        return base + u + span * ((u[:, None] / span) ** powers @ p[COARSE_BITS:])

    start = [low[2 ** j] * 1e12 - base for j in range(COARSE_BITS)] + [0.0] * len(powers)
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


def periods_at(settings, f, fine):
    """{coarse: period (s)} at one fine code from a run's (coarse, fine) settings and their frequencies (Hz)."""
    if len(settings) != len(f):
        raise spice.SimError(f"{len(f)} frequencies for {len(settings)} settings")
    found = {}
    for (coarse, code), freq in zip(settings, f):
        if code == fine:
            if coarse in found:
                raise spice.SimError(f"coarse {coarse} at fine {fine} twice in one run")
            found[coarse] = 1 / freq
    return found


def step_over_fine_range(low, high, f_lo=500e6, f_hi=1000e6, allow_none=False):
    """Coarse step over the fine range, {c: (T(c+1, 0) - T(c, 0)) / (T(c, 255) - T(c, 0))}, for each pair c, c + 1
    measured at fine 0 whose band [f(c, 255), f(c, 0)] reaches into f_lo..f_hi (Hz), from {coarse: period at
    fine 0} and {coarse: period at fine 255} (s). One half puts c + 1 at fine 0 mid-way through c's fine range.
    allow_none: one run's pairs of several, which may all lie outside the range (the pooled set may not)."""
    for name, periods in (("fine 0", low), ("fine 255", high)):
        bad = sorted(k for k, period in periods.items() if not (np.isfinite(period) and period > 0))
        if bad:
            raise spice.SimError(f"{name} period not finite and positive at coarse {bad}")
    alone = sorted(set(high) - set(low))
    if alone:
        raise spice.SimError(f"fine 255 without fine 0 at coarse {alone}")
    span = {k: high[k] - low[k] for k in high}
    swapped = sorted(k for k in span if span[k] <= 0)
    if swapped:
        raise spice.SimError(f"fine 255 not slower than fine 0 at coarse {swapped}")
    ratios = {}
    for c in sorted(low):
        if c + 1 not in low:
            continue
        if c not in high:
            raise spice.SimError(f"coarse pair {c}, {c + 1} has no fine 255 period at {c}")
        if 1 / high[c] <= f_hi and 1 / low[c] >= f_lo:
            ratios[c] = (low[c + 1] - low[c]) / span[c]
    if not ratios and not allow_none:
        raise spice.SimError(f"no coarse pair of codes {sorted(low)} reaches into {f_lo / 1e6:g}-{f_hi / 1e6:g} MHz")
    return ratios


def farthest_from_half(ratios):
    """The lower code c of the pair whose ratio lies farthest from one half (the lowest code of equals)."""
    if not ratios:
        raise spice.SimError("no coarse pair judged")
    return max(sorted(ratios), key=lambda c: abs(ratios[c] - 0.5))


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
STARTUP_RUN = 50e-9     # the slowest code's own run after the ramp: 9 periods at ss_cold (192 MHz)
CLUSTER = 2             # coarse codes either side of a cluster's centre: four pairs of steps


def band_settings():
    codes = []
    for k in BAND_CODES:                 # up the coarse codes, so few high bits turn off
        codes.append((k, 0))
        if k in SPAN_CODES or k + 1 in BAND_CODES:   # the lower code of a pair: its fine range beside the step
            codes.append((k, FINE_MAX))
    return codes


def cluster_settings(centre):
    """Coarse codes centre - CLUSTER to centre + CLUSTER at fine 0, all but the top one also at fine 255; up the
    codes, fine 0 then fine 255 at each."""
    if not CLUSTER <= centre <= COARSE_MAX - CLUSTER:
        raise ValueError(f"cluster centre {centre} within {CLUSTER} codes of the coarse range's end")
    codes = []
    for k in range(centre - CLUSTER, centre + CLUSTER + 1):
        codes.append((k, 0))
        if k < centre + CLUSTER:
            codes.append((k, FINE_MAX))
    return codes


def fine_settings(band):
    # the repeat of (band, 0) closes the sweep and gives the noise floor; the cluster about the band follows
    return [(band, f) for f in FINE_CODES] + [(band, 0)] + cluster_settings(band)


def code_500():
    corner = spice.corner()
    if corner not in CODE_500:
        raise spice.SimError(f"no coarse code near 500 MHz for corner {corner} (CODE_500 has {', '.join(CODE_500)})")
    return CODE_500[corner]


def decks():
    """The four transients main() runs at this corner."""
    band = FINE_BAND.get(spice.corner(), 150)
    runs = [(band_settings(), "dco_bands", None), (fine_settings(band), "dco_fine", None),
            (cluster_settings(code_500()), "dco_500", None),
            ([(COARSE_MAX, FINE_MAX)], "dco_start_slowest", RAMP + STARTUP_RUN)]
    return [(name, deck(codes, name, until)[0]) for codes, name, until in runs]


def main():
    vdd = spice.vdd()
    band = FINE_BAND.get(spice.corner(), 150)
    bands = band_settings()
    fine = fine_settings(band)
    near_500 = cluster_settings(code_500())
    with ThreadPoolExecutor(2) as pool:            # two transients at once, the longest first: half the wall time
        band_run = pool.submit(simulate, bands, "dco_bands")
        fine_run = pool.submit(simulate, fine, "dco_fine")
        run_500 = pool.submit(simulate, near_500, "dco_500")
        slow_run = pool.submit(simulate, [(COARSE_MAX, FINE_MAX)], "dco_start_slowest", RAMP + STARTUP_RUN)
        t, w, windows = band_run.result()
        tf, wf, windows_f = fine_run.result()
        t5, w5, windows_5 = run_500.result()
        ts, ws, _ = slow_run.result()
    # start-up from the ramp: the band run opens at code 0/0 and the fine run at its band (mid codes) with
    # fine 0, each up to its first code change; the slowest code 511/255 has a run of its own
    first_change = schedule(bands)[0][1], schedule(fine)[0][1]
    startup = {"code0": startup_time(t[t < first_change[0]], w["ckv"][t < first_change[0]], vdd, RAMP),
               "mid": startup_time(tf[tf < first_change[1]], wf["ckv"][tf < first_change[1]], vdd, RAMP),
               "slowest": startup_time(ts, ws["ckv"], vdd, RAMP)}

    f_bands = window_frequencies(t, w["n3"], windows)
    low = periods_at(bands, f_bands, 0)
    high = periods_at(bands, f_bands, FINE_MAX)
    figures = band_figures(low, {k: high[k] for k in SPAN_CODES})   # fine range between bands from SPAN_CODES
    kt = np.array([(high[k] - low[k]) / FINE_MAX for k in SPAN_CODES])

    f_fine = window_frequencies(tf, wf["n3"], windows_f)
    period = 1 / f_fine
    sweep = len(FINE_CODES)                  # the sweep, then its repeat of (band, 0), then the cluster
    dnl, lsb = fine_dnl(FINE_CODES, period[:sweep])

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
    spice.figure("period_repeat_ps", abs(period[sweep] - period[0]) * 1e12)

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

    # coarse step over the fine range, each run's pairs from its own settings, pooled; a pair measured in two runs
    # keeps the ratio farther from one half. A run whose pairs all lie outside 500-1000 MHz adds none (its count is
    # printed); no pair at all stops the bench in farthest_from_half, last, after the other figures are out.
    f_500 = window_frequencies(t5, w5["n3"], windows_5)
    ratios = {}
    for name, settings, f in (("bands", bands, f_bands), ("812", fine[sweep + 1:], f_fine[sweep + 1:]),
                              ("500", near_500, f_500)):
        found = step_over_fine_range(periods_at(settings, f, 0), periods_at(settings, f, FINE_MAX), allow_none=True)
        spice.figure(f"step_fine_pairs_{name}", len(found))
        for c, ratio in found.items():
            if c not in ratios or abs(ratio - 0.5) > abs(ratios[c] - 0.5):
                ratios[c] = ratio
    worst = farthest_from_half(ratios)
    spice.figure("step_fine_ratio_worst", ratios[worst])
    spice.figure("step_fine_ratio_worst_code", worst)
    spice.figure("step_fine_ratio_min", min(ratios.values()))
    spice.figure("step_fine_ratio_max", max(ratios.values()))
    spice.figure("step_fine_pairs", len(ratios))
    for c in sorted(ratios):
        spice.figure(f"step_fine_ratio_c{c}", ratios[c])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"dco bench failed: {err}")
