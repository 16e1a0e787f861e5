"""Divider bench: the MMD driven by the DCO at its highest frequency (all codes 0), every modulus 8-31 and N
stepped every output period (15/16, 16/17, 20/21), then at the loop's rates (10/11 at 500 MHz, 20/21 at 1000 MHz)
from a pulse through two inverters, where the p register holds its state for up to 22 ns between loads. Retime drives
the DTC (codes 0) in a short deck at N = 8 and the DTC's input-size stand-in elsewhere. A last deck restarts the
divider and the dead-zone detector on the reference as the band search does (printed figures, no row of its own).
Decks: benches/divider_dco.sp (the DCO's clock), benches/divider_pulse.sp (the loop's rates),
benches/divider_restart.sp (the restart).
"""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sulvo import measure, spice

# each modulus one output period, loaded straight after p changed from the modulus before (a held modulus only
# reloads the same p); the stepped pairs change every period too
HELD = 1                   # output periods at each modulus
SPLIT = 26                 # moduli 8-25 in the first deck, 26-31 in the second: equal lengths with the pairs
START_N = 16               # held from t = 0 through start-up
STEPPED = [(15, 16), (16, 17), (20, 21)]
STEP_PERIODS = 6           # output periods of each stepped pair: three steps up, three down
# the loop's rates: ckv MHz and the modulus pair the modulator steps between, every period
LOOP_RATES = [(500, (10, 11)), (1000, (20, 21))]
LOOP_PERIODS = 24          # output periods at each rate, 12 of each modulus
REGISTER = ["pr0", "pr1", "pr2", "pr3", "pr4b"]  # p register outputs: p0..p3 and ~p4
# DCO start-up, its bank drains' settling (~22 ns a time constant) and output edges at START_N; the period read
# over its second half (60-120 ns) came within 0.03 % of the 120-160 ns one at every corner (run of 1497f5f)
PRE_RUN = 120e-9
SUPPLY_RAMP = 5e-9         # the DCO's supply rise at the deck's start
PULSE_PRE_RUN = 40e-9      # pre-run with the pulse clock, which needs no settling
DTC_RUN, DTC_FROM = 100e-9, 70e-9  # retime into the DTC: judged once the DCO has settled
DTC_CHANGES = [(0.2e-9, 8)]        # N = 8 from the start, for the most output edges in a short run
GUARD = 1e-9               # a p change within this of an output edge makes that period ambiguous
EDGE = 100e-12             # p source edges, before the bench's inverter
# restart deck: ckv from a pulse at a rate whose phase to the reference moves 0.73 ns (0.6 T) a restart
RESTART_MHZ = 820
RESTART_N = [16, 21, 9, 17]   # N taken at each restart: both chain lengths, odd and even
RESTART_EVERY = 4             # reference cycles apart: two whole periods of N = 21 fit before the next restart
RESTART_FIRST = 2             # the reference edge that the first restart releases
T_REF = 20e-9
REF_DELAY = 8e-9              # start of the reference source's first 1 ns rise
LOGIC_DELAY = 0.6e-9          # restart after cklogic's rise: the logic's clock-to-output
COMPARE_LATE = 1.5e-9         # a comparison's reset follows the later of its two edges within this


def sequences():
    """Two sequences of N, one per deck, each entry one output period, balanced in length."""
    first = [n for n in range(8, SPLIT) for _ in range(HELD)]
    first += [STEPPED[0][k % 2] for k in range(STEP_PERIODS)]
    second = [n for n in range(SPLIT, 32) for _ in range(HELD)]
    for pair in STEPPED[1:]:
        second += [pair[k % 2] for k in range(STEP_PERIODS)]
    return [first, second]


def p_pwl(bit, changes, vdd):
    """PWL points of p source `bit`; the bench's inverter after it gives the bit itself."""
    level = lambda n: 0.0 if (n >> bit) & 1 else vdd
    points = [f"0 {level(START_N):g}"]
    previous = START_N
    for t, n in changes:
        if level(n) != level(previous):
            points.append(f"{t:.6e} {level(previous):g} {t + EDGE:.6e} {level(n):g}")
        previous = n
    return "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def body(name, changes, t_stop, t_step, pulse_mhz=None, dtc=True, register=False):
    """Deck text; changes is a list of (time, N), with N = START_N from t = 0."""
    vdd = spice.vdd()
    values = dict(header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"), vdd=vdd,
                  **{f"p{bit}": p_pwl(bit, changes, vdd) for bit in range(5)},
                  dtc="" if dtc else "* ", load="* " if dtc else "", step=f"{t_step:.3e}", stop=f"{t_stop:.6e}",
                  name=name, register="".join(f" v(xmmd.{r})" for r in REGISTER if register))
    if not pulse_mhz:
        return spice.template("divider_dco", ramp=f"{SUPPLY_RAMP:.1e}", **values)
    period = 1e-6 / pulse_mhz
    return spice.template("divider_pulse", high=f"{period / 2 - 60e-12:.4e}", period=f"{period:.4e}", **values)


def simulate(name, changes, t_stop, t_step, pulse_mhz=None, dtc=True, register=False):
    spice.run(name, body(name, changes, t_stop, t_step, pulse_mhz, dtc, register))
    t, v = spice.waves(spice.folder() / f"{name}.txt", ["ckv", "ckdiv", "ckdiv_rt", "i"] + (REGISTER if register else []))
    return t, v


def crossing_sets(t, v):
    half = 0.5 * spice.vdd()
    return (measure.crossings(t, v["ckv"], half, "rise"), measure.crossings(t, v["ckdiv"], half, "rise"),
            measure.crossings(t, v["ckdiv"], half, "fall"), measure.crossings(t, v["ckdiv_rt"], half, "rise"))


def plan(n_list, period, first_edge):
    """p changes half an output period before each predicted output edge: each period takes the N set in it."""
    changes, edge = [], first_edge
    for k, n in enumerate(n_list):
        previous = START_N if k == 0 else n_list[k - 1]
        changes.append((edge - 0.5 * previous * period, n))
        edge += n * period
    return changes, edge


def check_moduli(ck, div, changes, t_from):
    """Output periods counted in ckv rising edges against the N the register held at each period's start.

    The register loads p on ckdiv's rising edge, so period k (edge k to k+1) divides by the p present at
    edge k. A period whose starting edge lies within GUARD of a p change is ambiguous and is left out.
    Returns (errors, checked periods, distinct moduli checked, list of (N expected, N counted)).
    """
    times = np.array([c[0] for c in changes])
    values = [c[1] for c in changes]
    errors, checked, moduli, found = 0, 0, set(), []
    for a, b in zip(div[:-1], div[1:]):
        if a < t_from:
            continue
        if len(times) and np.min(np.abs(times + 0.5 * EDGE - a)) < GUARD:
            continue
        before = np.nonzero(times + 0.5 * EDGE < a)[0]
        expected = values[before[-1]] if len(before) else START_N
        counted = int(np.sum((ck > a) & (ck <= b)))
        found.append((expected, counted))
        checked += 1
        moduli.add(expected)
        errors += counted != expected
    return errors, checked, len(moduli), found


def check_retime(ck, div, rt, t_from):
    """Each ckdiv rise must give one ckdiv_rt rise after the next ckv rising edge, at a steady clock-to-q."""
    period = np.median(np.diff(ck))
    lags, errors = [], 0
    for a in div[div > t_from]:
        nxt = ck[ck > a]
        if len(nxt) < 2:
            continue
        inside = rt[(rt > nxt[0]) & (rt < nxt[1])]
        if len(inside) != 1:
            errors += 1
            continue
        lags.append(inside[0] - nxt[0])
    if not lags:
        raise spice.SimError("retime: no ckdiv_rt edges to check")
    lags = np.array(lags)
    errors += int(np.sum(np.abs(lags - np.median(lags)) > 0.1 * period))
    return errors, float(np.median(lags))


def high_low(div_rise, div_fall, t_from):
    highs, lows = [], []
    for a, b in zip(div_rise[:-1], div_rise[1:]):
        if a < t_from:
            continue
        fall = div_fall[(div_fall > a) & (div_fall < b)]
        if len(fall) != 1:
            continue  # a runt: already a modulus error
        highs.append(fall[0] - a)
        lows.append(b - fall[0])
    if not highs:
        raise spice.SimError("ckdiv: no whole output periods")
    return np.array(highs), np.array(lows)


def pre_run_settings(pulse_mhz):
    """Length and time step of a pre-run."""
    # a pulse clock's period is known: the stepped deck's own T/40, so the pre-run is that deck's first part
    t_step = 1e-6 / pulse_mhz / 40 if pulse_mhz else 12e-12
    length = max(PULSE_PRE_RUN, 56e-6 / pulse_mhz) if pulse_mhz else PRE_RUN  # 3.5 periods at START_N
    return length, t_step


def pre_run(name, pulse_mhz):
    """START_N held from t = 0: the clock period and the last output edge, which place the p changes after it."""
    length, t_step = pre_run_settings(pulse_mhz)
    t, v = simulate(name, [], length, t_step, pulse_mhz, dtc=False)
    ck, div, _, _ = crossing_sets(t, v)
    settled = ck[ck > 0.5 * length]
    if len(settled) < 10 or len(div) < 2:
        raise spice.SimError(f"{name}: clock or divider not running")
    period = float(np.mean(np.diff(settled)))
    return period, div[-1] + START_N * period  # first change goes in the period after the pre-run


def loop_rate_decks():
    """The loop-rate decks (bench divider_rates), at the nominal edge where they follow a pre-run."""
    out = []
    for mhz, pair in LOOP_RATES:
        length, t_step = pre_run_settings(mhz)
        out.append((f"divider_pre_{mhz}", body(f"divider_pre_{mhz}", [], length, t_step, mhz, dtc=False)))
        period = 1e-6 / mhz
        first_edge = length - 10e-9 + START_N * period
        changes, stop = plan(loop_rate_sequence(pair), period, first_edge)
        note = f"* nominal, not from the pre-run: its last output edge 10 ns before its end\n"
        out.append((f"divider_{mhz}", note + body(f"divider_{mhz}", changes, stop + 2e-9, period / 40, mhz,
                                                    dtc=False, register=True)))
    return out


def loop_rate_figures(loop_results):
    """Rows divider_loop_rate_errors and _checked, and the p register's held levels, from loop_rate's results."""
    loop_errors = loop_checked = 0
    lowest_high, highest_low = np.inf, -np.inf
    for (mhz, pair), (e, c, found, t_held, (t, v)) in zip(LOOP_RATES, loop_results):
        bad = [f for f in found if f[0] != f[1]]
        if bad:
            print(f"divider_{mhz}: expected/counted {bad[:8]}")
        loop_errors, loop_checked = loop_errors + e, loop_checked + c
        high, low = register_levels(t, v, pair, t_held)
        print(f"# {mhz} MHz, N {pair[0]}/{pair[1]}: {c} periods, {e} errors, held register outputs "
              f"high >= {high:.3f} V, low <= {low:.3f} V")
        lowest_high, highest_low = min(lowest_high, high), max(highest_low, low)
    spice.figure("loop_rate_errors", loop_errors)
    spice.figure("loop_rate_periods", loop_checked)
    spice.figure("register_held_high_min_v", lowest_high)  # p register outputs while held between loads
    spice.figure("register_held_low_max_v", highest_low)


def loop_rate_sequence(pair):
    return [pair[k % 2] for k in range(LOOP_PERIODS)]


def loop_rate(mhz, pair):
    """p stepped every period between the pair at the loop's clock rate:
    (errors, checked, found, time from which the register holds the pair's bits, waves)."""
    period, first_edge = pre_run(f"divider_pre_{mhz}", mhz)
    changes, stop = plan(loop_rate_sequence(pair), period, first_edge)
    t, v = simulate(f"divider_{mhz}", changes, stop + 2e-9, period / 40, mhz, dtc=False, register=True)
    ck, div, _, _ = crossing_sets(t, v)
    t_from = first_edge - 0.5 * START_N * period
    loaded = div[div > changes[0][0]]  # the register holds the stepped pair's bits from this edge on
    if not len(loaded):
        raise spice.SimError(f"divider_{mhz}: no output edge after the first p change")
    return (*judge_stepped(ck, div, changes, t_from, LOOP_PERIODS), loaded[0] + 1e-9, (t, v))


def judge_stepped(ck, div, changes, t_from, planned):
    """(errors, checked, found) of a stepped run; a planned period that could not be checked is an error."""
    errors, checked, _, found = check_moduli(ck, div, changes, t_from)
    return errors + max(0, planned - checked), checked, found


def register_levels(t, v, pair, t_from):
    """Lowest level of the register outputs held high, highest of those held low, over the stepped periods."""
    held = [(name, bool((pair[0] >> bit) & 1)) for bit, name in enumerate(REGISTER)
            if (pair[0] >> bit) & 1 == (pair[1] >> bit) & 1]
    held = [(name, level != (name == "pr4b")) for name, level in held]  # pr4b stores ~p4
    inside = t > t_from
    highs = [v[name][inside].min() for name, high in held if high and inside.any()]
    lows = [v[name][inside].max() for name, high in held if not high and inside.any()]
    if not highs or not lows:
        raise spice.SimError(f"N {pair}: no register output held both high and low after {t_from:.3e} s")
    return min(highs), max(lows)


def sequence_jobs(period, first_edge):
    """(name, changes, stop) of the two sequence decks, placed from the pre-run's period and last output edge."""
    jobs = []
    for k, n_list in enumerate(sequences()):
        changes, stop = plan(n_list, period, first_edge)
        jobs.append((f"divider_{k + 1}", changes, stop + 2e-9))
    return jobs


# the decks after a pre-run follow its clock period and last output edge; decks() writes them at these
NOMINAL_MHZ = 1462            # ckv at tt in the sign-off run of 1497f5f
NOMINAL_LAST_EDGE = PRE_RUN - 10e-9    # the pre-run's last output edge


def restart_plan(vdd):
    """(release times of ref_in at mid-rail, restart PWL, p changes, stop) of the restart deck."""
    releases = [REF_DELAY + 0.5e-9 + (RESTART_FIRST + j * RESTART_EVERY) * T_REF for j in range(len(RESTART_N))]
    points, changes = ["0 0"], []
    for t_release, n in zip(releases, RESTART_N):
        rise = t_release - T_REF / 2 + LOGIC_DELAY   # the logic edge before the releasing reference edge
        points.append(f"{rise - 50e-12:.6e} 0 {rise + 50e-12:.6e} {vdd:g} "
                      f"{rise + T_REF - 50e-12:.6e} {vdd:g} {rise + T_REF + 50e-12:.6e} 0")
        changes.append((rise - T_REF, n))            # N one logic cycle before, as the search holds it
    stop = releases[-1] + (2 * RESTART_N[-1] + 4) * 1e-6 / RESTART_MHZ + 2e-9
    return releases, "\n+ ".join(points), changes, stop


def restart_body(name="divider_restart"):
    vdd, period = spice.vdd(), 1e-6 / RESTART_MHZ
    _, restart, changes, stop = restart_plan(vdd)
    return spice.template("divider_restart", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=vdd, ref_delay=f"{REF_DELAY:.4e}", high=f"{period / 2 - 60e-12:.4e}",
                          period=f"{period:.4e}", restart=restart, step=f"{period / 40:.3e}", stop=f"{stop:.6e}",
                          name=name, **{f"p{bit}": p_pwl(bit, changes, vdd) for bit in range(5)})


RESTART_WAVES = ["ckref", "ckv", "ckdiv", "ckfb", "restart", "rst", "sign", "hold", "dzd_hold"]


def restart_run(name="divider_restart"):
    spice.run(name, restart_body(name))
    return spice.waves(spice.folder() / f"{name}.txt", RESTART_WAVES)


def check_restarts(t, v, n_list, t_ref=T_REF):
    """Each restart against the design: the divider released at the first ckref rise after restart's rise, its first
    output edge after p + 1 or p + 2 ckv rises (the first counted edge is the first or second after the release), the
    next period p; no dead-zone comparison (reset pulse) from restart's rise to one reference period after the
    release; the next comparison pairs the first feedback edge with the next reference edge; sign low after the
    releasing edge (DN cleared). Returns (errors, rows); a planned restart not seen counts as an error."""
    t = np.asarray(t, float)
    for name in ("ckref", "ckv", "ckdiv", "ckfb", "restart", "rst", "sign"):
        if name not in v or np.shape(v[name]) != t.shape or not np.all(np.isfinite(v[name])):
            raise spice.SimError(f"restart deck: wave {name} missing, short or not finite")
    half = 0.5 * spice.vdd()
    rise = lambda name: measure.crossings(t, v[name], half, "rise")
    ckref, ck, div, fb, compare = rise("ckref"), rise("ckv"), rise("ckdiv"), rise("ckfb"), rise("rst")
    starts = rise("restart")
    errors, rows = max(0, len(n_list) - len(starts)), []
    for j, (start, n) in enumerate(zip(starts, n_list)):
        row = {"n": n, "start": start}
        rows.append(row)
        released = ckref[(ckref > start) & (ckref < start + t_ref)]
        end = starts[j + 1] if j + 1 < len(starts) else t[-1]
        if not len(released):
            errors += 1
            continue
        t_rel = row["release"] = released[0]
        row["held_compares"] = int(np.sum((compare > start) & (compare < t_rel + t_ref - 1e-9)))
        errors += row["held_compares"]
        row["sign"] = float(np.interp(t_rel + 2e-9, t, v["sign"]))
        errors += row["sign"] > half
        outs = div[(div > t_rel) & (div < end)]
        if len(outs) < 2:
            errors += 1
            continue
        row["first_edge"] = outs[0] - t_rel
        row["lead"] = ck[ck > t_rel][0] - t_rel       # release to the first ckv rise
        row["count_first"] = int(np.sum((ck > t_rel) & (ck <= outs[0])))
        row["count_second"] = int(np.sum((ck > outs[0]) & (ck <= outs[1])))
        errors += row["count_first"] not in (n + 1, n + 2)
        errors += row["count_second"] != n
        ref_next = ckref[ckref > t_rel + 0.5 * t_ref]
        fb_first = fb[fb > t_rel]
        after = compare[compare > t_rel + t_ref - 1e-9]
        if not len(ref_next) or not len(fb_first) or not len(after):
            errors += 1
            continue
        row["next_compare"] = after[0] - max(ref_next[0], fb_first[0])
        errors += not 0 < row["next_compare"] < COMPARE_LATE
    return int(errors), rows


def restart_figures(t, v, n_list, period):
    """Print the restart deck's figures: errors, the first output edge's delay and the blocks' release delays."""
    errors, rows = check_restarts(t, v, n_list)
    half = 0.5 * spice.vdd()
    delays = {"hold": [], "dzd_hold": []}
    for row in rows:
        print(f"# restart at {row['start'] * 1e9:.2f} ns, N {row['n']}: " + ", ".join(
            f"{key} {row[key] * 1e9:.3f} ns" if key in ("release", "first_edge", "lead", "next_compare")
            else f"{key} {row[key]:.3g}" for key in row if key not in ("n", "start")))
        for name in delays:
            falls = measure.crossings(t, v[name], half, "fall")
            after = falls[(falls > row.get("release", np.inf)) & (falls < row.get("release", 0) + 2e-9)]
            if len(after):
                delays[name].append(after[0] - row["release"])
    timed = [row for row in rows if "first_edge" in row]
    if not timed or not all(delays.values()):
        raise spice.SimError("restart deck: no restart timed")
    spice.figure("restart_errors", errors)
    spice.figure("restart_checked", len(timed))
    spice.figure("restart_first_edge_ns", 1e9 * timed[0]["first_edge"])   # the first restart, N = 16
    excess = [row["first_edge"] - row["n"] * period for row in timed]      # beyond N ckv periods
    spice.figure("restart_first_edge_excess_ns_min", 1e9 * min(excess))
    spice.figure("restart_first_edge_excess_ns_max", 1e9 * max(excess))
    spice.figure("restart_mmd_release_ps", 1e12 * float(np.mean(delays["hold"])))   # ckref rise to hold's fall
    spice.figure("restart_dzd_release_ps", 1e12 * float(np.mean(delays["dzd_hold"])))


def decks():
    """Every deck main() runs, at the nominal clock and edge where they follow a pre-run."""
    out, pulse_mhz = [], None
    length, t_step = pre_run_settings(pulse_mhz)
    out.append(("divider_pre", body("divider_pre", [], length, t_step, pulse_mhz, dtc=False)))
    period = 1e-6 / NOMINAL_MHZ
    note = (f"* nominal, not from the pre-run: ckv {NOMINAL_MHZ} MHz, its last output edge at "
            f"{NOMINAL_LAST_EDGE * 1e9:g} ns\n")
    for name, changes, stop in sequence_jobs(period, NOMINAL_LAST_EDGE + START_N * period):
        out.append((name, note + body(name, changes, stop, period / 40, pulse_mhz, False)))
    out.append(("divider_dtc", note + body("divider_dtc", DTC_CHANGES, DTC_RUN, period / 40, pulse_mhz, True)))
    out.append(("divider_restart", restart_body()))
    return out


def run_all(pulse_mhz=None):
    """The pre-run at START_N (the clock period and phase) beside the restart deck, then the two sequences and
    the DTC deck, two ngspice runs at a time (the loop's rates are bench divider_rates).

    pulse_mhz replaces the DCO by a pulse source through two inverters (development only)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        pre = pool.submit(pre_run, "divider_pre", pulse_mhz)
        restarted = pool.submit(restart_run)   # needs no DCO period: beside the pre-run
        period, first_edge = pre.result()
        t_step = period / 40  # edges are counted, not timed to the ps
        jobs = sequence_jobs(period, first_edge)
        sequenced = [pool.submit(simulate, name, changes, stop, t_step, pulse_mhz, False)
                     for name, changes, stop in reversed(jobs)][::-1]   # the longer second deck first
        # retime into the DTC itself: N = 8 from the start, for the most output edges in a short run
        with_dtc = pool.submit(simulate, "divider_dtc", DTC_CHANGES, DTC_RUN, t_step, pulse_mhz, True)
        results = [job.result() for job in sequenced]
        dtc_run = with_dtc.result()
        restart_waves = restarted.result()
    return period, first_edge, dtc_run, jobs, results, restart_waves


def main():
    pulse_mhz = float(os.environ.get("DIVIDER_PULSE_MHZ", 0)) or None
    period, first_edge, dtc_run, jobs, results, restart_waves = run_all(pulse_mhz)
    spice.figure("ckv_mhz", 1e-6 / period)
    errors = checked = 0
    moduli, highs, lows, lags, power = set(), [], [], [], []
    ck, div, _, rt = crossing_sets(*dtc_run)
    retime_err, lag = check_retime(ck, div, rt, DTC_FROM)  # into the DTC itself
    spice.figure("retime_lag_dtc_ps", 1e12 * lag)
    t_from = first_edge - 0.5 * START_N * period  # from the first change; earlier periods are start-up
    for (name, changes, _), (t, v) in zip(jobs, results):
        ck, div, div_fall, rt = crossing_sets(t, v)
        e, c, _, found = check_moduli(ck, div, changes, t_from)
        bad = [f for f in found if f[0] != f[1]]
        if bad:
            print(f"{name}: expected/counted {bad[:8]}")
        errors, checked = errors + e, checked + c
        moduli |= {f[0] for f in found}
        r, lag = check_retime(ck, div, rt, t_from)
        retime_err += r
        lags.append(lag)
        h, lo = high_low(div, div_fall, t_from)
        highs.append(h)
        lows.append(lo)
        inside = t > t_from
        power.append(-np.trapezoid(v["i"][inside], t[inside]) / (t[inside][-1] - t[inside][0]) * spice.vdd())
    planned = sum(len(s) for s in sequences())
    errors += max(0, planned - checked)  # a planned period that could not be checked counts as an error
    spice.figure("modulus_errors", errors)
    spice.figure("moduli_checked", len(moduli))
    spice.figure("periods_checked", checked)
    spice.figure("retime_errors", retime_err)
    spice.figure("retime_lag_ps", 1e12 * float(np.mean(lags)))
    spice.figure("high_ns_min", 1e9 * min(h.min() for h in highs))
    spice.figure("high_ns_max", 1e9 * max(h.max() for h in highs))
    spice.figure("low_ns_min", 1e9 * min(lo.min() for lo in lows))
    spice.figure("power_mw", 1e3 * float(np.mean(power)))  # mmd + retime, at ckv_mhz
    restart_figures(*restart_waves, RESTART_N, 1e-6 / RESTART_MHZ)


if __name__ == "__main__":
    main()
