"""Noise bench: the DCO's impulse sensitivity from charge kicks in one transient and its stages' device noise at the
cycle's bias points (.noise) give its phase noise (Hajimiri-Lee); the reference buffer, the DTC's output stage and
the BBPD's front end give timing noise at their switching points; the sampled loop with that noise gives jitter and
bandwidth. Every figure is an estimate from this run's simulations at this corner and the loop model."""

import pickle
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

from model import linear, noise, plant
from sulvo import measure, spice
from sulvo.benches import dco, detector, dtc
from sulvo.benches import loop as loop_bench
from sulvo.benches import model as model_bench
from sulvo.benches import spur

F_OUT = loop_bench.F_TARGET
N = loop_bench.N_TARGET
T_REF = 1 / 50e6
FINE = 128                   # fine code of the kicked ring: mid-range, as in lock
KICKS = 40                   # alternately into n3 and n1 (n2 has n3's stage and load)
KICK_SPACING = 5e-9          # ~4 periods: the shift settles within one edge after a kick
KICK_CHARGE = 4e-15          # ~1 % of n3's charge swing (~0.5 pC), ~2 % of n1's
KICK_WIDTH = 10e-12          # trapezoid: 2 ps edges, 8 ps flat
RECOVER = 1.5e-9             # the shift is read on the edges after this: at tt it then moves 1.2 fs rms over the
                             # rest of the stretch, against shifts of 625 fs rms
TSTEP = 6e-12                # ~T/200: jitter needs 200 steps a cycle
GOLDEN = (np.sqrt(5) - 1) / 2
PHASES = 16                  # bias points over the cycle for .noise
NOISE_SWEEP = "dec 8 1e3 1e11"
LINEAR_TOLERANCE = 0.15      # doubled kicks: the phase shift doubles within this share
RING_FETS = {"n3": ("xpr3", "xnr3"), "n1": ("xpr1", "xnr1")}   # stage driving each kicked node
STAGE_INPUT = {"n3": "n2", "n1": "n3"}
NODE_WEIGHT = {"n3": 2, "n1": 1}    # n2's stage and load are n3's, so n3 counts twice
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
    """The swept input value at which out crosses level (first crossing either way, linear interpolation)."""
    found = measure.crossings(sweep, out, level, "both")
    if len(found) == 0:
        raise ValueError(f"output never crosses {level} V over the sweep")
    return float(found[0])


# ---------------------------------------------------------------- DCO: kicks and stage noise

def kick_times(period):
    """Kick centres: one after the ring settles, then every KICK_SPACING plus a golden share of a period."""
    start = dco.START + 10e-9
    return np.array([start + k * KICK_SPACING + ((k * GOLDEN) % 1) * period for k in range(KICKS)])


def kick_source(name, node, times, charge):
    """A short current pulse into a ring node at each time (the impulse-sensitivity stimulus, not a drive)."""
    amp = charge / (KICK_WIDTH - 2e-12)
    points = ["0 0"]
    for t in times:
        ps = [round((t - KICK_WIDTH / 2) * 1e12 + d) for d in (0, 2, KICK_WIDTH * 1e12 - 2, KICK_WIDTH * 1e12)]
        points += [f"{ps[0]}p 0", f"{ps[1]}p {amp:.6g}", f"{ps[2]}p {amp:.6g}", f"{ps[3]}p 0"]
    return f"{name} 0 xdco.{node} PWL({' '.join(points)})"


def kick_run(band, charge, name):
    """One transient of the DCO at (band, FINE) with KICKS kicks; returns time, the ring nodes, the kicks by node.
    Charge 0 keeps the sources at zero: the baseline run has the kicked runs' breakpoints and time steps."""
    period = 1 / F_OUT
    times = kick_times(period)
    by_node = {"n3": times[0::2], "n1": times[1::2]}
    stop = times[-1] + KICK_SPACING
    extra = [f"* charge kicks of {charge * 1e15:g} fC: impulse sensitivity of the ring's timing"]
    extra += [kick_source(f"ik_{node}", node, at, charge) for node, at in by_node.items()]
    body, _ = dco.deck([(band, FINE)], name, until=stop, tmax=TSTEP, extra=extra,
                       probes=("v(xdco.n1)", "v(xdco.n2)", "v(xdco.n3)"))
    spice.run(name, body)
    t, w = spice.waves(spice.folder() / f"{name}.dat", ["n1", "n2", "n3"])
    return t, w, times, by_node


def ring_edges(run):
    t, w = run[0], run[1]
    edges = measure.crossings(t, w["n3"], spice.vdd() / 2, "rise")
    return edges[edges > dco.START]


def isf_from_run(base, kicked, charge):
    """Per node: kick phases and timing sensitivity h = shift / charge (s/C) of a kicked run against the baseline
    run; the period and the scatter of the shifts' windows."""
    times, by_node = kicked[2], kicked[3]
    phases, shifts, period, scatter = kick_shifts(ring_edges(base), ring_edges(kicked), times)
    found = {}
    for node, at in by_node.items():
        pick = np.isin(times, at)
        order = np.argsort(phases[pick])
        found[node] = (phases[pick][order], shifts[pick][order] / charge)
    return found, period, scatter


def bias_points(t, w, edges):
    """Ring node voltages at PHASES phases of one period, after a rising n3 edge before the first kick."""
    t0, t1 = edges[2], edges[3]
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


def stage_noise(phases, volts, name="ring_noise"):
    """Short-circuit noise current of each ring device into its node at every bias point (.noise: the gate and the
    drain held at the cycle's voltages; the previous stage's noise is counted at its own node)."""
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
    spice.run(name, "\n".join(lines))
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
            "xbbpd ckref fbq early vdd 0 bbpd", "xdzd ckref fbq dzo dzs vdd 0 dzd", "clogic cklogic 0 2f"]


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
            + ["vck ckq 0 0", "xbbpd ckq ckfb early vdd 0 bbpd", "xdzd ckq ckfb dzo dzs vdd 0 dzd"])


DETECTORS = {
    # block: (circuit, source edge, [(timing node, the input of its stage, edge)])
    "ref": (refbuf_circuit, 1e-9, [("xbuf.ckb", "ref_in", "fall"), ("ckref", "xbuf.ckb", "rise")]),
    "dtc": (feedback_circuit, 100e-12, [("ckfb", "fb", "rise")]),
    "bbpd": (feedback_circuit, 100e-12, [("xbbpd.fbb", "ckfb", "fall")]),
}


def switching_jitter(block, name):
    """Timing noise (s RMS) of a block: for each stage that times it, the stage's own noise as the integrated
    .noise voltage at its output, with its input held at the point that puts the output at mid-supply (the
    stages before it are counted at their own outputs), over the output's slope in a transient with real edges;
    the stages add in power. The noise from 1 kHz up is taken as white timing noise of each edge."""
    circuit, edge, nodes = DETECTORS[block]
    vdd = spice.vdd()
    head = [spice.preamble(), ".option sparse  $ KLU breaks .noise", f"vdd vdd 0 {vdd:g}"]
    src = f"dc 0 pwl({_source_pwl(edge, 5e-9, 20e-9, vdd)})"
    probes = " ".join(f"v({n})" for n, _, _ in nodes)
    body = head + circuit(src) + [".control", "set wr_singlescale", "tran 2p 22n 0 2p",
                                  f"wrdata {name}_tran.dat {probes}", "quit", ".endc"]
    spice.run(f"{name}_edges", "\n".join(body))
    t, tw = spice.waves(spice.folder() / f"{name}_tran.dat", [n for n, _, _ in nodes])
    total = 0.0
    parts = {}
    for node, held, direction in nodes:
        rate = slope(t, tw[node], vdd / 2, direction)
        tag = node.replace(".", "_")
        # the stage's input held by a bias source (the .noise operating point, not a drive)
        hold = head + circuit(src) + [f"vhold {held} 0 dc 0 ac 1"]
        lo, hi, step = 0.0, vdd, 2e-3
        for sweep in ("coarse", "fine"):
            deck = hold + [".control", "set wr_singlescale", f"dc vhold {lo:.6f} {hi:.6f} {step:g}",
                           f"wrdata {name}_{tag}_{sweep}.dat v({node})", "quit", ".endc"]
            spice.run(f"{name}_{tag}_{sweep}", "\n".join(deck))
            values, out = spice.waves(spice.folder() / f"{name}_{tag}_{sweep}.dat", ["v"])
            bias = crossing_input(values, out["v"], vdd / 2)
            lo, hi, step = bias - 2 * step, bias + 2 * step, step / 20
        deck = hold + [".control", f"alter vhold dc = {bias:.7f}", f"noise v({node}) vhold {NOISE_SWEEP}",
                       "setplot noise2", "print onoise_total", "quit", ".endc"]
        log = spice.run(f"{name}_{tag}_noise", "\n".join(deck), measures=("onoise_total",))
        parts[node] = spice.measure(log, "onoise_total") / rate
        total += parts[node] ** 2
    return float(np.sqrt(total)), parts


# ---------------------------------------------------------------- the run

def measure_blocks():
    """Every simulation of the bench, three ngspice runs at a time, the kicks (the longest chain) first."""
    band = dco.FINE_BAND[spice.corner()]
    wall = time.monotonic()
    earlier = set(spice.folder().glob("*.log"))   # another bench's decks in the same folder (a chained command)
    with ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(kick_run, band, q, f"isf_kick_{round(q * 1e15)}fc")
                for q in (0.0, KICK_CHARGE, 2 * KICK_CHARGE)]
        kt_run = pool.submit(spur.fine_gain, "noise_dco_kt")
        dtc_run = pool.submit(dtc.delays, model_bench.DTC_CODES, "noise_dtc_codes")
        window_run = pool.submit(detector.dead_zone, "noise_detector")
        jitters = {b: pool.submit(switching_jitter, b, f"{b}_noise") for b in DETECTORS}
        base, single, double = (r.result() for r in runs)
        isf, period, scatter = isf_from_run(base, single, KICK_CHARGE)
        isf2, _, scatter2 = isf_from_run(base, double, 2 * KICK_CHARGE)
        phases, volts = bias_points(base[0], base[1], ring_edges(base))
        sources = pool.submit(stage_noise, phases, volts).result()
        (_, kt), table, window = kt_run.result(), plant.Dtc(model_bench.DTC_CODES, dtc_run.result()), window_run.result()
        detector_rms = {b: job.result() for b, job in jitters.items()}
    spice.figure("block_runs_wall_min", (time.monotonic() - wall) / 60)
    cpu = {}   # each deck's own CPU time, as spice.run logs it
    for log in sorted(set(spice.folder().glob("*.log")) - earlier):
        match = re.search(r"ngspice CPU time: ([0-9.]+) s", log.read_text())
        if match:
            cpu[log.stem] = float(match.group(1))
            print(f"# ngspice CPU s: {log.stem} {cpu[log.stem]:.1f}", flush=True)
    spice.figure("ngspice_cpu_s", sum(cpu.values()))
    measured = dict(isf=isf, isf2=isf2, period=period, scatter=scatter, scatter2=scatter2, sources=sources, kt=kt,
                    band=band, table=table, window=window, detectors=detector_rms)
    # the run's record of what it measured; read back only by a rerun of the model part (--measured)
    with open(spice.folder() / "measured.pkl", "wb") as out:
        pickle.dump(measured, out)
    return measured


def dco_phase_noise(measured):
    """The DCO's L(f) at 812.5 MHz from the kicks and the stages' noise, and the ring's own frequency."""
    f_ring = 1 / measured["period"]
    found = phase_noise(f_ring, measured["isf"], measured["sources"], NODE_WEIGHT)
    scale = (F_OUT / f_ring) ** 2     # the same sensitivities at 812.5 MHz: L goes as f0^2 at a fixed diffusion
    return noise.DcoNoise(F_OUT, found.white * scale, found.flicker * scale), f_ring


def loop_run(measured, dco_noise, sigma_ref, sigma_fb, **change):
    """The noisy loop at 812.5 MHz on the measured blocks, registers of design() (change: other values, for
    trials), the gain LMS on as the model bench runs it on the same 14-code DTC table (the stage weights' LMS needs
    every tap, as the spur bench measures them: on this table it reached cal_error at ff_hot). Returns
    noise.analyse's figures, the settings and the update share."""
    kt, table, window = measured["kt"], measured["table"], measured["window"]
    blocks = plant.blocks(spur.ChannelDco(T_REF / N, kt), table, window, 0.0)
    base = loop_bench.design(measured["band"], FINE, kt, table.tap, table.lsb, window["tau_dz"])
    settings = loop_bench.model.Settings(**{**vars(base), "lms_enable": 1, "mu_g": model_bench.LMS_MU_G,
                                            "mu_w": model_bench.LMS_MU_W, "lms_hp": model_bench.LMS_HP, **change})
    run = noise.run(blocks, settings, N, dco_noise, sigma_ref, sigma_fb, RECORD, skip=SETTLE_CYCLES, seed=SEED)
    share = float(np.mean((run["t_div"][1:] - run["t_ref"][:-1] - blocks.update_delay) / T_REF))
    return noise.analyse(run, blocks, settings, N, kt, F_OUT, share), settings, share


def gain_trial(measured, betas=(1, 2, 3)):
    """Tracking gains other than design()'s (alpha at beta / BB_RATIO, as design() sets it): a study, printed as
    comments, never a figure."""
    dco_noise, _ = dco_phase_noise(measured)
    rms = measured["detectors"]
    sigma_fb = np.hypot(rms["dtc"][0], rms["bbpd"][0])
    for beta in betas:
        alpha = max(1, round(beta * 256 / loop_bench.BB_RATIO))
        found, _, _ = loop_run(measured, dco_noise, rms["ref"][0], sigma_fb, beta_trk=beta, alpha_trk=alpha)
        print(f"# trial beta_trk = {beta}, alpha_trk = {alpha} (step {N * beta * measured['kt'] * 1e12:.2f} ps): "
              f"error {found['sigma_error'] * 1e12:.2f} ps rms, jitter {found['jitter'] * 1e12:.2f} ps, "
              f"bandwidth {found['bw'] / 1e6:.2f} MHz (linear {found['bw_linear'] / 1e6:.2f})", flush=True)


def model_figures(measured):
    """The DCO's phase noise and the detectors' jitter from the measurements, then the noisy loop run."""
    isf, isf2, scatter, scatter2 = (measured[k] for k in ("isf", "isf2", "scatter", "scatter2"))
    kt, detector_rms = measured["kt"], measured["detectors"]

    # linearity: the doubled kicks' sensitivity against the single's
    for node in isf:
        ratio = np.sum(isf2[node][1] * isf[node][1]) / np.sum(isf[node][1] ** 2)
        spice.figure(f"isf_{node}_double_ratio", ratio)
        if abs(ratio - 1) > LINEAR_TOLERANCE:
            raise spice.SimError(f"kicks on {node} not linear: doubled charge gives {ratio:.2f} x the sensitivity")
        spice.figure(f"isf_{node}_peak_fs_per_fc", np.max(np.abs(isf[node][1])))   # s/C = fs/fC
    spice.figure("isf_scatter_fs", scatter * 1e15)      # kicked - base within a window: the edges' numerical noise
    spice.figure("isf_scatter2_fs", scatter2 * 1e15)
    dco_noise, f_ring = dco_phase_noise(measured)
    spice.figure("dco_kicked_mhz", f_ring / 1e6)
    spice.figure("dco_l_1mhz_dbc", 10 * np.log10(dco_noise.level(1e6)))
    spice.figure("dco_l_100khz_dbc", 10 * np.log10(dco_noise.level(1e5)))
    spice.figure("dco_flicker_corner_khz", dco_noise.corner / 1e3)
    spice.figure("dco_step_fs_per_cycle", np.sqrt(dco_noise.diffusion() * T_REF) * 1e15)
    for block, (rms, parts) in detector_rms.items():
        spice.figure(f"{block}_jitter_fs", rms * 1e15)
        for node, value in parts.items():
            print(f"# {block}: {node} {value * 1e15:.1f} fs", flush=True)
    sigma_ref = detector_rms["ref"][0]
    sigma_fb = np.hypot(detector_rms["dtc"][0], detector_rms["bbpd"][0])

    start = time.process_time()
    spice.figure("kt_fs", kt * 1e15)
    found, settings, share = loop_run(measured, dco_noise, sigma_ref, sigma_fb)
    spice.figure("beta_trk", settings.beta_trk)
    spice.figure("alpha_trk", settings.alpha_trk)
    spice.figure("bb_step_trk_ps", N * settings.beta_trk * kt * 1e12)
    spice.figure("error_rms_ps", found["sigma_error"] * 1e12)
    spice.figure("kbpd_per_ps", found["kbpd"] * 1e-12)
    spice.figure("jitter_rms_ps", found["jitter"] * 1e12)
    spice.figure("bandwidth_mhz", found["bw"] / 1e6)
    spice.figure("bandwidth_linear_mhz", found["bw_linear"] / 1e6)
    spice.figure("h_coherence", found["coherence_dco"])
    # linear estimate of the jitter by source, on the run's own detector gain
    system = linear.closed_loop(found["kbpd"], N, kt, settings.alpha_trk, settings.beta_trk, share, T_REF)
    parts = noise.linear_spectrum(found["freqs"], system, dco_noise, np.hypot(sigma_ref, sigma_fb),
                                  found["sigma_error"], T_REF)
    for name, sx in parts.items():
        spice.figure(f"linear_{name}_ps", noise.integrate(found["freqs"], sx) * 1e12)
    spice.figure("jitter_linear_ps", noise.integrate(found["freqs"], sum(parts.values())) * 1e12)
    # DCO noise between the reference samples (a Brownian bridge, cycle mean D T / 6): mostly above 25 MHz
    spice.figure("dco_between_samples_ps", np.sqrt(dco_noise.diffusion() * T_REF / 6) * 1e12)
    spice.figure("model_cpu_s", time.process_time() - start)
    np.savez(spice.folder() / "noise.npz", freqs=found["freqs"], sx_out=found["sx"], l_out=found["l_out"],
             h_freqs=found["h_freqs"], h=found["h"], **{f"linear_{k}": v for k, v in parts.items()},
             dco_white=dco_noise.white, dco_flicker=dco_noise.flicker, f0=F_OUT,
             **{f"isf_{n}_phase": v[0] for n, v in isf.items()}, **{f"isf_{n}_h": v[1] for n, v in isf.items()})


def main():
    print("# estimates from this run's simulations (schematic, corner as run) and the loop model", flush=True)
    if len(sys.argv) == 3 and sys.argv[1] in ("--measured", "--trial"):   # on a run's measured.pkl
        print(f"# model part rerun on the simulations recorded in {sys.argv[2]}", flush=True)
        with open(sys.argv[2], "rb") as record:
            (model_figures if sys.argv[1] == "--measured" else gain_trial)(pickle.load(record))
    elif len(sys.argv) == 1:
        model_figures(measure_blocks())
    else:
        raise SystemExit("usage: python3 -m sulvo.benches.noise [--measured | --trial RUN/measured.pkl]")


if __name__ == "__main__":
    main()
