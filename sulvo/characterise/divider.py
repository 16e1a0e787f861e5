"""The divider's deck with p stepped by PWL sources, its output edges, moduli and retime lag: the divider benches'
runs and the model bench's retime flop."""

import numpy as np

from sulvo import measure, spice
from sulvo.characterise import dco

START_N = 16               # held from t = 0 through start-up
REGISTER = ["pr0", "pr1", "pr2", "pr3", "pr4b"]  # p register outputs: p0..p3 and ~p4
# DCO start-up, its bank drains' settling (~22 ns a time constant) and output edges at START_N; the period read
# over its second half (60-120 ns) came within 0.03 % of the 120-160 ns one at every corner
PRE_RUN = 120e-9
SUPPLY_RAMP = 5e-9         # the DCO's supply rise at the deck's start
PULSE_PRE_RUN = 40e-9      # pre-run with the pulse clock, which needs no settling
GUARD = 1e-9               # a p change within this of an output edge makes that period ambiguous
EDGE = 100e-12             # p source edges, before the bench's inverter
# the sequence decks start where the pre-run ended (its every node as .ic, the supply steady) instead of on the
# supply ramp: the DCO's start-up and drain settling is simulated once; their first p change comes at least
# WARM_LEAD after that point, once the restart's first steps have passed
WARM_LEAD = dco.WARM_LEAD


def p_pwl(bit, changes, vdd, start=0.0):
    """PWL points of p source `bit`; the bench's inverter after it gives the bit itself. start: the time of the
    deck's t = 0 (a warm start)."""
    level = lambda n: 0.0 if (n >> bit) & 1 else vdd
    points = [f"0 {level(START_N):g}"]
    previous = START_N
    for t, n in changes:
        if level(n) != level(previous):
            points.append(f"{t - start:.6e} {level(previous):g} {t - start + EDGE:.6e} {level(n):g}")
        previous = n
    return "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def body(name, changes, t_stop, t_step, pulse_mhz=None, dtc=True, register=False, warm=None, save_state=False):
    """Deck text; changes is a list of (time, N), with N = START_N from t = 0. warm (a dco.Warm) starts the deck at
    warm.time from its node voltages (times stay those of a run from power-up): with the DCO's clock its supply then
    steady, with the pulse clock at a whole number of the pulse's periods; save_state writes every vector
    ({name}.raw, binary) for a later deck's warm start."""
    vdd = spice.vdd()
    start = 0.0 if warm is None else warm.time
    values = dict(header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"), vdd=vdd,
                  **{f"p{bit}": p_pwl(bit, changes, vdd, start) for bit in range(5)},
                  dtc="" if dtc else "* ", load="* " if dtc else "", step=f"{t_step:.3e}",
                  stop=f"{t_stop - start:.6e}", name=name,
                  register="".join(f" v(xmmd.{r})" for r in REGISTER if register))
    if not pulse_mhz:
        if warm is None:
            supply, initial = f"PWL(0 0 {SUPPLY_RAMP:.1e} {vdd:g})", ""
        else:
            supply = f"{vdd:g}"
            initial = (f"* warm start: every node at {warm.time * 1e9:.4f} ns of the pre-run from power-up\n"
                       + dco.ic_lines(warm.volts))
        return spice.template("divider_dco", dco_supply=supply, initial=initial,
                              save_state=f"write {name}.raw\n" if save_state else "", **values)
    period = 1e-6 / pulse_mhz
    initial = ""
    if warm is not None:
        # the pulse runs on from t = 0 in the same phase only from a whole number of its periods
        cycles = round(warm.time / period)
        if cycles < 1 or abs(warm.time - cycles * period) > 1e-12:
            raise ValueError(f"a pulse clock's warm start at {warm.time:.6e} s is not a whole number of "
                             f"{period:.4e} s periods")
        initial = (f"* warm start: every node at {warm.time * 1e9:.4f} ns of the pre-run, {cycles} clock periods\n"
                   + dco.ic_lines(warm.volts))
    return spice.template("divider_pulse", high=f"{period / 2 - 60e-12:.4e}", period=f"{period:.4e}",
                          initial=initial, save_state=f"write {name}.raw\n" if save_state else "", **values)


def simulate(name, changes, t_stop, t_step, pulse_mhz=None, dtc=True, register=False, warm=None, save_state=False):
    """One deck's run: time (from power-up, also after a warm start) and its waves."""
    spice.run(name, body(name, changes, t_stop, t_step, pulse_mhz, dtc, register, warm, save_state))
    t, v = spice.waves(spice.folder() / f"{name}.txt", ["ckv", "ckdiv", "ckdiv_rt", "i"] + (REGISTER if register else []))
    return t + (0.0 if warm is None else warm.time), v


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


def pre_run_settings(pulse_mhz):
    """Length and time step of a pre-run."""
    # a pulse clock's period is known: the stepped deck's own T/40, so the pre-run is that deck's first part
    t_step = 1e-6 / pulse_mhz / 40 if pulse_mhz else 12e-12
    length = max(PULSE_PRE_RUN, 56e-6 / pulse_mhz) if pulse_mhz else PRE_RUN  # 3.5 periods at START_N
    return length, t_step


def first_output_edge(last_edge, period, after=-np.inf):
    """The output edge the first p change is meant for: START_N periods on from the pre-run's last output edge, or
    as many more whole START_N periods as put that change (half a period before it) WARM_LEAD past `after`."""
    edge = last_edge + START_N * period
    while edge - 0.5 * START_N * period < after + WARM_LEAD:
        edge += START_N * period
    return edge


def pre_run(name, pulse_mhz, save_state=False):
    """START_N held from t = 0: the clock period and the output edge the first p change is meant for; with
    save_state (the DCO's clock) also the run's last point as a dco.Warm for the decks after it, whose first change
    then lies past it (first_output_edge). Returns (period, first edge) or (period, first edge, warm)."""
    length, t_step = pre_run_settings(pulse_mhz)
    t, v = simulate(name, [], length, t_step, pulse_mhz, dtc=False, save_state=save_state)
    ck, div, _, _ = crossing_sets(t, v)
    settled = ck[ck > 0.5 * length]
    if len(settled) < 10 or len(div) < 2:
        raise spice.SimError(f"{name}: clock or divider not running")
    period = float(np.mean(np.diff(settled)))
    if not save_state:
        return period, first_output_edge(div[-1], period)  # first change goes in the period after the pre-run
    raw = spice.folder() / f"{name}.raw"
    time, volts = dco.read_state(raw)
    raw.unlink()                                     # every vector at every point: ~100 MB, read once
    return period, first_output_edge(div[-1], period, time), dco.Warm((0, 0), time, volts)
