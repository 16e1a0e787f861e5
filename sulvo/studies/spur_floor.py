"""The noiseless loop's own spur floor (the spur bench's linear-DTC runs) on one sign-off run's block tables: what sets
it, logic changes that lower it, and its sensitivity to white timing noise at the detector (a hypothetical input).
`make model-spur-floor RUNS=<sign-off spec folder> RUN_LABEL=<its name>` writes doc/notes/spur_floor.txt."""

import dataclasses
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import loop, plant, presets, spectrum
from sulvo import spice
from sulvo.benches import model as model_bench
from sulvo.benches import spur

SPUR_TABLES = ("tt", "ss_cold", "ff_hot") + tuple(f"tt_sample_{i}" for i in range(1, 6))
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")
WINDOW_KEYS = ("bbpd_zero", "dz_lo", "dz_hi", "tau_dz")
CYCLE_PERIODS = (2, 16)        # reference cycles: the bang-bang limit cycle's line is sought among these
GAIN_TOLERANCE = 0.01          # cold start: the LMS gain is converged once within 1 % of T_DCO / tap to the end
NOISE_RMS = (0.3e-12, 1e-12, 3e-12)
NOISE_SEED = 1
GAIN_CHANNEL = 0.25            # N = 16.25: the gain row's channel
SIGN_SIGN = "sign-sign gain LMS, lms_hp = 0"
# Logic levers: register changes on top of design()'s (a function of its settings where they scale with it).
# As built: the gain LMS sign-data on the residue high-passed at 2^-2 (lms_hp = 2).
LEVERS = {
    "as built, lms_hp = 2": lambda s: dict(lms_hp=2),
    SIGN_SIGN: lambda s: dict(lms_hp=0),
    "high-passed gain LMS, lms_hp = 1": lambda s: dict(lms_hp=1),
    "high-passed gain LMS, lms_hp = 3": lambda s: dict(lms_hp=3),
    "integral step alpha_trk / 2": lambda s: dict(lms_hp=2, alpha_trk=max(1, s.alpha_trk // 2)),
    "proportional step beta_trk x 2": lambda s: dict(lms_hp=2, beta_trk=2 * s.beta_trk),
    "gain LMS step mu_g = 3": lambda s: dict(lms_hp=2, mu_g=3),
}
AS_BUILT = next(iter(LEVERS))
# the stimulus check runs LMS off: only the loop-gain levers change it
GEAR_LEVERS = (AS_BUILT, "integral step alpha_trk / 2", "proportional step beta_trk x 2")


def spur_tables(runs):
    """{table: (Dtc, window, kt, band)} from each spur run's blocks.npz and command.log under runs/spur/."""
    found = {}
    for name in SPUR_TABLES:
        folder = Path(runs) / "spur" / name
        record = np.load(folder / "blocks.npz")           # a missing run raises here
        missing = [k for k in ("dtc_t0", "dtc_coarse", "dtc_fine", "kt") + WINDOW_KEYS if k not in record.files]
        band = re.search(r"^dco_band = (\d+)", (folder / "command.log").read_text(), re.M)
        if missing or band is None or record["dtc_coarse"].shape != (32,) or record["dtc_fine"].shape != (128,):
            raise ValueError(f"{folder}: not a spur run's record ({', '.join(missing) or 'dco_band or table size'})")
        codes = [(dc, 0) for dc in range(32)] + [(0, df) for df in range(1, 128)]
        t0 = float(record["dtc_t0"])
        table = plant.Dtc(codes, np.r_[t0 + record["dtc_coarse"], t0 + record["dtc_fine"][1:]])
        found[name] = table, {k: float(record[k]) for k in WINDOW_KEYS}, float(record["kt"]), int(band.group(1))
    return found


def model_tables(runs):
    """{corner: (blocks, settings, Dco, Dtc)} from each model run's blocks.npz under runs/model/, as its bench
    built them."""
    found = {}
    for corner in MODEL_CORNERS:
        record = np.load(Path(runs) / "model" / corner / "blocks.npz")
        low, high = record["period_fine0"], record["period_fine255"]
        if low.shape != (plant.COARSE_CODES,) or high.shape != low.shape:
            raise ValueError(f"{corner}: the model run's record has no period at every coarse code")
        dco = plant.Dco(dict(enumerate(low)), dict(enumerate(high)))
        codes = [(dc, 0) for dc in range(32)] + [(0, df) for df in range(1, 128)]
        t0 = float(record["dtc_t0"])
        dtc = plant.Dtc(codes, np.r_[t0 + record["dtc_coarse"], t0 + record["dtc_fine"][1:]])
        window = {k: float(record[k]) for k in WINDOW_KEYS}
        blocks = plant.blocks(dco, dtc, window, float(record["retime_lag"]))
        coarse, fine = dco.codes_for(presets.F_TARGET)
        settings = presets.design(coarse, fine, dco.kt[coarse], dtc.tap, dtc.lsb, window["tau_dz"])
        found[corner] = blocks, settings, dco, dtc
    return found


def limit_cycle(error, zero):
    """Period (reference cycles) of the bang-bang decisions' strongest line among CYCLE_PERIODS, and the error's
    amplitude: half its 5-95 % span (s)."""
    error = np.asarray(error, float)
    if len(error) < 64 or not np.all(np.isfinite(error)):
        raise ValueError("need at least 64 finite detector errors")
    decisions = np.where(error < zero, 1.0, -1.0)
    power = np.abs(np.fft.rfft(decisions - decisions.mean())) ** 2
    bins = np.arange(len(power))
    inside = (bins * CYCLE_PERIODS[1] >= len(error)) & (bins * CYCLE_PERIODS[0] <= len(error))
    peak = bins[inside][np.argmax(power[inside])]
    return len(error) / peak, 0.5 * float(np.subtract(*np.percentile(error, [95, 5])))


def gain_settled(gain, ideal, tolerance=GAIN_TOLERANCE):
    """First index from which the gain stays within tolerance of ideal to the end; None if the last is outside."""
    gain = np.asarray(gain, float)
    if len(gain) == 0 or not np.all(np.isfinite(gain)) or not ideal > 0:
        raise ValueError("need a finite gain record and a positive ideal gain")
    outside = np.nonzero(np.abs(gain / ideal - 1) > tolerance)[0]
    if len(outside) == 0:
        return 0
    return None if outside[-1] == len(gain) - 1 else int(outside[-1] + 1)


def rounding_error(table, settings, fraction, cycles=spur.RECORD):
    """The DTC map's open-loop error on a linear DTC (s), each cycle: the code's delay against the residue times
    the channel's period, at the gains of settings and the channel's gain rounded to its register."""
    n = 16 + fraction
    t_dco = spur.T_REF / n
    gain = int(round(t_dco / table.tap * 2 ** 11))
    step = int(round(fraction * loop.FRAC))
    acc = (np.arange(1, cycles + 1) * step) % loop.FRAC
    delay = np.empty(cycles)
    for k, a in enumerate(acc):
        dc, df = loop.dtc_code(int(a), gain, settings.fine_per_tap, settings.stage_weights)
        delay[k] = dc * table.tap + df * table.lsb      # linear table: stage k is 2^k taps
    return delay - acc / loop.FRAC * t_dco


def channel_figures(table, window, kt, base, fraction, **run):
    """channel_record on the table: spur level and offset (spur_level), the LMS gain's mean error and span against
    the channel's T_DCO / tap (%), the limit cycle's period and amplitude, the detector error's RMS."""
    result, part, blocks = spur.channel_record(table, window, kt, base, fraction, **run)
    level, offset = spur.spur_level(result, part, blocks, fraction)
    ideal = spur.T_REF / (16 + fraction) / table.tap * 2 ** 11
    gain = result["gain"][part] / ideal - 1
    period, amplitude = limit_cycle(result["error"][part], window["bbpd_zero"])
    return dict(level=level, offset=offset, gain_mean=gain.mean() * 100, gain_span=np.ptp(gain) * 100,
                period=period, amplitude=amplitude, rms=float(np.std(result["error"][part])), ideal=ideal)


def gain_channel(table, window, kt, base, **run):
    """N = 16.25 on the table: the LMS gain at the run's end against T_DCO / tap (%), and the worst error (s) of the
    codes that gain and the weights then give against q * T_DCO over the channel's residues q = 1/4, 1/2, 3/4."""
    result, part, blocks = spur.channel_record(table, window, kt, base, GAIN_CHANNEL, **run)
    t_dco = spur.T_REF / (16 + GAIN_CHANNEL)
    gain, ratio = int(result["gain"][-1]), int(result["ratio"][-1])
    weights = tuple(int(w) for w in result["weights"][-1])
    errors = []
    for k in (1, 2, 3):
        dc, df = loop.dtc_code(int(k * GAIN_CHANNEL * loop.FRAC), gain, ratio, weights)
        errors.append(table.delay(dc, df) - k * GAIN_CHANNEL * t_dco)
    return (gain / (t_dco / table.tap * 2 ** 11) - 1) * 100, float(np.max(np.abs(errors)))


def register_set(base, lever):
    change = LEVERS[lever](base)
    run = {k: change.pop(k) for k in ("mu_g", "lms_hp") if k in change}   # the spur runs set these themselves
    return dataclasses.replace(base, **change), run


def channel_level(dtc, window, kt, base, fraction, **run):
    """A channel's spur level; +inf where the run left lock, the window or raised cal_error (the bench's error)."""
    try:
        return spur.channel_spurs(dtc, window, kt, base, fraction, **run)["level"]
    except spice.SimError:
        return np.inf


def dbc(level):
    return "  lost" if np.isinf(level) else f"{level:6.1f}"


def cell(level, channel):
    return f"{dbc(level)} {channel:>4}"


def floor(tables, lever, linear=True, noise_rms=0.0):
    """{table: (worst level, its channel)} over the spur bench's channels, linear DTC or the measured one; a
    channel that lost lock is the worst, as +inf."""
    out = {}
    for name, (table, window, kt, band) in tables.items():
        base, run = register_set(presets.design(band, plant.FINE_MID, kt, table.tap, table.lsb, window["tau_dz"]),
                                 lever)
        dtc = spur.linear_dtc(table) if linear else table
        if noise_rms:
            run["ref_offset"] = np.random.default_rng(NOISE_SEED).normal(0, noise_rms, spur.SETTLE_CYCLES + spur.RECORD)
        levels = {ch: channel_level(dtc, window, kt, base, f, **run)
                  for ch, f in spur.channels(table, 1 / presets.F_TARGET).items()}
        ch, level = spectrum.worst(levels)
        out[name] = level, ch
    return out


def hop_and_cold(models, lever):
    """{corner: (hop_settle_us, worst cold start us, worst cold-start gain convergence us)}, the model bench's own
    hop and cold start; None where a run gives no time."""
    out = {}
    for corner, (blocks, settings, dco, dtc) in models.items():
        s, run = register_set(settings, lever)
        settle = model_bench.hop(blocks, s, dco)[3]
        ideal = 1 / presets.F_TARGET / dtc.tap * 2 ** 11
        lock, converge = [], []
        for scale in model_bench.COLD_GAINS:
            t_lock, result = model_bench.cold_start(blocks, s, scale, run.get("lms_hp"))
            k = gain_settled(result["gain"], ideal)
            lock.append(t_lock)
            converge.append(None if k is None else result["t_ref"][k] + blocks.update_delay)
        out[corner] = (None if settle is None else settle * 1e6,
                       None if None in lock else max(lock) * 1e6,
                       None if None in converge else max(converge) * 1e6)
    return out


def us(x):
    return "none" if x is None else f"{x:.2f}"


def floor_row(lever, column, found):
    """One line of a floor table: each table's cell and the worst level."""
    cells = " | ".join(cell(v, c) for v, c in found.values())
    return f"  {lever:32} | {column:6} | {cells} | {dbc(max(v for v, c in found.values()))}"


def report(runs, label, out=print):
    started = time.monotonic()
    tables, models = spur_tables(runs), model_tables(runs)
    out("# Generated by sulvo/studies/spur_floor.py (make model-spur-floor); do not edit.")
    out(f"# Sampled loop model (model/loop.py), noiseless unless a row says otherwise, on the block tables of {label}")
    out("# (spur/<table>/blocks.npz and model/<corner>/blocks.npz: schematic block simulations). Spur runs are the")
    out(f"# spur bench's (spur.channel_record): design() registers, LMS on (mu_g = {spur.LMS_MU_G}, lms_hp = "
        f"{spur.LMS_HP}, mu_w = {spur.LMS_MU_W}), 4000")
    out("# cycles, then 2^14 recorded; worst line of the first 64 harmonics; linear DTC = the table's fitted tap and")
    out("# fine LSB.")
    out("")
    out("## 1. What sets the linear-DTC floor (per channel; gain error against the channel's T_DCO / tap)")
    for name, (table, window, kt, band) in tables.items():
        base = register_set(presets.design(band, plant.FINE_MID, kt, table.tap, table.lsb, window["tau_dz"]),
                            AS_BUILT)[0]
        n_mid = presets.N_TARGET
        out(f"\n{name}: tap {table.tap * 1e12:.2f} ps, fine LSB {table.lsb * 1e12:.3f} ps, K_T {kt * 1e15:.2f} fs, "
            f"BBPD zero {window['bbpd_zero'] * 1e12:+.1f} ps; beta_trk {base.beta_trk} "
            f"({base.beta_trk * n_mid * kt * 1e12:.2f} ps a cycle), alpha_trk {base.alpha_trk} "
            f"({base.alpha_trk / 256 * n_mid * kt * 1e12:.3f} ps a cycle per cycle)")
        out("  channel | spur dBc @ MHz | LMS gain mean, span % | limit cycle: period, amplitude ps | error rms ps"
            " | gain held at T_DCO/tap: dBc | DTC map rounding rms ps, open-loop tone dBc")
        linear = spur.linear_dtc(table)
        worst = None
        for ch, f in spur.channels(table, 1 / presets.F_TARGET).items():
            c = channel_figures(linear, window, kt, base, f)
            held = dataclasses.replace(base, gain_taps=int(round(c["ideal"])))
            held_level = spur.channel_spurs(linear, window, kt, held, f, mu_g=0)["level"]
            rounding = rounding_error(linear, base, f)
            n = 16 + f
            tone = spectrum.tones_dbc(spectrum.phase(rounding, n * spur.F_REF), spur.T_REF,
                                      spectrum.spur_frequencies(f, spur.F_REF, spur.HARMONICS)).max()
            out(f"  {ch:>5} | {c['level']:6.1f} @ {c['offset'] / 1e6:6.3f}"
                f" | {c['gain_mean']:+6.2f}, {c['gain_span']:4.2f} | {c['period']:4.1f}, {c['amplitude'] * 1e12:5.1f}"
                f" | {c['rms'] * 1e12:4.2f} | {held_level:6.1f}"
                f" | {np.std(rounding) * 1e12:.3f}, {tone:6.1f}")
            if worst is None or c["level"] > worst[1]:
                worst = ch, c["level"], f
        ch, level, f = worst
        zero = dict(window, bbpd_zero=0.0)
        moved = spur.channel_spurs(linear, zero, kt, base, f)["level"]
        out(f"  worst {ch} {level:.1f} dBc; with the BBPD zero at 0 ps: {moved:.1f} dBc")
        sign_sign, run = register_set(base, SIGN_SIGN)
        c = channel_figures(linear, window, kt, sign_sign, f, **run)
        out(f"  {SIGN_SIGN} on {ch}: {c['level']:.1f} dBc, LMS gain mean {c['gain_mean']:+.2f} %,"
            f" span {c['gain_span']:.2f} %")
    out("")
    out("## 2. Logic levers: worst spur over the channels (dBc) at each table; linear DTC, then the measured DTC")
    header = " | ".join(f"{n:>11}" for n in SPUR_TABLES)
    out(f"  {'lever':32} | DTC    | {header} | worst")
    for lever in LEVERS:
        for linear in (True, False):
            out(floor_row(lever, "linear" if linear else "table", floor(tables, lever, linear)))
    out("")
    out("## 2b. The same levers in the model bench's hop (row <= 30 us) and cold start (row <= 100 us), and the")
    out("##     cold start's gain convergence (worst of presets 0.7 / 1.0 / 1.3 to within 1 % for good), us")
    out(f"  {'lever':32} | " + " | ".join(f"{c:>29}" for c in MODEL_CORNERS))
    for lever in LEVERS:
        if "mu_g" in LEVERS[lever](models["tt"][1]):
            out(f"  {lever:32} | not run: the model bench's cold start sets mu_g = 6")
            continue
        found = hop_and_cold(models, lever)
        cells = " | ".join(f"hop {us(h):>5} cold {us(c):>5} g {us(g):>5}" for h, c, g in found.values())
        out(f"  {lever:32} | {cells}")
    out("")
    out("## 2c. Stimulus bandwidth (model bench linear_check at tt: seeded white reference jitter of 4 proportional")
    out("##     steps rms, LMS off; a check of the loop gains, not a noise estimate), MHz")
    blocks, settings, dco, dtc = models["tt"]
    for lever in GEAR_LEVERS:
        check = model_bench.linear_check(blocks, register_set(settings, lever)[0], dco)
        out(f"  {lever:32} | sampled {check['sampled_bw'] / 1e6:.2f} | linear form {check['linear_bw'] / 1e6:.2f}"
            f" | stimulus {check['sigma_in'] * 1e12:.1f} ps")
    out("")
    out("## 3. Sensitivity, a hypothetical input and not a noise estimate: white timing noise added to every")
    out(f"##    reference edge at the detector (seed {NOISE_SEED}); linear DTC, worst spur (dBc)")
    out(f"  {'lever':32} | noise  | {header} | worst")
    for lever in (AS_BUILT, SIGN_SIGN):
        for rms in NOISE_RMS:
            out(floor_row(lever, f"{rms * 1e12:3.1f} ps", floor(tables, lever, True, rms)))
    out("")
    out("## 4. N = 16.25 (the gain row's channel), measured DTC: the LMS gain at the run's end against T_DCO / tap")
    out("##    (%), and the worst error of the codes that gain and the weights give against q * T_DCO, q = 1/4, 1/2,")
    out("##    3/4 (ps)")
    out(f"  {'lever':32} | " + " | ".join(f"{n:>14}" for n in SPUR_TABLES))
    for lever in (AS_BUILT, SIGN_SIGN):
        cells = []
        for name, (table, window, kt, band) in tables.items():
            base, run = register_set(presets.design(band, plant.FINE_MID, kt, table.tap, table.lsb,
                                                       window["tau_dz"]), lever)
            gain, error = gain_channel(table, window, kt, base, **run)
            cells.append(f"{gain:+6.2f}, {error * 1e12:5.1f}")
        out(f"  {lever:32} | " + " | ".join(cells))
    out(f"\n# {(time.monotonic() - started) / 60:.1f} min")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("sulvo.studies.spur_floor RUNS LABEL OUTPUT: RUNS holds spur/<table>/ and model/<corner>/ "
                         "run folders")
    lines = []

    def out(line):
        print(line, flush=True)
        lines.append(line)
    report(sys.argv[1], sys.argv[2], out)
    Path(sys.argv[3]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
