"""DTC code-step bench: the largest code steps, applied when the closed loop's logic applies them and swept over
the 50 MHz cycle, with ckdiv_rt from the retime flop at high times of 2 and 6 ns. Counts ckfb edges and runts,
checks every rise against the old or new code's static delay, and places the code latch against the reference.
DTC_STEP_SWEEP=full runs the whole sweep (make dtc-step-full); the default is CI's one-pass sweep."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sulvo import measure, spice
from sulvo.characterise import dtc

PERIOD = 20e-9
FIRST = 5e-9           # first ckv sampling edge; period 0 runs on the latch's power-up code and is not judged
SETUP = 0.4e-9         # ckdiv moves this long before the ckv edge that retimes it
REF_HIGH = 10e-9       # the logic acts on the reference's fall, half a period after ckfb's rise in lock
LOGIC_DELAY = 0.6e-9   # cklogic inverter, the loop deck's d_cosim delay (500 ps) and its bridge edge
# The latch's aperture, as shares of its open time around lat's falling mid-level: its TGs shut before lat
# reaches mid-rail. A change inside may go to either edge or, in a few tens of ps, split the bits.
APERTURE = (-0.2, 0.06)
TOLERANCE = 5e-12      # rise against a static delay: the fine bank remembers its last code by ~2 LSB
# Edge steps: every rise is judged against the static delay of its code in the same transient, and the latch
# against the reference in ns, so the edges allow a looser step than the code-delay deck's 0.2. At ss_cold, on
# the first ten periods against 0.2: 34 % fewer time points, rises +0.8-1.3 ps (code 0) and +8.4-10 ps (top
# code), within 1.6 ps of each other at each code, the latch's closing -0.4 to +12 ps; 0.7 spread the top code's
# rises 3 ps and its closing 17 ps.
TRTOL = 0.6
# ckref for the detector loads rises with ckdiv's move before each ckv edge (their ramps centred together, the
# breakpoints 25 ps apart), 1.2 ns or more before ckfb's rise, and falls 5.1 ns after the ckv edge: its rise's short
# steps fall among the retime flop's, 5-8 % fewer time points than rising mid-idle, 15 ns after the ckv edge
REF_RISE = PERIOD - SETUP - 25e-12   # after the period's ckv edge, the source's ramp start
REF_FALL = 5.1e-9                    # after the ckv edge, the source's ramp start
BITS = dtc.BITS

ZERO, TOP, FINE, BELOW, ABOVE = (0, 0), (31, 127), (0, 127), (15, 0), (16, 0)
# ckdiv_rt high time: 2 periods of the DCO at 1000 MHz, 3 at 500 MHz
RUNS = {"fast": {"high": 2e-9, "ckv_half": 0.5e-9, "offset": 0.5e-9},
        "slow": {"high": 6e-9, "ckv_half": 1.0e-9, "offset": 0.0}}


def pwl_points(points):
    """A PWL source's points, eight pairs a continuation line."""
    pairs = [f"{t:.6e} {v:.4g}" for t, v in points]
    return "".join(("\n+ " if i % 8 == 0 else " ") + p for i, p in enumerate(pairs))


def grid_schedule(run):
    """Periods of the first pass, each None or (code, tau): the code change at tau after the period's ckv edge."""
    high, offset = RUNS[run]["high"], RUNS[run]["offset"]
    periods = [None]
    # full-range step up and down in turn, the change 1 ns later each period over the whole cycle
    periods += [(TOP if i % 2 == 0 else ZERO, offset + i * 1e-9) for i in range(20)]
    late = (high + 0.5e-9, high + 2e-9, 10.5e-9, 17e-9)  # falling edge in the line, latch, idle
    periods += [(code, tau) for code, tau in zip((FINE, ZERO, FINE, ZERO), late)]
    periods += [(BELOW, 12e-9)]
    periods += [(code, tau) for code, tau in zip((ABOVE, BELOW, ABOVE, BELOW), late)]
    return periods + [None, None]


def short_schedule(run):
    """CI's one pass: the full-range step each period, 1 ns apart over the whole cycle, then 0.5 ns apart over
    the second half, where the logic's change lands in lock (reference fall + 0.6 ns: 10.6 to 18 ns after the
    ckv edge over the codes and corners), then the first pass's steps with the falling edge in the line."""
    high, offset = RUNS[run]["high"], RUNS[run]["offset"]
    periods = [None]
    periods += [(TOP if i % 2 == 0 else ZERO, offset + i * 1e-9) for i in range(20)]
    periods += [(TOP if i % 2 == 0 else ZERO, (offset + 10.5e-9 + i * 1e-9) % PERIOD) for i in range(10)]
    late = (high + 0.5e-9, high + 2e-9, 10.5e-9, 17e-9)  # falling edge in the line, latch, idle
    periods += [(code, tau) for code, tau in zip((FINE, ZERO, FINE, ZERO), late)]
    periods += [(BELOW, 12e-9)]
    periods += [(code, tau) for code, tau in zip((ABOVE, BELOW, ABOVE, BELOW), late)]
    periods += [(ZERO, 11e-9)]
    return periods + [None, None]


def deck(run, periods, wave):
    vdd = spice.vdd()
    high, half = RUNS[run]["high"], RUNS[run]["ckv_half"]
    edge = 30e-12
    ckv, ckdiv = [(0, vdd)], [(0, vdd)]  # sources are inverted by their drivers: vdd = low
    for k in range(len(periods)):
        t = FIRST + k * PERIOD
        for s in (t, t + high):     # one ckv pulse at each ckdiv edge, held low between: the flop's output
            ckv += [(s - edge / 2, vdd), (s + edge / 2, 0), (s + half - edge / 2, 0), (s + half + edge / 2, vdd)]
        a, b = t - SETUP + 0.37e-12, t + high - SETUP + 0.37e-12  # offset keeps breakpoints apart
        ckdiv += [(a, vdd), (a + 50e-12, 0), (b, 0), (b + 50e-12, vdd)]
    values = {"header": spice.env("SIGNOFF_HEADER"), "cells": spice.env("SIGNOFF_NETLIST"), "vdd": vdd,
              "ckv": pwl_points(ckv), "ckdiv": pwl_points(ckdiv), "period": f"{PERIOD:.4e}",
              "ref_delay": f"{FIRST + REF_RISE + 0.71e-12:.6e}",
              "ref_high": f"{REF_FALL + PERIOD - REF_RISE - 100e-12:.4e}",
              "stop": f"{FIRST + len(periods) * PERIOD - 1e-9:.4e}", "max_step": f"{dtc.TMAX:.1e}", "trtol": TRTOL,
              "wave": wave}
    for bit in BITS:
        index, coarse = int(bit[2:]), bit.startswith("dc")
        level = 0
        points = [(0, vdd)]
        for k, change in enumerate(periods):
            if change is None:
                continue
            code, tau = change
            new = ((code[0] if coarse else code[1]) >> index) & 1
            if new != level:
                t = FIRST + k * PERIOD + tau + 0.53e-12
                points += [(t - 50e-12, vdd * (1 - level)), (t + 50e-12, vdd * (1 - new))]
                level = new
        values[bit] = pwl_points(points)
    return spice.template("dtc_step", **values)


# The whole sweep's second pass follows its first pass's edges; decks() writes it on these nominal inputs (ns):
# tt, from CI's one-pass sweep (doc/notes/dtc.md)
NOMINAL_STATIC = {ZERO: 1.081, TOP: 4.576, FINE: 1.276, BELOW: 2.685, ABOVE: 2.777}
NOMINAL_CLOSE = {"fast": {ZERO: 4.578, TOP: 8.506, FINE: 5.187, BELOW: 6.203, ABOVE: 6.286},
                 "slow": {ZERO: 8.577, TOP: 12.506, FINE: 9.187, BELOW: 10.203, ABOVE: 10.286}}
NOMINAL_WIDTH, NOMINAL_OFFSET = 0.87, 0.05


def decks():
    """The decks main() runs at this corner: CI's one pass, or with DTC_STEP_SWEEP=full both passes of each run,
    the second on the nominal inputs above."""
    if os.environ.get("DTC_STEP_SWEEP", "ci") != "full":
        return [(f"step_{run}", deck(run, short_schedule(run), f"step_{run}.dat")) for run in RUNS]
    found = []
    for run in RUNS:
        found.append((f"step_{run}_grid", deck(run, grid_schedule(run), f"step_{run}_grid.dat")))
        ns = {c: v * 1e-9 for c, v in NOMINAL_STATIC.items()}
        close = {c: v * 1e-9 for c, v in NOMINAL_CLOSE[run].items()}
        periods = targeted_schedule(run, ns, close, NOMINAL_WIDTH * 1e-9, NOMINAL_OFFSET * 1e-9)
        note = ("* schedule on nominal inputs (tt, from CI's one-pass sweep): static delays, latch "
                "closing, its width and the ckv-to-ckdiv_rt offset; the run takes them from its first pass\n")
        found.append((f"step_{run}_targeted", note + deck(run, periods, f"step_{run}_targeted.dat")))
    return found


def simulate(run, periods, name):
    """Edges of one transient: one record a ckdiv_rt period."""
    wave = f"{name}.dat"
    spice.run(name, deck(run, periods, wave))
    t, v = spice.waves(spice.folder() / wave, ["ckdiv_rt", "ckfb", "lat", "dc0", "df0"])
    vdd = spice.vdd()
    rise_in = measure.crossings(t, v["ckdiv_rt"], vdd / 2, "rise")
    fall_in = measure.crossings(t, v["ckdiv_rt"], vdd / 2, "fall")
    if len(rise_in) != len(periods) or len(fall_in) != len(periods):
        raise spice.SimError(f"{name}: {len(rise_in)} ckdiv_rt rises and {len(fall_in)} falls for {len(periods)} periods")
    rise_out, fall_out, runts = measure.swings(t, v["ckfb"], vdd / 4, 3 * vdd / 4)
    opens = measure.crossings(t, v["lat"], vdd / 2, "rise")
    closes = measure.crossings(t, v["lat"], vdd / 2, "fall")
    # code changes as the DTC's pins see them: dc0 moves in every change but the fine-only ones
    pins = {p: measure.crossings(t, v[p], vdd / 2, "both") for p in ("dc0", "df0")}
    code, changes = ZERO, []
    for k, change in enumerate(periods):
        if change is None:
            continue
        new, tau = change
        pin = "dc0" if (new[0] ^ code[0]) & 1 else "df0"
        near = pins[pin][np.abs(pins[pin] - (FIRST + k * PERIOD + tau)) < 0.3e-9]
        if len(near) != 1:
            raise spice.SimError(f"{name}: the code change of period {k} is not seen on {pin}")
        changes.append((near[0], code, new))
        code = new
    records = []
    for k in range(len(periods)):
        start = rise_in[k]
        end = rise_in[k + 1] if k + 1 < len(periods) else t[-1]
        seen = {n: x[(x >= start) & (x < end)] for n, x in
                (("rises", rise_out), ("falls", fall_out), ("runts", runts), ("open", opens), ("close", closes))}
        if len(seen["open"]) != 1 or len(seen["close"]) != 1:
            raise spice.SimError(f"{name}: {len(seen['open'])} latch openings in period {k}, expected one")
        records.append({**seen, "k": k, "rise_in": start, "fall_in": fall_in[k],
                        "open": seen["open"][0], "close": seen["close"][0]})
    return records, changes


def judge(records, changes):
    """Expected code of each edge from the latch's measured closing and the pins' measured changes."""
    def code_at(when):
        code = ZERO
        for t_change, _, new in changes:
            if t_change <= when:
                code = new
        return code

    for k, r in enumerate(records):
        r["delay"] = r["rises"][0] - r["rise_in"] if len(r["rises"]) == 1 else None
        r["fall_delay"] = r["falls"][0] - r["fall_in"] if len(r["falls"]) == 1 else None
        if k == 0:
            r["codes"] = None
            continue
        close, width = records[k - 1]["close"], records[k - 1]["close"] - records[k - 1]["open"]
        near = [c for c in changes if APERTURE[0] * width < c[0] - close < APERTURE[1] * width]
        r["codes"] = {near[0][1], near[0][2]} if near else {code_at(close)}
        r["aperture"] = bool(near)
    return records


def statics(records):
    """Static rise delay of each code: median over edges whose code is not in doubt."""
    found = {}
    for r in records:
        if r["codes"] is not None and len(r["codes"]) == 1 and r["delay"] is not None:
            found.setdefault(next(iter(r["codes"])), []).append(r["delay"])
    return {c: float(np.median(d)) for c, d in found.items()}


def close_after_rise(records):
    """Latch closing after ckdiv_rt's rise, for each code the line ran on."""
    found = {}
    for r in records:
        if r["codes"] is not None and len(r["codes"]) == 1:
            found.setdefault(next(iter(r["codes"])), []).append(r["close"] - r["rise_in"])
    return {c: float(np.median(d)) for c, d in found.items()}


def targeted_schedule(run, static, close, width, offset):
    """Second pass: every step at the loop's time, then the largest step either side of the latch closing.
    offset is the time from the ckv edge the schedule counts from to ckdiv_rt's rise, less the pins' delay."""
    probes = (-0.5, -0.3, -0.12, -0.06, 0.1)  # open time before (after) the closing; two inside the aperture
    periods, line = [None], ZERO
    pending = None  # a change not yet taken: the loop's changes land after their period's latch
    for code in (TOP, ZERO, FINE, ZERO, BELOW, ABOVE, BELOW, ZERO):
        periods.append((code, offset + static[line] + REF_HIGH + LOGIC_DELAY))
        line, pending = (pending if pending else line), code
    periods.append(None)
    line = pending
    periods.append(None)
    for share in probes:
        code = TOP if line == ZERO else ZERO
        periods += [(code, offset + close[line] + share * width), None]  # the settle period makes the next line code sure
        line = code
    return periods + [None]


def sweep(run):
    records, changes = simulate(run, grid_schedule(run), f"step_{run}_grid")
    records = judge(records, changes)
    static, close = statics(records), close_after_rise(records)
    for code in (ZERO, TOP, FINE, BELOW, ABOVE):
        if code not in static or code not in close:
            raise spice.SimError(f"{run}: no clean edge at code {code} in the first pass")
    tcq = np.median([r["rise_in"] - (FIRST + r["k"] * PERIOD) for r in records])
    scheduled = [FIRST + k * PERIOD + c[1] for k, c in enumerate(grid_schedule(run)) if c is not None]
    pin = np.median(np.array([c[0] for c in changes]) - np.array(scheduled))
    width = float(np.median([r["close"] - r["open"] for r in records]))
    second, changes2 = simulate(run, targeted_schedule(run, static, close, width, float(tcq - pin)),
                                f"step_{run}_targeted")
    return records, judge(second, changes2), changes, changes2


def short_sweep(run):
    records, changes = simulate(run, short_schedule(run), f"step_{run}")
    return judge(records, changes), [], changes, []


def main():
    full = os.environ.get("DTC_STEP_SWEEP", "ci")
    if full not in ("ci", "full"):
        raise spice.SimError(f"DTC_STEP_SWEEP is ci or full, not {full!r}")
    print(f"# sweep: {full}", flush=True)
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(RUNS, pool.map(sweep if full == "full" else short_sweep, RUNS)))
    extra = missing = runt_count = loads = applied = probes = mixes = 0
    worst, worst_fall, margin, width = 0.0, 0.0, np.inf, 0.0
    for run, (first, second, changes, changes2) in results.items():
        static = statics(first + second)
        # fall of a period whose latch loads the same code: the reference for a fall under a code load
        quiet = {}
        for records in (first, second):
            for k in range(1, len(records) - 1):
                a, b = records[k]["codes"], records[k + 1]["codes"]
                if len(a) == 1 and a == b and records[k]["fall_delay"] is not None:
                    quiet.setdefault(next(iter(a)), []).append(records[k]["fall_delay"])
        fall_ref = {c: float(np.median(d)) for c, d in quiet.items()}
        applied += len(changes) + len(changes2)
        for records in (first, second):
            for k, r in enumerate(records[1:], start=1):
                rises, falls = len(r["rises"]), len(r["falls"])
                extra += max(0, rises - 1) + max(0, falls - 1) + len(r["runts"])
                missing += max(0, 1 - rises) + max(0, 1 - falls)
                runt_count += len(r["runts"])
                width = max(width, r["close"] - r["open"])
                if r["delay"] is not None:
                    miss = min(abs(r["delay"] - static[c]) for c in r["codes"])
                    if r["aperture"]:
                        probes += 1
                        mixes += miss > TOLERANCE
                    else:
                        worst = max(worst, miss)
                    if miss > TOLERANCE:
                        print(f"# {run} period {k}: rise {r['delay'] * 1e12:.1f} ps, codes {sorted(r['codes'])}, "
                              f"static {[round(static[c] * 1e12, 1) for c in sorted(r['codes'])]} ps"
                              + (", change inside the latch's aperture" if r["aperture"] else ""))
                if len(r["codes"]) == 1:
                    line = next(iter(r["codes"]))
                    ref_fall = r["rise_in"] + static[line] + REF_HIGH
                    margin = min(margin, ref_fall - r["close"])
                    nxt = records[k + 1]["codes"] if k + 1 < len(records) else None
                    if nxt and nxt != r["codes"]:
                        loads += 1
                    if r["fall_delay"] is not None and line in fall_ref:
                        worst_fall = max(worst_fall, abs(r["fall_delay"] - fall_ref[line]))
        close = close_after_rise(first + second)
        for code in sorted(static):
            print(f"# {run}: code {code} rise {static[code] * 1e9:.4f} ns, latch closes {close[code] * 1e9:.3f} ns "
                  f"after ckdiv_rt's rise, {(static[code] + REF_HIGH - close[code]) * 1e9:.3f} ns before the reference falls")
    spice.figure("extra_edges", extra)
    spice.figure("missing_edges", missing)
    spice.figure("runts", runt_count)
    spice.figure("worst_delay_mismatch_ps", worst * 1e12)
    spice.figure("aperture_probes", probes)
    spice.figure("aperture_mixes", mixes)
    spice.figure("worst_fall_shift_ps", worst_fall * 1e12)
    spice.figure("margin_ns", margin * 1e9)
    spice.figure("latch_width_ns", width * 1e9)
    spice.figure("code_changes", applied)
    spice.figure("steps_loaded", loads)


if __name__ == "__main__":
    main()
