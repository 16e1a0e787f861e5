"""Corrector at post-divider ratios 2, 4, 8: the dcc bench's chain started at each ratio from its supply ramp and a
known-good charge, then switched to /1; vctl drift, duty at the post-divider's input, ratio, and clk_out duty once
settled at /1."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sulvo import measure, spice
from sulvo.benches import dcc as dcc_bench
from sulvo.characterise import dcc

PERIOD = dcc.PERIOD
RATIOS = {2: (0, 1), 4: (1, 0), 8: (1, 1)}   # ratio: (s1, s0)
DUTIES = (0.4, 0.6)
# 10 us at the ratio took 72 min at tt (six runs, two at once); 1.2 us at tt gave the 10 us run's figures to
# within 0.1 mV and 0.05 %. The ratio-checked row's 1500 periods are counted from RATIO_FROM, and /2 gives the most
# a ns: 1.27 us at /2 and 0.4 us at /4 and /8 count 1529-1530 in all (0.9 us at each counted 1534), and leave
# 300 ns at /4 and /8 past vctl's reference. SIGNOFF_DIV_RUN_US sets one longer run for every ratio.
DIV_RUNS = {2: 1.27e-6, 4: 0.4e-6, 8: 0.4e-6}
SETTLED = 100e-9         # duty is judged from here: the corrector starts near settled (START_VCTL), and the ramp's
                         # transient is over by then
RATIO_FROM = 20e-9       # the ratio is checked from here, through the corrector's settling: clk_out's short
                         # spans of the divider's start from the supply ramp all began before 10 ns (every corner
                         # in a clean-clone CI run)
# At /N the loop runs at half gain (filt averages clk_out and out): vctl's last mV settle with 130 ns (tt) to
# 280 ns (ff_hot, 40 % input), so each case starts from a known-good charge on the integrator at the nominal
# devices' settled vctl there: the 100 ns means at 500-900 ns of 0.9 us runs from the preset (the corrector's
# notes), ff_hot at 40 % extrapolated (each 100 ns step about 0.7 of the last); the charge is aimed below by LIFT.
START_VCTL = {
    ("tt", 2, 0.4): 1.1425, ("tt", 2, 0.6): 0.7808, ("tt", 4, 0.4): 1.1405, ("tt", 4, 0.6): 0.7781,
    ("tt", 8, 0.4): 1.1259, ("tt", 8, 0.6): 0.7728,
    ("ss_cold", 2, 0.4): 0.9275, ("ss_cold", 2, 0.6): 0.7367, ("ss_cold", 4, 0.4): 0.9325,
    ("ss_cold", 4, 0.6): 0.7467, ("ss_cold", 8, 0.4): 0.9335, ("ss_cold", 8, 0.6): 0.7483,
    ("ff_hot", 2, 0.4): 1.4214, ("ff_hot", 2, 0.6): 0.7073, ("ff_hot", 4, 0.4): 1.4038,
    ("ff_hot", 4, 0.6): 0.7014, ("ff_hot", 8, 0.4): 1.3689, ("ff_hot", 8, 0.6): 0.7043}
# V that the ramp and the first 24 ns lift vctl above the charge plus vdd/2 (24 ns runs of each case's deck, sign-off
# .spiceinit): aimed this much below, vctl lands within 1.5 mV of START_VCTL (ss_cold 1.4-3.7 mV under)
LIFT = {
    ("tt", 2, 0.4): 0.0042, ("tt", 2, 0.6): -0.0030, ("tt", 4, 0.4): 0.0067,
    ("tt", 4, 0.6): -0.0001, ("tt", 8, 0.4): 0.0125, ("tt", 8, 0.6): 0.0049,
    ("ss_cold", 2, 0.4): -0.0089, ("ss_cold", 2, 0.6): -0.0090, ("ss_cold", 4, 0.4): -0.0090,
    ("ss_cold", 4, 0.6): -0.0091, ("ss_cold", 8, 0.4): -0.0062, ("ss_cold", 8, 0.6): -0.0060,
    ("ff_hot", 2, 0.4): 0.0368, ("ff_hot", 2, 0.6): 0.0026, ("ff_hot", 4, 0.4): 0.0392,
    ("ff_hot", 4, 0.6): 0.0061, ("ff_hot", 8, 0.4): 0.0446, ("ff_hot", 8, 0.6): 0.0117}
# vctl's reference is its 8 ns mean at 100 ns; the excursion is the worst 8 ns mean from there to the switch.
VCTL_REFERENCE = 100e-9
RETURN = 300e-9          # longest /1 run after the switch, where a return that has not settled ends
FINAL_WINDOW = 50e-9     # duty_return_pct: clk_out duty over the last 50 ns of the /1 run
SETTLE_FROM = 100 * PERIOD  # the return's settled test (dcc.level_spread) from 100 periods after the switch on
MEAN_WINDOW = 8e-9       # vctl carries kick-back at 1 GHz and filt ripple at clk_out's rate: 8 ns is a whole
                         # number of periods at every ratio
SELECT_EDGE = 100e-12
LATCH_DELAY = 10e-9      # the post-divider takes its select within 8 input periods
TOLERANCE = 0.1          # a clk_out period counts as right within 0.1 input period of ratio * T


def ratios():
    """Ratios to run: all of them, or those in SIGNOFF_DIV_RATIOS (a long run takes one ratio at a time)."""
    value = os.environ.get("SIGNOFF_DIV_RATIOS")
    if not value:
        return list(RATIOS)
    chosen = [int(x) for x in value.split(",")]
    if not chosen or any(r not in RATIOS for r in chosen):
        raise spice.SimError(f"SIGNOFF_DIV_RATIOS = {value}: ratios are 2, 4, 8")
    return chosen


def div_run(ratio):
    value = os.environ.get("SIGNOFF_DIV_RUN_US")
    length = float(value) * 1e-6 if value else DIV_RUNS[ratio]
    if not length >= VCTL_REFERENCE + 100e-9:
        raise spice.SimError(f"run at the ratio of {length * 1e9:.0f} ns leaves under 100 ns past the vctl reference")
    return length


def select_source(name, level_div, t_switch):
    """Select bit from a PWL through a transistor inverter (the PWL carries the complement): the ratio's
    level from the start, 0 (/1) after t_switch."""
    t0 = t_switch + 0.37e-9  # off the input edges
    points = f"0 {{{1 - level_div}*vdd}} {t0:.6g} {{{1 - level_div}*vdd}} {t0 + SELECT_EDGE:.6g} {{vdd}}"
    return "\n".join([
        f"vsel_{name} sel_{name}_b 0 pwl({points})",
        f"xsel_{name}_p {name} sel_{name}_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xsel_{name}_n {name} sel_{name}_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
    ])


def start_line(ratio, duty_in):
    """The case's known-good charge at 0 V supplies (the dcc bench's start_line, aimed below by the ramp's lift)."""
    key = (spice.corner(), ratio, round(duty_in, 3))
    if key[0] not in dcc_bench.KNOWN_CORNERS or key not in START_VCTL:
        raise spice.SimError(f"no start of the divided-ratio case known at {key}")
    return dcc_bench.start_line(START_VCTL[key], spice.vdd(), LIFT[key], reference=True)


def deck(ratio, duty_in, t_switch, stop, out_file):
    """benches/dcc_ratios.sp at one ratio and input duty, switched to /1 at t_switch."""
    s1, s0 = RATIOS[ratio]
    t0 = t_switch + 0.37e-9  # off the input edges
    return spice.template("dcc_ratios", **dcc.source_values(duty_in), s1_b=1 - s1, s0_b=1 - s0,
                          start=start_line(ratio, duty_in),
                          select=f"{t0:.6g}", select_end=f"{t0 + SELECT_EDGE:.6g}",
                          **dcc.settle_values(t_switch + SETTLE_FROM, stop), wave=out_file)


def case_name(ratio, duty_in):
    return f"dcc_div{ratio}_in{round(100 * duty_in)}"


def decks():
    """The decks main() runs at this corner (SIGNOFF_DIV_RATIOS and SIGNOFF_DIV_RUN_US as main)."""
    return [(case_name(ratio, duty_in), deck(ratio, duty_in, div_run(ratio), div_run(ratio) + RETURN,
                                             f"{case_name(ratio, duty_in)}.dat"))
            for ratio in ratios() for duty_in in DUTIES]


def window_duty(t, v, start, stop, what):
    sel = (t >= start) & (t <= stop)
    try:
        return measure.duty(t[sel], v[sel], spice.vdd() / 2)
    except ValueError as err:
        raise spice.SimError(f"{what}, {start * 1e9:.0f}-{stop * 1e9:.0f} ns: {err}") from None


def means(t, v, start, stop):
    starts = np.arange(start, stop - MEAN_WINDOW + 1e-12, MEAN_WINDOW)
    return np.array([dcc.time_mean(t, v, a, a + MEAN_WINDOW) for a in starts])


def one_case(ratio, duty_in):
    t_switch = div_run(ratio)
    stop = t_switch + RETURN
    name = case_name(ratio, duty_in)
    log = spice.run(name, deck(ratio, duty_in, t_switch, stop, f"{name}.dat"))
    t, w = spice.waves(spice.folder() / f"{name}.dat", ["ckv", "dcc_out", "clk_out", "vctl"])
    tag = f"div{ratio}_in{round(100 * duty_in)}"
    try:
        stop = dcc.run_end(log, t, w["clk_out"], stop)   # the return settled, or the longest /1 run
    except spice.SimError as err:
        raise spice.SimError(f"{tag}: {err}") from None
    keep = t <= stop
    t, w = t[keep], {key: value[keep] for key, value in w.items()}

    # vctl during /N against its settled value; and its move on the return to /1
    run_means = means(t, w["vctl"], VCTL_REFERENCE, t_switch)
    excursion = np.max(np.abs(run_means - run_means[0]))
    div1_vctl = dcc.time_mean(t, w["vctl"], stop - MEAN_WINDOW, stop)

    # duty at the post-divider's input: 8-period means (filt ripples at clk_out's rate), past the settling
    starts, duties = dcc.cycle_duty(t, w["dcc_out"], spice.vdd() / 2)
    sel = (starts >= SETTLED) & (starts < t_switch - 8 * PERIOD)
    smooth = np.convolve(duties[sel], np.ones(8) / 8, mode="valid")
    if len(smooth) < 10:
        raise spice.SimError(f"{tag}: fewer than 20 dcc_out periods between {SETTLED * 1e9:.0f} ns and the switch")

    # ratio: clk_out rising edges from the divider's start to the switch, each period against ratio * T
    rise = measure.crossings(t, w["clk_out"], spice.vdd() / 2, "rise")
    rise = rise[(rise >= RATIO_FROM) & (rise <= t_switch)]
    if len(rise) < 5:
        raise spice.SimError(f"{tag}: fewer than 5 clk_out rising edges at the ratio")
    span = np.diff(rise) / PERIOD
    ckv_rise = measure.crossings(t, w["ckv"], spice.vdd() / 2, "rise")
    ckv_period = np.mean(measure.periods(ckv_rise[(ckv_rise >= RATIO_FROM) & (ckv_rise <= t_switch)]))

    figures = {
        "vctl_excursion_mv": 1e3 * float(excursion),
        "vctl_div_v": float(run_means[-1]),
        "vctl_step_mv": 1e3 * abs(div1_vctl - float(run_means[-1])),
        "dcc_out_duty_min_pct": 100 * float(np.min(smooth)),
        "dcc_out_duty_max_pct": 100 * float(np.max(smooth)),
        "clk_out_duty_div_pct": 100 * window_duty(t, w["clk_out"], SETTLED, t_switch, f"{tag} clk_out"),
        "ratio": float(np.mean(np.diff(rise)) / ckv_period),   # mean clk_out period in input periods
        "ratio_errors": int(np.sum(np.abs(span - ratio) > TOLERANCE)),
        "ratio_periods": len(span),
        "duty_return_first_pct": 100 * window_duty(t, w["clk_out"], t_switch + LATCH_DELAY,
                                                   t_switch + LATCH_DELAY + 10 * PERIOD, f"{tag} clk_out"),
        "duty_return_pct": 100 * window_duty(t, w["clk_out"], stop - FINAL_WINDOW, stop, f"{tag} clk_out"),
        "return_ns": 1e9 * (stop - t_switch),
        "start_vctl_v": dcc.time_mean(t, w["vctl"], dcc.RAMP + PERIOD, dcc.RAMP + 3 * PERIOD),
    }
    return tag, figures


def main():
    cases = [(ratio, duty_in) for ratio in ratios() for duty_in in DUTIES]
    with ThreadPoolExecutor(2) as pool:  # two transients at once: a third of the wall time of one after another
        results = list(pool.map(lambda case: one_case(*case), cases))
    for tag, figures in results:
        for name, value in figures.items():
            spice.figure(f"{name}_{tag}", value)
    every = {name: [figures[name] for _, figures in results] for name in results[0][1]}
    spice.figure("vctl_excursion_mv", max(every["vctl_excursion_mv"]))
    spice.figure("vctl_step_mv", max(every["vctl_step_mv"]))
    spice.figure("dcc_out_duty_min_pct", min(every["dcc_out_duty_min_pct"]))
    spice.figure("dcc_out_duty_max_pct", max(every["dcc_out_duty_max_pct"]))
    spice.figure("clk_out_duty_div_pct", measure.farthest(every["clk_out_duty_div_pct"], 50))
    spice.figure("duty_return_pct", measure.farthest(every["duty_return_pct"], 50))
    spice.figure("ratio_errors", sum(every["ratio_errors"]))
    spice.figure("ratio_periods", sum(every["ratio_periods"]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"dcc_ratios bench: {err}")
