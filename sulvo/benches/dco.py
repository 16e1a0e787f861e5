"""DCO bench: frequency over coarse and fine codes from PWL-stepped transients started by a supply ramp.

Simulated: fine 0 at coarse 0, 511 and both sides of every carry (2^j - 1, 2^j); fine 255 at coarse 0, 128
and 511; a fine sweep through every fine carry at one band near 812.5 MHz; start-up at 511/255. Computed: the
other coarse codes from per-bit weights and the ring's curvature fitted to every measured code (measured codes
keep their values); the fine range between measured bands by linear interpolation against period.
Deck: benches/dco_codes.sp; the model bench starts its decks from one run's last point (warm start).
"""

from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from sulvo import measure, spice

COARSE_BITS = 9
FINE_BITS = 8
FINE_MAX = 2 ** FINE_BITS - 1
COARSE_MAX = 2 ** COARSE_BITS - 1
EDGE = 80e-12           # code-source edges, before the bench's driver inverter
STAGGER = 10e-12        # bit j's edges come j * 10 ps late: 17 coincident edges stall the time step
TMAX = 12e-12           # T/57 at fmax at tt (T/47 at ff_hot); periods average to ~0.02 ps
# decks whose codes are all at coarse 64 or above (period >= 1.03 ns at tt, ~0.85 ns at ff_hot): the trap
# error goes as (step / period)^2, and 12 to 18 ps moved the last sign-off run's tt periods by 0.106 % at
# code 0 and 0.043 % at 63; 15 ps moved the spur bench's K_T decks by +0.02 % in period and +0.22 % (tt) and
# +0.35 % (ff_hot) in K_T, against +0.05 % from the windows alone
TMAX_SLOW = 15e-12
SLOW_CODE = 64
RAMP = 5e-9             # supply ramp: the ring starts from it, as on a chip (no .ic)
SETTLE = 3e-9           # after a code change: the switches and the low coarse bits' drain bias
# when coarse bit j turns off, its drains start near 0 V and recover their mid-supply bias through the
# bit's divider and drain resistor: tau = 11 ns for bit 3 and ~22 ns for bits 4-8 (the resistors shrink
# as the bit grows); wait ~2.7 tau
SETTLE_BIT = {3: 30e-9, 4: 60e-9, 5: 60e-9, 6: 60e-9, 7: 60e-9, 8: 60e-9}
START = RAMP + SETTLE_BIT[8]   # from power-up every drain recovers from 0 V
# a fine bit turning off kicks its drains ~0.2 V below vss (switch charge), recovering through its resistor
# to vss: tau = 5.7 ns for f4-f7 (the resistor shrinks as the bit grows); wait ~3 tau
FINE_SETTLE_BIT = {3: 8e-9, 4: 17e-9, 5: 17e-9, 6: 17e-9, 7: 17e-9}
# measured part of a setting: WINDOW_PERIODS periods of the code's estimated period, so the window_frequencies
# check (>= 4 rising edges) holds with the estimate 12 % fast; the 5 ns x (1 + 3c/511) windows held 6-9
# periods at tt and ff_hot but only 3.9 at ss_cold and 511. Shorter windows moved the last sign-off run's tt
# periods by <= 0.003 %: the settles, not the window, set the error.
WINDOW_PERIODS = 4.5
# warm start: a deck begins at the last point of a run from power-up (every node's voltage as .ic) instead of on
# the supply ramp, so the power-up and the drains' recovery from it are simulated once for many decks; its first
# code change comes WARM_LEAD in, once the restart's first steps have passed
WARM_LEAD = 0.5e-9
WARM_CODE = (0, 0)      # every bit off: any code is reached by turning bits on, with no drain to recover
Warm = namedtuple("Warm", "code time volts")   # the code held, the saved point's time (s), {node: V}
# period (s) at fine 0 at coarse 0 and 511, from the last sign-off run's band runs; between them linear in the
# code (the bank's bow puts code 255 ~4 % above the line); another corner needs its own row
PERIOD_0_511 = {"ss_cold": (926e-12, 5093e-12), "tt": (684e-12, 3152e-12), "ff_hot": (563e-12, 2180e-12)}


def bits(value, count):
    return [(value >> j) & 1 for j in range(count)]


def period_estimate(coarse):
    corner = spice.corner()
    if corner not in PERIOD_0_511:
        raise spice.SimError(f"no period estimate for corner {corner} (PERIOD_0_511 has {', '.join(PERIOD_0_511)})")
    fast, slow = PERIOD_0_511[corner]
    return fast + (slow - fast) * coarse / COARSE_MAX


def change_settle(previous, code):
    """Wait after a code change: SETTLE, or the longest drain recovery of a bit that turns off."""
    coarse_off, fine_off = previous[0] & ~code[0], previous[1] & ~code[1]
    return max([SETTLE] + [SETTLE_BIT.get(j, 0) for j in range(COARSE_BITS) if coarse_off >> j & 1]
               + [FINE_SETTLE_BIT.get(j, 0) for j in range(FINE_BITS) if fine_off >> j & 1])


def schedule(codes, after=None):
    """Start and end of each setting's measured window, and the time each setting begins. after: the code a warm
    start holds (the first setting then begins WARM_LEAD in and waits as after a code change); None: power-up."""
    begins, windows = [], []
    t = 0.0 if after is None else WARM_LEAD
    previous = after
    for coarse, fine in codes:
        settle = START if previous is None else change_settle(previous, (coarse, fine))
        period = period_estimate(coarse)
        # the window opens 1.5 periods after the change: the period the code edge falls in is a mixed one and
        # the next is 0.013 % short at 511 (tt), so the first one measured is the third
        settle, window = max(settle, 1.5 * period), WINDOW_PERIODS * period
        settle, window = round(settle * 1e11) * 1e-11, round(window * 1e11) * 1e-11   # edges on a 10 ps grid
        begins.append(t)
        windows.append((t + settle, t + settle + window))
        t += settle + window
        previous = (coarse, fine)
    return begins, windows, t


def pwl(begins, levels, stop, vdd, delay=0.0):
    """PWL text for one bench source: level changes at each setting's start (plus delay), EDGE long."""
    points = [f"0 {levels[0] * vdd:g}"]
    for t, previous, level in zip(begins[1:], levels[:-1], levels[1:]):
        if level != previous:
            start = round((t + delay) * 1e12)   # whole picoseconds: near-equal breakpoints stall the time step
            points.append(f"{start}p {previous * vdd:g} {start + round(EDGE * 1e12)}p {level * vdd:g}")
    points.append(f"{round(stop * 1e12) + 1000}p {levels[-1] * vdd:g}")  # past the end
    return " ".join(points)


def time_step(codes):
    """Largest time step for a deck over these codes: TMAX, or TMAX_SLOW where every coarse code is slow."""
    return TMAX_SLOW if min(c for c, _ in codes) >= SLOW_CODE else TMAX


def deck(codes, name, until=None, tmax=None, extra=(), probes=("v(ckv)", "v(xdco.n3)", "i(vdco)"), warm=None,
         save_state=False):
    """Deck over the codes from power-up, or from a warm start (warm: a Warm, the supply then steady); until (s)
    cuts it short (start-up runs). tmax: the largest time step (time_step(codes) if None), extra: more lines
    (stimuli of other benches), probes: the vectors written. save_state: the run writes every vector over its
    last steps ({name}.raw, ASCII) for warm_state instead of the probes."""
    vdd = spice.vdd()
    tmax = tmax or time_step(codes)
    begins, windows, stop = schedule(codes, None if warm is None else warm.code)
    stop = until or stop
    end = np.ceil(stop * 1e9) * 1e-9 + 0.5e-9     # the analysis' end, off the grid of code edges
    levels, starts = (codes, begins) if warm is None else ([warm.code] + list(codes), [0.0] + begins)
    pwls = {}
    for j in range(COARSE_BITS):
        pwls[f"c{j}"] = pwl(starts, [1 - bits(c, COARSE_BITS)[j] for c, _ in levels], stop, vdd, j * STAGGER)
    for j in range(FINE_BITS):
        pwls[f"f{j}"] = pwl(starts, [1 - bits(f, FINE_BITS)[j] for _, f in levels], stop, vdd,
                            (COARSE_BITS + j) * STAGGER)
    if warm is None:
        supply, initial = f"PWL(0 0 {RAMP * 1e9:g}n {vdd:g})", ""
    else:
        supply = f"{vdd:g}"
        initial = (f"* warm start: every node at {warm.time * 1e9:.4f} ns of a run from power-up at code {warm.code}\n"
                   + "".join(f".ic v({node})={volts:.9g}\n" for node, volts in warm.volts.items()))
    if save_state:
        tstart, output = f"{end - 4 * tmax:.9g}", f"set filetype=ascii\nwrite {name}.raw"
    else:
        tstart, output = "0", f"wrdata {name}.dat {' '.join(probes)}"
    body = spice.template("dco_codes", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          supply=supply, **pwls, extra="".join(f"{line}\n" for line in extra), initial=initial,
                          tmax=f"{tmax:.3g}", stop=f"{end:.9g}", tstart=tstart, output=output)
    return body, windows


def read_state(path):
    """Every node voltage at the last point of an ASCII raw file: {node: V}. Devices' internal nodes (named with
    '#') are left out: the .ic operating point solves them from the rest."""
    text = Path(path).read_text()
    head, found, values = text.partition("Values:\n")
    if not found or "Variables:\n" not in head:
        raise spice.SimError(f"{path}: not an ASCII raw file")
    rows = [line.split() for line in head.split("Variables:\n")[1].strip().splitlines()]
    numbers = values.split()
    count = len(rows)
    if count < 2 or rows[0][1] != "time" or len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise spice.SimError(f"{path}: {len(numbers)} values for {count} vectors")
    last = [float(x) for x in numbers[-count:]]
    volts = {}
    for (_, name, kind), value in zip(rows[1:], last[1:]):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            volts[name[2:-1]] = value
    if not volts or not all(np.isfinite(v) for v in volts.values()):
        raise spice.SimError(f"{path}: no finite node voltages")
    return last[0], volts


def warm_state(code, until, name, tmax=None, extra=()):
    """A run from power-up held at one code to until (s); returns its last point as a Warm for later decks."""
    body, _ = deck([code], name, until=until, tmax=tmax, extra=extra, save_state=True)
    spice.run(name, body)
    time, volts = read_state(spice.folder() / f"{name}.raw")
    return Warm(code, time, volts)


def simulate(codes, name, until=None, tmax=None, warm=None):
    """One transient over the codes; returns time, the waves (ckv, n3, i_vdco) and the measured windows."""
    body, windows = deck(codes, name, until, tmax=tmax, warm=warm)
    spice.run(name, body)
    t, w = spice.waves(spice.folder() / f"{name}.dat", ["ckv", "n3", "i_vdco"])
    return t, w, windows


def window_frequencies(t, ring, windows):
    """Mean frequency in each window, from the ring node's mid-supply crossings: its ~150 ps edges are
    resolved by the time step far better than ckv's, so the period averages hold to ~0.01 ps."""
    edges = measure.crossings(t, ring, spice.vdd() / 2, "rise")
    found = []
    for lo, hi in windows:
        inside = edges[(edges >= lo) & (edges <= hi)]
        if len(inside) < 4:
            raise spice.SimError(f"only {len(inside)} rising ckv edges between {lo:.4g} and {hi:.4g} s")
        found.append(measure.frequency(inside))
    return np.array(found)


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


def frequencies(codes, name="dco_codes", tmax=None, warm=None):
    """Frequencies (Hz) of the DCO at each (coarse, fine) pair, in order, from one PWL-stepped transient (from a
    warm start if warm is given; tmax: the time step, time_step(codes) if None)."""
    codes = [(int(c), int(f)) for c, f in codes]
    for c, f in codes:
        if not (0 <= c <= COARSE_MAX and 0 <= f <= FINE_MAX):
            raise ValueError(f"code ({c}, {f}) out of range")
    t, w, windows = simulate(codes, name, tmax=tmax, warm=warm)
    return window_frequencies(t, w["n3"], windows)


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
FINE_BAND = {"tt": 100, "ss_cold": 34, "ff_hot": 193}    # coarse code near 812.5 MHz, from band runs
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
