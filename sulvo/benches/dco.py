"""DCO bench: frequency over coarse and fine codes from two PWL-stepped transients run side by side.

Simulated: fine 0 at coarse 0, 511 and both sides of every carry (2^j - 1, 2^j); fine 255 at coarse 0, 128
and 511; a fine sweep through every fine carry at one band near 812.5 MHz. Computed: the other coarse codes
from the single-bit steps (additive), corrected by a quadratic fitted to every measured code (measured codes
keep their values); the fine range between measured bands by linear interpolation against period.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sulvo import measure, spice

COARSE_BITS = 9
FINE_BITS = 8
FINE_MAX = 2 ** FINE_BITS - 1
COARSE_MAX = 2 ** COARSE_BITS - 1
EDGE = 80e-12           # code-source edges, before the bench's driver inverter
STAGGER = 10e-12        # bit j's edges come j * 10 ps late: 17 coincident edges stall the time step
TMAX = 12e-12           # T/55 at fmax at tt (T/40 at ff_hot); periods average to ~0.02 ps
START = 12e-9           # ring start-up from the kick
SETTLE = 3e-9           # after a code change: the switches and the low coarse bits' drain bias
# when coarse bit j turns off, its drains start near 0 V and recover their mid-supply bias through
# 100 kOhm and 2^(j-1) cells of ~3.4 fF a node: tau = 1.4, 2.7, 5.4, 11, 22, 44 ns for j = 3..8.
# Until then the frequency reads low (1 % after a carry at 3 ns); wait ~4 tau.
SETTLE_BIT = {3: 6e-9, 4: 12e-9, 5: 22e-9, 6: 45e-9, 7: 90e-9, 8: 180e-9}
# a fine bit turning off kicks its drains ~0.2 V below vss (switch charge), recovering through 100 kOhm
# and 2^j units of ~2.9 fF: tau = 4.6, 9.3, 19, 37 ns for j = 4..7; wait ~3 tau
FINE_SETTLE_BIT = {3: 6e-9, 4: 12e-9, 5: 25e-9, 6: 50e-9, 7: 100e-9}
WINDOW = 5e-9           # measured part of a setting at coarse 0, stretched with the period (below)


def bits(value, count):
    return [(value >> j) & 1 for j in range(count)]


def schedule(codes):
    """Start and end of each setting's measured window, and the time each setting begins."""
    begins, windows = [], []
    t = 0.0
    previous = None
    for coarse, fine in codes:
        if previous is None:
            settle = START
        else:
            coarse_off, fine_off = previous[0] & ~coarse, previous[1] & ~fine
            settle = max([SETTLE] + [SETTLE_BIT.get(j, 0) for j in range(COARSE_BITS) if coarse_off >> j & 1]
                         + [FINE_SETTLE_BIT.get(j, 0) for j in range(FINE_BITS) if fine_off >> j & 1])
        window = WINDOW * (1 + 3 * coarse / COARSE_MAX)   # the period grows ~4x over the coarse range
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


def deck(codes, name):
    vdd = spice.vdd()
    begins, windows, stop = schedule(codes)
    pins = [f"c{j}" for j in range(COARSE_BITS)] + [f"f{j}" for j in range(FINE_BITS)]
    lines = [spice.preamble(),
             "vdd vdd 0 {vdd}",
             "vdco vdd_dco 0 {vdd}  $ the DCO's own supply, for its power",
             "* code driver: one inverter from each PWL source, so the block sees real edges",
             ".subckt code_driver a y vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             ".ends"]
    for j, pin in enumerate(pins):
        if pin.startswith("c"):
            levels = [1 - bits(c, COARSE_BITS)[j] for c, _ in codes]
        else:
            levels = [1 - bits(f, FINE_BITS)[j - COARSE_BITS] for _, f in codes]
        lines.append(f"vsrc_{pin} src_{pin} 0 PWL({pwl(begins, levels, stop, vdd, j * STAGGER)})")
        lines.append(f"xdrv_{pin} src_{pin} {pin} vdd 0 code_driver")
    lines += [f"xdco {' '.join(pins)} ckv vdd_dco 0 dco",
              "* next stages: the divider's first cell and the duty-cycle corrector, plus the wire between",
              "xload1 ckv 0 0 0 0 0 ck_div_out vdd 0 mmd",
              "xload2 ckv dcc_out 0 0 dcc_out vdd 0 dcc",  # select at /1 (s0 s1 = 0), sense tied to its own output as before
              "cw_ckv ckv 0 5f  $ ~25 um of met2 to both inputs at 0.2 fF/um",
              ".ic v(xdco.n1)=0",
              "* merge breakpoints closer than 1 ps: with the default a step at a code edge stalled at 1e-23 s",
              ".option minbreak=1e-12",
              f".tran {TMAX:.3g} {np.ceil(stop * 1e9) * 1e-9 + 0.5e-9:.9g} 0 {TMAX:.3g}",  # ends off the grid of edges
              ".control",
              "set wr_singlescale",
              "run",
              f"wrdata {name}.dat v(ckv) v(xdco.n3) i(vdco)",
              ".endc"]
    return "\n".join(lines), windows


def simulate(codes, name):
    """One transient over the codes; returns time, the waves (ckv, n3, i_vdco) and the measured windows."""
    body, windows = deck(codes, name)
    spice.run(name, body, minutes=40)  # loaded CI machine: twice the quiet run time and more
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


def frequencies(codes, name="dco_codes"):
    """Frequencies (Hz) of the DCO at each (coarse, fine) pair, in order, from one PWL-stepped transient."""
    codes = [(int(c), int(f)) for c, f in codes]
    for c, f in codes:
        if not (0 <= c <= COARSE_MAX and 0 <= f <= FINE_MAX):
            raise ValueError(f"code ({c}, {f}) out of range")
    t, w, windows = simulate(codes, name)
    return window_frequencies(t, w["n3"], windows)


def coarse_model(low):
    """Period (s) at fine 0 for all 512 coarse codes from {coarse: period} holding 0 and every 2^j.

    Additive in the bits, then a quadratic in that estimate, fitted to every measured code, takes out the
    ring's non-linear delay; measured codes keep their measured period. Returns the periods and the
    largest fit residue (s).
    """
    base = low[0]
    steps = np.array([low[2 ** j] - base for j in range(COARSE_BITS)])
    codes = np.arange(COARSE_MAX + 1)
    additive = np.array([bits(int(k), COARSE_BITS) for k in codes]) @ steps + base
    known = np.array(sorted(low))
    measured = np.array([low[k] for k in known])
    fit = np.polyfit(additive[known], measured, 2)
    model = np.polyval(fit, additive)
    residue = float(np.max(np.abs(model[known] - measured)))
    model[known] = measured
    return model, residue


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
FINE_BAND = {"tt": 130, "ss_cold": 36, "ff_hot": 200}    # coarse code near 812.5 MHz, from band runs


def band_settings():
    codes = []
    for k in BAND_CODES:                 # up the coarse codes, so few high bits turn off
        codes.append((k, 0))
        if k in SPAN_CODES:
            codes.append((k, FINE_MAX))
    return codes


def main():
    vdd = spice.vdd()
    band = FINE_BAND.get(spice.corner(), 150)
    bands = band_settings()
    fine = [(band, f) for f in FINE_CODES] + [(band, 0)]     # the repeat at the end gives the noise floor
    with ThreadPoolExecutor(2) as pool:                      # two transients at once: half the wall time
        band_run = pool.submit(simulate, bands, "dco_bands")
        fine_run = pool.submit(simulate, fine, "dco_fine")
        t, w, windows = band_run.result()
        tf, wf, windows_f = fine_run.result()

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
    ti, ii = t[inside], w["i_vdco"][inside]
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
