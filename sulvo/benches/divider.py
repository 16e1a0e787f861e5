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
from sulvo.characterise.dco import Warm
from sulvo.characterise.divider import (PRE_RUN, START_N, body, check_moduli, check_retime, crossing_sets,
                                        first_output_edge, p_pwl, plan, pre_run, pre_run_settings, simulate)

# each modulus one output period, loaded straight after p changed from the modulus before (a held modulus only
# reloads the same p); the stepped pairs change every period too
HELD = 1                   # output periods at each modulus
SPLIT = 26                 # moduli 8-25 in the first deck, 26-31 in the second: equal lengths with the pairs
STEPPED = [(15, 16), (16, 17), (20, 21)]
STEP_PERIODS = 6           # output periods of each stepped pair: three steps up, three down
DTC_RUN, DTC_FROM = 100e-9, 70e-9  # retime into the DTC from power-up: judged once the DCO has settled
DTC_CHANGES = [(0.2e-9, 8)]        # N = 8 from the start, for the most output edges in a short run
# from the pre-run's last point (its DTC nodes solved by the .ic operating point): N = 8 from the first change,
# judged DTC_SETTLE after it over the 30 ns that a run from power-up judges
DTC_SETTLE, DTC_JUDGED = 10e-9, 30e-9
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


def dtc_job(period, first_edge, warm):
    """(changes, stop, judged from) of the retime-into-DTC deck: from power-up, or after a warm start from the
    first change the sequence decks make."""
    if warm is None:
        return DTC_CHANGES, DTC_RUN, DTC_FROM
    change = first_edge - 0.5 * START_N * period
    return [(change, 8)], change + DTC_SETTLE + DTC_JUDGED, change + DTC_SETTLE


def sequence_jobs(period, first_edge):
    """(name, changes, stop) of the two sequence decks, placed from the pre-run's period and last output edge."""
    jobs = []
    for k, n_list in enumerate(sequences()):
        changes, stop = plan(n_list, period, first_edge)
        jobs.append((f"divider_{k + 1}", changes, stop + 2e-9))
    return jobs


# the decks after a pre-run follow its clock period and last output edge; decks() writes them at these
NOMINAL_MHZ = 1462            # ckv at tt, as the pre-run measures it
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
    """Every deck main() runs, at the nominal clock and edge where they follow a pre-run (the sequence decks'
    warm start without its .ic lines)."""
    out, pulse_mhz = [], None
    length, t_step = pre_run_settings(pulse_mhz)
    out.append(("divider_pre", body("divider_pre", [], length, t_step, pulse_mhz, dtc=False, save_state=True)))
    period = 1e-6 / NOMINAL_MHZ
    note = (f"* nominal, not from the pre-run: ckv {NOMINAL_MHZ} MHz, its last output edge at "
            f"{NOMINAL_LAST_EDGE * 1e9:g} ns\n")
    warm = Warm((0, 0), PRE_RUN, {})
    warm_note = f"* warm start: nominal, not from the pre-run: at {PRE_RUN * 1e9:g} ns, no .ic lines\n"
    first_edge = first_output_edge(NOMINAL_LAST_EDGE, period, PRE_RUN)
    for name, changes, stop in sequence_jobs(period, first_edge):
        out.append((name, note + warm_note + body(name, changes, stop, period / 40, pulse_mhz, False, warm=warm)))
    changes, stop, _ = dtc_job(period, first_edge, warm)
    out.append(("divider_dtc", note + warm_note + body("divider_dtc", changes, stop, period / 40, pulse_mhz, True,
                                                       warm=warm)))
    out.append(("divider_restart", restart_body()))
    return out


def run_all(pulse_mhz=None):
    """The pre-run at START_N (the clock period and phase) beside the restart deck, then the two sequences and
    the DTC deck from the pre-run's last point (warm start: the DCO's start-up once, not four times), two ngspice
    runs at a time (the loop's rates are bench divider_rates).

    pulse_mhz replaces the DCO by a pulse source through two inverters (development only; no warm start)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        pre = pool.submit(pre_run, "divider_pre", pulse_mhz, not pulse_mhz)
        restarted = pool.submit(restart_run)   # needs no DCO period: beside the pre-run
        period, first_edge, *warm = pre.result()
        warm = warm[0] if warm else None
        t_step = period / 40  # edges are counted, not timed to the ps
        jobs = sequence_jobs(period, first_edge)
        sequenced = [pool.submit(simulate, name, changes, stop, t_step, pulse_mhz, False, warm=warm)
                     for name, changes, stop in reversed(jobs)][::-1]   # the longer second deck first
        # retime into the DTC itself at N = 8, for the most output edges in a short run
        dtc_changes, dtc_stop, dtc_from = dtc_job(period, first_edge, warm)
        with_dtc = pool.submit(simulate, "divider_dtc", dtc_changes, dtc_stop, t_step, pulse_mhz, True, warm=warm)
        results = [job.result() for job in sequenced]
        dtc_run = with_dtc.result()
        restart_waves = restarted.result()
    return period, first_edge, (dtc_run, dtc_from), jobs, results, restart_waves


def main():
    pulse_mhz = float(os.environ.get("DIVIDER_PULSE_MHZ", 0)) or None
    period, first_edge, dtc_run, jobs, results, restart_waves = run_all(pulse_mhz)
    spice.figure("ckv_mhz", 1e-6 / period)
    errors = checked = 0
    moduli, highs, lows, lags, power = set(), [], [], [], []
    dtc_run, dtc_from = dtc_run
    ck, div, _, rt = crossing_sets(*dtc_run)
    retime_err, lag = check_retime(ck, div, rt, dtc_from)  # into the DTC itself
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
