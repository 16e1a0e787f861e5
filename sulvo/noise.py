"""Noise part of the model bench: the DCO's impulse sensitivity from charge kicks in one transient and its stages'
device noise at the cycle's bias points (.noise) give its phase noise (Hajimiri-Lee); the reference buffer, the DTC's
output stage and the BBPD's front end give timing noise at their switching points; the sampled loop with that noise,
on the model bench's own DCO, DTC and window measurements, gives jitter and bandwidth. All of it is an estimate."""

import pickle
import re
import sys
import time

import numpy as np
from scipy import optimize

from model import linear, loop, noise, plant, presets
from sulvo import measure, spice
from sulvo.characterise import dco

F_OUT = presets.F_TARGET
N = presets.N_TARGET
T_REF = 1 / 50e6
FINE = 128                   # fine code of the kicked ring: mid-range, as in lock
KICKS = 20                   # alternately into n3 and n1 (the three stages and loads are alike)
DOUBLED_KICKS = 10           # the linearity run: the first ten kicks (five a node, the first five of each node's
                             # phases) at twice the charge, its run ended after them: 54 % of the kick runs' length
PAIR_PHASE_TOLERANCE = 0.03  # of a cycle between a kick in the 4 fC and the 8 fC run (earlier kicks move it)
RING_MHZ = {"tt": 808.7, "ss_cold": 807.8, "ff_hot": 810.7}   # the ring at (FINE_BAND, FINE) in the noise runs (from
                                                               # the DCO bench's band runs): sets the kick times
KICK_START = dco.START         # first kick once the bank's drains have recovered from power-up, as the DCO bench
                               # waits: from 40 ns the first pair at ss_cold read 1.51 (n3) and 0.73 (n1) at one
                               # phase, the later pairs 0.93 and 1.13 (the sensitivity itself still moving)
KICK_LEAD = 8e-9             # the kick runs start this long before the first kick, from a warm start (isf_warm: the
                             # power-up at the kicked code, at the runs' own step): 6 edges for the last ones before it
KICK_CHARGE = 4e-15          # well under 1 % of a node's charge swing (~1.4 pF a node near 812.5 MHz, estimated)
KICK_WIDTH = 10e-12          # trapezoid: 2 ps edges, 8 ps flat
RECOVER = 1.2e-9             # the shift is read on the edges after this (it settles within one edge)
KICK_GAP = 3.85e-9           # between kicks: the recovery and two edges of a ring 3 % slower than 812.5 MHz
TSTEP = 6e-12                # ~T/200: jitter needs 200 steps a cycle
GOLDEN = (np.sqrt(5) - 1) / 2
PHASES = 16                  # bias points over the cycle for .noise
NOISE_SWEEP = "dec 8 1e3 1e11"
LINEAR_TOLERANCE = 0.15      # the 8 fC kicks' sensitivity against the 4 fC kicks' within this share
RING_FETS = {"n3": ("xpr3", "xnr3"), "n1": ("xpr1", "xnr1")}   # stage driving each kicked node
STAGE_INPUT = {"n3": "n2", "n1": "n3"}
NODE_WEIGHT = {"n3": 2, "n1": 1}    # n2's stage and load are n3's (and n1's), so n3 counts twice
SETTLE_CYCLES, RECORD = 4000, 2 ** 18
SEED = 1


# ---------------------------------------------------------------- measurements (tested in tests/test_bench_noise.py)

def kick_shifts(base, kicked, kicks, recover=RECOVER, count=2):
    """Timing shift of the later edges per kick, against the same ring without kicks (its slow drift cancels):
    the mean of kicked - base over the first `count` edges once `recover` has passed after the kick, less its
    mean over the `count` edges before the kick. Returns the kick phases (0..1 after the last rising edge before
    it), the shifts (s), the period and the RMS scatter of kicked - base within the windows after the kicks."""
    base, kicked, kicks = (np.asarray(x, float) for x in (base, kicked, kicks))
    for edges in (base, kicked):
        if edges.ndim != 1 or len(edges) < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError("need eight or more rising edge times, in order")
    if len(base) != len(kicked):
        raise ValueError(f"{len(base)} edges without kicks against {len(kicked)} with")
    period = float(np.median(np.diff(base)))
    delta = kicked - base
    if np.max(np.abs(delta)) > period / 4:
        raise ValueError("the kicked ring's edges moved by more than a quarter period: not small kicks")
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0) or kicks[0] <= base[count] or kicks[-1] >= base[-1]:
        raise ValueError("kicks must rise and lie inside the edges")
    phases, shifts, scatter = [], [], []
    for k, t in enumerate(kicks):
        before = np.nonzero(kicked < t)[0][-count:]
        after = np.nonzero(kicked > t + recover)[0][:count]
        last_kick = kicks[k - 1] if k else -np.inf
        following = kicks[k + 1] if k + 1 < len(kicks) else np.inf
        if len(after) < count or kicked[before[0]] < last_kick + recover or kicked[after[-1]] > following:
            raise ValueError(f"kick {k}: too few edges between it and its neighbours")
        local = base[before[-1] + 1] - base[before[-1]]     # this cycle's period: the ring drifts
        phases.append(((t - kicked[before[-1]]) / local) % 1.0)
        shifts.append(np.mean(delta[after]) - np.mean(delta[before]))
        scatter.append(delta[after] - np.mean(delta[after]))
    return np.array(phases), np.array(shifts), period, float(np.sqrt(np.mean(np.concatenate(scatter) ** 2)))


def periodic_mean(phases, values, grid=512):
    """Cycle average of a function known at scattered phases (periodic linear interpolation)."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    if phases.shape != values.shape or len(phases) < 4 or not np.all(np.isfinite(values)):
        raise ValueError("need four or more finite samples with their phases")
    x = (np.arange(grid) + 0.5) / grid
    return float(np.mean(np.interp(x, phases, values, period=1.0)))


def fit_noise(freqs, density):
    """White floor (A^2/Hz) and flicker coefficient K (S = white + K/f) of a one-sided current noise density
    (A/sqrt(Hz)), non-negative least squares in relative error."""
    freqs, psd = np.asarray(freqs, float), np.asarray(density, float) ** 2
    if freqs.shape != psd.shape or len(freqs) < 4 or not np.all(np.isfinite(psd)) or np.any(freqs <= 0) \
            or np.any(psd <= 0):
        raise ValueError("need four or more positive frequencies and densities")
    basis = np.column_stack([np.ones(len(freqs)), 1 / freqs]) / psd[:, None]
    scale = np.abs(basis).max(axis=0)
    (white, flicker), _ = optimize.nnls(basis / scale, np.ones(len(freqs)))   # an off device: both terms >= 0
    return float(white / scale[0]), float(flicker / scale[1])


def phase_noise(f0, isf, sources, weights):
    """L(f) = white / f^2 + flicker / f^3 (Hajimiri-Lee, cyclostationary) from the timing sensitivity h(phase)
    (s/C) of each node and each device's white floor and flicker coefficient at the same phases.

    isf: {node: (phases, h)}; sources: {node: {device: (phases, white, flicker)}}; weights: {node: count}.
    White: D = sum mean(h^2 S_w) / 2 and L = f0^2 D / f^2. Flicker: each device's noise, modulated by its bias,
    reaches the timing through the cycle mean of h * sqrt(K): L = f0^2 sum (mean h sqrt(K))^2 / (2 f^3)."""
    white = flicker = 0.0
    for node, (phases, h) in isf.items():
        for device, (bias_phases, s_white, s_flicker) in sources[node].items():
            at = np.interp(phases, bias_phases, s_white, period=1.0)
            k_at = np.interp(phases, bias_phases, s_flicker, period=1.0)
            white += weights[node] * periodic_mean(phases, h ** 2 * at)
            flicker += weights[node] * periodic_mean(phases, h * np.sqrt(k_at)) ** 2
    return noise.DcoNoise(f0, f0 ** 2 * white / 2, f0 ** 2 * flicker / 2)


def slope(t, v, level, edge):
    """Median |dv/dt| (V/s) at the crossings of level on the given edge, from the samples either side."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    times = measure.crossings(t, v, level, edge)
    if len(times) == 0:
        raise ValueError(f"no {edge} crossing of {level} V")
    idx = np.searchsorted(t, times)
    rates = np.abs((v[idx] - v[idx - 1]) / (t[idx] - t[idx - 1]))
    return float(np.median(rates))


def crossing_input(sweep, out, level):
    """The swept input value at which out crosses level (linear interpolation): of several crossings, the one that
    leaves the fewest points on the wrong side of it, so that a DC point the solver lost on a latch's node (one
    sample on the far side) does not stand for the stage's switching point."""
    sweep, out = np.asarray(sweep, dtype=float), np.asarray(out, dtype=float)
    found = measure.crossings(sweep, out, level, "both")
    if len(found) == 0:
        raise ValueError(f"output never crosses {level} V over the sweep")
    above = out > level
    wrong = [min(np.sum(above[sweep < x] != a) + np.sum(above[sweep >= x] == a) for a in (True, False))
             for x in found]
    return float(found[int(np.argmin(wrong))])


def linearity(single, double, single_phases, double_phases):
    """Sensitivity of the doubled kicks over the single ones at one node: pairs of kicks at one phase, the second
    twice the first; the pairs' least-squares ratio of h (1 for a linear response). Fails for pairs more than
    PAIR_PHASE_TOLERANCE of a cycle apart or pairs too small to read."""
    single, double = np.asarray(single, float), np.asarray(double, float)
    apart = (np.asarray(double_phases, float) - np.asarray(single_phases, float) + 0.5) % 1.0 - 0.5
    if single.shape != double.shape or apart.shape != single.shape or len(single) < 2 \
            or not np.all(np.isfinite(single)) or not np.all(np.isfinite(double)):
        raise ValueError("need two or more finite pairs of sensitivities with their phases")
    if np.max(np.abs(apart)) > PAIR_PHASE_TOLERANCE:
        raise ValueError(f"paired kicks {np.max(np.abs(apart)):.3f} of a cycle apart: not at one phase")
    if np.sum(single ** 2) == 0:
        raise ValueError("the single kicks moved no edge")
    return float(np.sum(double * single) / np.sum(single ** 2)), float(np.max(np.abs(apart)))


# ---------------------------------------------------------------- DCO: kicks and stage noise

def kick_plan(period):
    """Times, nodes and charges of the kicks, for a ring of about this period: alternately into n3 and n1, each as
    soon as KICK_GAP after the last kick allows at its own phase (from KICK_START, in periods), a node's phases on
    the golden sequence (the most even cover for any count). Linearity comes from a second kicked run at twice the
    charge (doubled_job): pairs of kicks at one phase within one run read 0.66-1.51 at ss_cold and 0.73-1.16 at tt
    where the run at twice the charge had read 1.00."""
    times = []
    count = {"n3": 0, "n1": 0}
    for k in range(KICKS):
        node = "n3" if k % 2 == 0 else "n1"
        phase = (count[node] * GOLDEN + (0.5 if node == "n1" else 0.0)) % 1
        count[node] += 1
        earliest = (times[-1] + KICK_GAP - KICK_START) / period if times else 0.0
        times.append(KICK_START + period * (np.ceil(earliest - phase - 1e-9) + phase))
    return np.array(times), np.array(["n3", "n1"] * (KICKS // 2)), np.full(KICKS, KICK_CHARGE)


def kick_source(name, node, times, charges, start=0.0):
    """A short current pulse into a ring node at each time (the impulse-sensitivity stimulus, not a drive); start:
    the time of the deck's t = 0 (a warm start)."""
    points = ["0 0"]
    for t, charge in zip(np.asarray(times) - start, charges):
        amp = charge / (KICK_WIDTH - 2e-12)
        ps = [round((t - KICK_WIDTH / 2) * 1e12 + d) for d in (0, 2, KICK_WIDTH * 1e12 - 2, KICK_WIDTH * 1e12)]
        points += [f"{ps[0]}p 0", f"{ps[1]}p {amp:.6g}", f"{ps[2]}p {amp:.6g}", f"{ps[3]}p 0"]
    return f"{name} 0 xdco.{node} PWL({' '.join(points)})"


def ring_period():
    """The kicked ring's expected period at this corner (RING_MHZ; 812.5 MHz at a corner not in it)."""
    return 1 / (RING_MHZ.get(spice.corner(), F_OUT / 1e6) * 1e6)


def warm_job(band):
    """The DCO at (band, FINE) from power-up to KICK_LEAD before the first kick, at the kick runs' step: the kick
    runs' common start (dco.warm_state), simulated once for the three."""
    return dco.warm_state((band, FINE), KICK_START - KICK_LEAD, "isf_warm", tmax=TSTEP)


def warm_deck(band):
    """The deck of warm_job's run."""
    return dco.deck([(band, FINE)], "isf_warm", until=KICK_START - KICK_LEAD, tmax=TSTEP, save_state=True)[0]


def kick_deck(band, scale, name, warm, count=KICKS):
    """The deck of one kick run (kick_run) and its plan: kick times, nodes and charges; count: the plan's first
    kicks only, the run ended as long after the last of them as after the whole plan's last."""
    if not 2 <= count <= KICKS:
        raise ValueError(f"{count} kicks: a run takes 2 to {KICKS}")
    times, nodes, charges = (part[:count] for part in kick_plan(ring_period()))
    stop = times[-1] + 4e-9
    extra = [f"* charge kicks of {KICK_CHARGE * scale * 1e15:g} fC: impulse sensitivity of the ring's timing"]
    extra += [kick_source(f"ik_{node}", node, times[nodes == node], scale * charges[nodes == node], warm.time)
              for node in RING_FETS]
    body, _ = dco.deck([(band, FINE)], name, until=stop - warm.time, tmax=TSTEP, extra=extra,
                       probes=("v(xdco.n1)", "v(xdco.n2)", "v(xdco.n3)"), warm=warm)
    return body, (times, nodes, charges * scale)


def kick_run(band, scale, name, warm, count=KICKS):
    """One transient of the DCO at (band, FINE) with the kicks of kick_plan times scale, from the warm start;
    returns time (from power-up, as the plan's), the ring nodes and the plan. Scale 0 keeps the sources at zero:
    the baseline run has the kicked run's breakpoints and time steps."""
    body, plan = kick_deck(band, scale, name, warm, count)
    spice.run(name, body)
    t, w = spice.waves(spice.folder() / f"{name}.dat", ["n1", "n2", "n3"])
    return t + warm.time, w, plan


def ring_edges(run):
    """n3 rising edges once the run's first steps have passed."""
    t, w = run[0], run[1]
    edges = measure.crossings(t, w["n3"], spice.vdd() / 2, "rise")
    return edges[edges > t[0] + dco.WARM_LEAD]


def isf_from_run(base_edges, kicked_edges, plan):
    """Per node, in kick order: kick phases and timing sensitivity h = shift / charge (s/C), from a kicked run's n3
    rising edges against the baseline run's; the period and the scatter of the shifts' windows."""
    times, nodes, charges = plan
    if np.any(charges <= 0):
        raise ValueError("the kicked run's plan has no charge")
    phases, shifts, period, scatter = kick_shifts(base_edges, kicked_edges, times, recover=RECOVER)
    found = {}
    for node in RING_FETS:
        pick = np.nonzero(nodes == node)[0]
        found[node] = (phases[pick], shifts[pick] / charges[pick])
    return found, period, scatter


def base_job(band, warm, name="isf_kick_base"):
    """The baseline run, then the ring's device noise at its bias points (one worker: .noise takes a second)."""
    run = kick_run(band, 0.0, name, warm)
    phases, volts = bias_points(run[0], run[1], ring_edges(run))
    return ring_edges(run), stage_noise(phases, volts)


def kicked_job(band, warm, name="isf_kick_4fc", scale=1.0, count=KICKS):
    run = kick_run(band, scale, name, warm, count)
    return ring_edges(run), run[2]


def doubled_job(band, warm):
    """The first DOUBLED_KICKS kicks at twice the charge: the linearity check, kick by kick."""
    return kicked_job(band, warm, "isf_kick_8fc", 2.0, DOUBLED_KICKS)


def doubled_isf(base_edges, doubled_edges, plan):
    """isf_from_run for a run of the plan's first kicks: the baseline's edges up to the shorter run's count (both
    start from one warm point, so edge k is the same edge in both)."""
    if len(doubled_edges) > len(base_edges):
        raise ValueError(f"{len(doubled_edges)} edges in the shorter run against {len(base_edges)} in the baseline")
    return isf_from_run(base_edges[:len(doubled_edges)], doubled_edges, plan)


def bias_points(t, w, edges):
    """Ring node voltages at PHASES phases of the last full period before the first kick (from a rising n3 edge)."""
    before = edges[edges < KICK_START]
    if len(before) < 4:
        raise spice.SimError(f"only {len(before)} rising n3 edges before the first kick")
    t0, t1 = before[-2], before[-1]
    at = t0 + (t1 - t0) * np.arange(PHASES) / PHASES
    return np.arange(PHASES) / PHASES, {n: np.interp(at, t, w[n]) for n in ("n1", "n2", "n3")}


def ring_device_lines():
    """The ring stages' device lines, from the DCO's netlist: {name: (kind, parameters)}."""
    text = (spice.ROOT / "circuits/dco.spice").read_text()
    found = {}
    for fets in RING_FETS.values():
        for name in fets:
            m = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__([np])fet_01v8)\s+([^$\n]*)", text, re.M)
            if not m:
                raise spice.SimError(f"{name} not found in circuits/dco.spice")
            found[name] = (m.group(1), m.group(2), m.group(3).strip())
    return found


def stage_noise_deck(volts, name="ring_noise"):
    """The deck of stage_noise: its body, the data file of each (node, kind, phase) and the runs (node, kind, tag)."""
    vdd = spice.vdd()
    devices = ring_device_lines()
    lines = [spice.preamble(), ".option sparse  $ KLU breaks .noise", f"vdd vdd 0 {vdd:g}"]
    runs = []
    for node, fets in RING_FETS.items():
        for name_fet in fets:
            model, kind, params = devices[name_fet]
            rail = "vdd" if kind == "p" else "0"
            tag = f"{node}{kind}"
            lines += [f"vg_{tag} g_{tag} 0 dc 0 ac 1", f"vd_{tag} o_{tag} 0 dc 0", f"vm_{tag} d_{tag} o_{tag} 0",
                      f"x{tag} d_{tag} g_{tag} {rail} {rail} {model} {params}",
                      f"h_{tag} s_{tag} 0 vm_{tag} 1"]
            runs.append((node, kind, tag))
    lines += [".control", "set wr_singlescale"]
    plot = 1
    files = {}
    for i in range(PHASES):
        for node, kind, tag in runs:
            lines += [f"alter vg_{tag} dc = {volts[STAGE_INPUT[node]][i]:.6f}",
                      f"alter vd_{tag} dc = {volts[node][i]:.6f}",
                      f"noise v(s_{tag}) vg_{tag} {NOISE_SWEEP}",
                      f"setplot noise{plot}",
                      f"wrdata {name}_{tag}_{i}.dat onoise_spectrum"]
            files[(node, kind, i)] = f"{name}_{tag}_{i}.dat"
            plot += 2
    lines += ["quit", ".endc"]
    return "\n".join(lines), files, runs


def stage_noise(phases, volts, name="ring_noise"):
    """Short-circuit noise current of each ring device into its node at every bias point (.noise: the gate and the
    drain held at the cycle's voltages; the previous stage's noise is counted at its own node)."""
    body, files, runs = stage_noise_deck(volts, name)
    spice.run(name, body)
    sources = {node: {} for node in RING_FETS}
    for node, kind, tag in runs:
        fits = []
        for i in range(PHASES):
            f, nz = spice.waves(spice.folder() / files[(node, kind, i)], ["density"])
            fits.append(fit_noise(f, nz["density"]))
        fits = np.array(fits)
        sources[node][kind] = (phases, fits[:, 0], fits[:, 1])
    return sources


# ---------------------------------------------------------------- detectors: switching-point noise over the slope

def _source_pwl(edge, t_first, period, vdd):
    points = ["0 0"]
    t = t_first
    while t < t_first + period:
        points += [f"{t - edge / 2:.4e} 0", f"{t + edge / 2:.4e} {vdd:g}",
                   f"{t + period / 2 - edge / 2:.4e} {vdd:g}", f"{t + period / 2 + edge / 2:.4e} 0"]
        t += period
    return " ".join(points)


def refbuf_circuit(source):
    """The reference buffer from 50 ohm with its pad, loaded by the BBPD's and DZD's clock inputs (the feedback
    inputs held low) and the logic's clock pin."""
    return [f"vsrc src 0 {source}", "rref src ref_in 50", "cpad ref_in 0 1p",
            "xbuf ref_in ckref cklogic vdd 0 refbuf", "vfb fbq 0 0",
            "xbbpd ckref fbq early vdd 0 bbpd", "xdzd ckref fbq 0 dzo dzs vdd 0 dzd", "clogic cklogic 0 2f"]


def feedback_circuit(source):
    """The DTC's output inverter (sizes from its netlist) from a bench inverter of the DTC's fb stage sizes, into
    the BBPD's and DZD's feedback inputs (their clock held low)."""
    text = (spice.ROOT / "circuits/dtc.spice").read_text()
    out = {}
    for name in ("xp_out", "xn_out", "xp_fb", "xn_fb"):
        m = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_01v8\s+w=([0-9.]+)", text, re.M)
        if not m:
            raise spice.SimError(f"{name} not found in circuits/dtc.spice")
        out[name] = float(m.group(1))
    return ([f"vsrc src 0 {source}"] + spice.inverter("fbdrv", "src", "fb", out["xn_fb"], out["xp_fb"])
            + spice.inverter("dtcout", "fb", "ckfb", out["xn_out"], out["xp_out"])
            + ["vck ckq 0 0", "xbbpd ckq ckfb early vdd 0 bbpd", "xdzd ckq ckfb 0 dzo dzs vdd 0 dzd"])


DETECTOR_BENCHES = {
    # bench: (circuit, source edge, {block: [(timing node, the input of its stage, edge)]})
    "ref": (refbuf_circuit, 1e-9, {"ref": [("xbuf.ckb", "ref_in", "fall"), ("ckref", "xbuf.ckb", "rise")]}),
    "fb": (feedback_circuit, 100e-12, {"dtc": [("ckfb", "fb", "rise")], "bbpd": [("xbbpd.fbb", "ckfb", "fall")]}),
}
DETECTORS = ("ref", "dtc", "bbpd")
SWEEP_STEP = 2e-3            # coarse DC sweep of a held input (V), then a twentieth of it over four steps: at
                             # 10 mV the BBPD's front end found another crossing 16 mV off (0.861 V against
                             # 0.878 V at tt) and 19 % more noise: the held stage's DC transfer follows the sweep
SWEEP_TOP = 0.65             # of vdd: the coarse sweep's end, from 0 V. Every held stage switched at 0.44-0.51
                             # of vdd in the sign-off run the model note names; a DC sweep steps on from its last
                             # point, so the points up to here are those of a sweep to vdd (the same bytes at
                             # ss_cold's BBPD stage, the same crossing), and 35 % fewer points (-25 % CPU there)


def _detector_head(bench):
    """A detector bench's common lines: models and cells, supply, its circuit from the source's edges."""
    circuit, edge, _ = DETECTOR_BENCHES[bench]
    vdd = spice.vdd()
    src = f"dc 0 pwl({_source_pwl(edge, 5e-9, 20e-9, vdd)})"
    return [spice.preamble(), ".option sparse  $ KLU breaks .noise", f"vdd vdd 0 {vdd:g}"] + circuit(src)


def _stages(bench):
    return [stage for stages in DETECTOR_BENCHES[bench][2].values() for stage in stages]


def edges_deck(bench, name):
    """The transient with real edges through a detector bench: the slope of each timing node."""
    probes = " ".join(f"v({n})" for n, _, _ in _stages(bench))
    return "\n".join(_detector_head(bench) + [".control", "set wr_singlescale", "tran 2p 22n 0 2p",
                                              f"wrdata {name}_tran.dat {probes}", "quit", ".endc"])


def hold_sweep_deck(bench, node, held, lo, hi, step, deck):
    """The stage's input held by a bias source (the .noise operating point, not a drive), swept lo to hi."""
    return "\n".join(_detector_head(bench) + [f"vhold {held} 0 dc 0 ac 1", ".control", "set wr_singlescale",
                                              f"dc vhold {lo:.6f} {hi:.6f} {step:g}", f"wrdata {deck}.dat v({node})",
                                              "quit", ".endc"])


def hold_noise_deck(bench, node, held, bias, deck):
    """The stage's output noise with its input held at bias."""
    return "\n".join(_detector_head(bench) + [f"vhold {held} 0 dc 0 ac 1", ".control", f"alter vhold dc = {bias:.7f}",
                                              f"noise v({node}) vhold {NOISE_SWEEP}", "setplot noise2",
                                              "print onoise_total", "quit", ".endc"])


def switching_jitter(bench, name):
    """Timing noise (s RMS) of each block on a detector bench: for each stage that times it, the stage's own noise
    as the integrated .noise voltage at its output, with its input held at the point that puts the output at
    mid-supply (a DC sweep from 0 to SWEEP_TOP of vdd, then a finer one about its crossing; the stages before it
    are counted at their own outputs), over the output's slope in one transient
    with real edges; the stages add in power. The noise from 1 kHz up is taken as white timing noise of each edge.
    Returns {block: (rms, {node: rms})}."""
    blocks = DETECTOR_BENCHES[bench][2]
    vdd = spice.vdd()
    spice.run(f"{name}_edges", edges_deck(bench, name))
    t, tw = spice.waves(spice.folder() / f"{name}_tran.dat", [n for n, _, _ in _stages(bench)])
    found = {}
    for block, stages in blocks.items():
        total = 0.0
        parts = {}
        for node, held, direction in stages:
            rate = slope(t, tw[node], vdd / 2, direction)
            tag = node.replace(".", "_")
            lo, hi, step = 0.0, SWEEP_TOP * vdd, SWEEP_STEP
            for sweep in ("coarse", "fine"):
                deck = f"{name}_{tag}_{sweep}"
                spice.run(deck, hold_sweep_deck(bench, node, held, lo, hi, step, deck))
                values, out = spice.waves(spice.folder() / f"{deck}.dat", ["v"])
                bias = crossing_input(values, out["v"], vdd / 2)
                lo, hi, step = bias - 2 * step, bias + 2 * step, step / 20
            deck = f"{name}_{tag}_noise"
            log = spice.run(deck, hold_noise_deck(bench, node, held, bias, deck), measures=("onoise_total",))
            parts[node] = spice.measure(log, "onoise_total") / rate
            total += parts[node] ** 2
        found[block] = (float(np.sqrt(total)), parts)
    return found


def decks(band):
    """Every deck of the part at this corner, without running: those that follow an earlier run at the nominal
    values they name (the kick runs from the warm run's point with no .ic, the ring's bias points and the held
    inputs at mid-supply)."""
    vdd = spice.vdd()
    warm = dco.Warm((band, FINE), KICK_START - KICK_LEAD, {})
    kick_note = (f"* warm start: nominal, not from isf_warm: ({band}, {FINE}) at {warm.time * 1e9:g} ns, "
                 "no .ic lines\n")
    out = [("isf_warm", warm_deck(band))]
    out += [(name, kick_note + kick_deck(band, scale, name, warm, count)[0])
            for name, scale, count in (("isf_kick_base", 0.0, KICKS), ("isf_kick_4fc", 1.0, KICKS),
                                       ("isf_kick_8fc", 2.0, DOUBLED_KICKS))]
    mid = {n: np.full(PHASES, vdd / 2) for n in ("n1", "n2", "n3")}
    out.append(("ring_noise", f"* bias points: nominal, not from isf_kick_base: every ring node at {vdd / 2:g} V\n"
                + stage_noise_deck(mid)[0]))
    for bench in DETECTOR_BENCHES:
        name = f"{bench}_noise"
        out.append((f"{name}_edges", edges_deck(bench, name)))
        for node, held, _ in _stages(bench):
            tag = node.replace(".", "_")
            note = f"* held input: nominal, not from the coarse sweep: {vdd / 2:g} V\n"
            out += [(f"{name}_{tag}_coarse", hold_sweep_deck(bench, node, held, 0.0, SWEEP_TOP * vdd, SWEEP_STEP,
                                                               f"{name}_{tag}_coarse")),
                    (f"{name}_{tag}_fine", note + hold_sweep_deck(bench, node, held, vdd / 2 - 2 * SWEEP_STEP,
                                                                    vdd / 2 + 2 * SWEEP_STEP, SWEEP_STEP / 20,
                                                                    f"{name}_{tag}_fine")),
                    (f"{name}_{tag}_noise", note + hold_noise_deck(bench, node, held, vdd / 2, f"{name}_{tag}_noise"))]
    return out


# ---------------------------------------------------------------- the model bench's noise part

def first_jobs(band):
    """The three kick runs (0, 4 and 8 fC; the longest decks of the part), each (function, band) to be called with
    warm_job's start as its last argument: queued with the model bench's DCO ladder."""
    return [(base_job, band), (kicked_job, band), (doubled_job, band)]


def later_jobs():
    """The detectors' switching-point decks: queued behind the model bench's dense DCO runs."""
    return [(switching_jitter, bench, f"{bench}_noise") for bench in DETECTOR_BENCHES]


def collect(band, kick_jobs, detector_jobs, kt, table, window, lag):
    """The part's measurements from its finished jobs, with the model bench's own DCO fine gain at 812.5 MHz,
    DTC table, detector window and retime lag (one measurement of each in the bench). Writes the run's record
    (noise_measured.pkl), read back only by a rerun of the model part (python3 -m sulvo.noise)."""
    (base_edges, sources), (kicked_edges, plan), (doubled_edges, doubled_plan) = (job.result() for job in kick_jobs)
    isf, period, scatter = isf_from_run(base_edges, kicked_edges, plan)
    doubled, _, _ = doubled_isf(base_edges, doubled_edges, doubled_plan)
    detectors = {}
    for job in detector_jobs:
        detectors.update(job.result())
    if sorted(detectors) != sorted(DETECTORS):
        raise spice.SimError(f"detector benches gave {sorted(detectors)}, not {sorted(DETECTORS)}")
    measured = dict(isf=isf, isf_doubled=doubled, period=period, scatter=scatter, sources=sources, kt=kt, band=band, table=table,
                    window=window, lag=lag, detectors=detectors)
    with open(spice.folder() / "noise_measured.pkl", "wb") as out:
        pickle.dump(measured, out)
    return measured


def dco_phase_noise(measured):
    """The DCO's L(f) at 812.5 MHz from the kicks and the stages' noise, and the ring's own frequency."""
    f_ring = 1 / measured["period"]
    isf = {}
    for node, (phases, h) in measured["isf"].items():
        order = np.argsort(phases)       # by phase (np.interp's periodic mode sorts too; this fixes ties)
        isf[node] = (phases[order], h[order])
    found = phase_noise(f_ring, isf, measured["sources"], NODE_WEIGHT)
    scale = (F_OUT / f_ring) ** 2     # the same sensitivities at 812.5 MHz: L goes as f0^2 at a fixed diffusion
    return noise.DcoNoise(F_OUT, found.white * scale, found.flicker * scale), f_ring


def loop_run(measured, dco_noise, sigma_ref, sigma_fb, **change):
    """The noisy loop at 812.5 MHz on the measured blocks (a DCO of the measured fine gain about 812.5 MHz) in the
    shipped state (the register reset, every LMS on), but for a preset start in tracking: the run's DCO is one band
    about the channel, where no band search or integer-N acquisition can run (change: other values, for trials).
    Returns noise.analyse's figures, the settings and the update share."""
    kt, table, window = measured["kt"], measured["table"], measured["window"]
    blocks = plant.blocks(plant.ChannelDco(T_REF / N, kt), table, window, measured["lag"])
    settings = presets.shipped(measured["band"], FINE, table.tap, table.lsb, **{"preset_start": 1, **change})
    run = noise.run(blocks, settings, N, dco_noise, sigma_ref, sigma_fb, RECORD, skip=SETTLE_CYCLES, seed=SEED)
    share = float(np.mean((run["t_div"][1:] - run["t_ref"][:-1] - blocks.update_delay) / T_REF))
    return noise.analyse(run, blocks, settings, N, kt, F_OUT, share), settings, share


def detector_sigmas(measured):
    rms = measured["detectors"]
    return rms["ref"][0], float(np.hypot(rms["dtc"][0], rms["bbpd"][0]))


def gain_trial(measured, steps=((0, 4), (0, 5), (0, 6), (1, 0)), mu_w=None):
    """Tracking steps (beta_trk, beta_trk_frac: whole and sixteenths of a fine LSB; alpha at the step / BB_RATIO)
    other than the shipped one, and the shipped one: a study on a run's record, printed as comments, never a
    figure. mu_w: the stage weights' LMS step for the trial (None: the shipped one)."""
    dco_noise, _ = dco_phase_noise(measured)
    sigma_ref, sigma_fb = detector_sigmas(measured)
    for step in (*steps, None):
        change = {} if mu_w is None else dict(mu_w=mu_w)
        if step is not None:
            sixteenths = 16 * step[0] + step[1]
            change |= dict(beta_trk=step[0], beta_trk_frac=step[1],
                           alpha_trk=max(1, round(sixteenths * 16 / presets.BB_RATIO)))
        try:
            found, settings, _ = loop_run(measured, dco_noise, sigma_ref, sigma_fb, **change)
        except ValueError as failed:
            print(f"# trial {step} mu_w {change.get('mu_w')}: {failed}", flush=True)
            continue
        lsb = loop.tracking_step(settings)
        print(f"# trial beta_trk {settings.beta_trk} + {settings.beta_trk_frac}/16, alpha_trk {settings.alpha_trk}, "
              f"mu_w {settings.mu_w}{' (shipped)' if step is None else ''} (step {N * lsb * measured['kt'] * 1e12:.2f}"
              f" ps): error {found['sigma_error'] * 1e12:.2f} ps rms, jitter {found['jitter'] * 1e12:.2f} ps, "
              f"bandwidth {found['bw'] / 1e6:.2f} MHz (linear {found['bw_linear'] / 1e6:.2f})", flush=True)


def figures(measured):
    """The DCO's phase noise and the detectors' jitter from the measurements, then the noisy loop run. Figures
    other than the rows' are named est_: estimates from simulated sensitivities and device noise."""
    print("# noise estimates: DCO impulse sensitivity (kicks) and .noise, detectors' switching-point .noise, "
          "the sampled loop with that noise (schematic, this corner, this run)", flush=True)
    isf, scatter, detector_rms = measured["isf"], measured["scatter"], measured["detectors"]
    for node, (phases, h) in isf.items():
        phases_2, h_2 = measured["isf_doubled"][node]   # the node's first kicks (DOUBLED_KICKS), in kick order
        ratio, apart = linearity(h[:len(h_2)], h_2, phases[:len(phases_2)], phases_2)
        spice.figure(f"est_isf_{node}_double_ratio", ratio)
        spice.figure(f"est_isf_{node}_pair_apart_pct", apart * 100)   # of a cycle between a kick in the two runs
        if abs(ratio - 1) > LINEAR_TOLERANCE:
            raise spice.SimError(f"kicks on {node} not linear: doubled charge gives {ratio:.2f} x the sensitivity")
        spice.figure(f"est_isf_{node}_peak_fs_per_fc", np.max(np.abs(h)))   # s/C = fs/fC
    spice.figure("est_isf_scatter_fs", scatter * 1e15)      # kicked - base within a window: numerical noise
    dco_noise, f_ring = dco_phase_noise(measured)
    spice.figure("est_dco_kicked_mhz", f_ring / 1e6)
    spice.figure("est_dco_l_1mhz_dbc", 10 * np.log10(dco_noise.level(1e6)))
    spice.figure("est_dco_l_100khz_dbc", 10 * np.log10(dco_noise.level(1e5)))
    spice.figure("est_dco_flicker_corner_khz", dco_noise.corner / 1e3)
    spice.figure("est_dco_step_fs_per_cycle", np.sqrt(dco_noise.diffusion() * T_REF) * 1e15)
    for block, (rms, parts) in detector_rms.items():
        spice.figure(f"est_{block}_jitter_fs", rms * 1e15)
        for node, value in parts.items():
            print(f"# {block}: {node} {value * 1e15:.1f} fs", flush=True)
    sigma_ref, sigma_fb = detector_sigmas(measured)

    start = time.process_time()
    found, settings, share = loop_run(measured, dco_noise, sigma_ref, sigma_fb)
    print(f"# noisy run: the shipped registers (mu_g {settings.mu_g}, mu_w {settings.mu_w}, tracking step "
          f"{loop.tracking_step(settings):.4g} LSB) but a preset start in tracking (the run's DCO is one "
          f"band), seed {SEED}, {RECORD} cycles after {SETTLE_CYCLES}", flush=True)
    spice.figure("noisy_beta_trk", settings.beta_trk)
    spice.figure("noisy_alpha_trk", settings.alpha_trk)
    spice.figure("noisy_mu_g", settings.mu_g)
    spice.figure("noisy_mu_w", settings.mu_w)
    spice.figure("noisy_beta_trk_frac", settings.beta_trk_frac)
    spice.figure("bb_step_trk_ps", N * loop.tracking_step(settings) * measured["kt"] * 1e12)
    spice.figure("est_error_rms_ps", found["sigma_error"] * 1e12)
    # the error's deterministic part (the phases' means: the DTC's residual on each residue, the spur bench's) and
    # its random part (within the phases); only the random part enters the linear form's quantization noise
    spice.figure("est_error_deterministic_ps", found["sigma_deterministic"] * 1e12)
    spice.figure("est_error_random_ps", found["sigma_random"] * 1e12)
    spice.figure("est_error_random_share_pct", 100 * (found["sigma_random"] / found["sigma_error"]) ** 2)
    spice.figure("est_kbpd_per_ps", found["kbpd"] * 1e-12)
    spice.figure("jitter_rms_ps", found["jitter"] * 1e12)
    spice.figure("bandwidth_mhz", found["bw"] / 1e6)
    spice.figure("est_bandwidth_linear_mhz", found["bw_linear"] / 1e6)
    spice.figure("est_h_coherence", found["coherence_dco"])
    # linear estimate of the jitter by source, on the run's own detector gain
    system = linear.closed_loop(found["kbpd"], N, measured["kt"], settings.alpha_trk,
                                loop.tracking_step(settings), share,
                                T_REF)
    parts = noise.linear_spectrum(found["freqs"], system, dco_noise, np.hypot(sigma_ref, sigma_fb),
                                  found["sigma_random"], T_REF)
    rms = {name: noise.integrate(found["freqs"], sx) for name, sx in parts.items()}
    total = noise.integrate(found["freqs"], sum(parts.values()))
    spice.figure("est_jitter_linear_ps", total * 1e12)
    for name, value in rms.items():
        spice.figure(f"est_linear_{name}_ps", value * 1e12)
        spice.figure(f"est_linear_{name}_share_pct", 100 * (value / total) ** 2)   # share of the power
    # DCO noise between the reference samples (a Brownian bridge, cycle mean D T / 6): mostly above 25 MHz
    spice.figure("est_dco_between_samples_ps", np.sqrt(dco_noise.diffusion() * T_REF / 6) * 1e12)
    spice.figure("noise_model_cpu_s", time.process_time() - start)
    np.savez(spice.folder() / "noise.npz", freqs=found["freqs"], sx_out=found["sx"], l_out=found["l_out"],
             h_freqs=found["h_freqs"], h=found["h"], **{f"linear_{k}": v for k, v in parts.items()},
             dco_white=dco_noise.white, dco_flicker=dco_noise.flicker, f0=F_OUT,
             **{f"isf_{n}_phase": v[0] for n, v in isf.items()}, **{f"isf_{n}_h": v[1] for n, v in isf.items()})


def main():
    """The model part again on a model bench run's record: its figures (--measured) or the gain trial (--trial)."""
    if len(sys.argv) != 3 or sys.argv[1] not in ("--measured", "--trial"):
        raise SystemExit("usage: python3 -m sulvo.noise --measured | --trial RUN/noise_measured.pkl "
                         "(the simulations run in the model bench)")
    print(f"# model part rerun on the simulations recorded in {sys.argv[2]} (estimates; model on the schematic's "
          "simulated noise)", flush=True)
    with open(sys.argv[2], "rb") as record:
        (figures if sys.argv[1] == "--measured" else gain_trial)(pickle.load(record))


if __name__ == "__main__":
    main()
