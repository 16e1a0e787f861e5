"""What the BBPD's zero offset, the dead-zone detector's hysteresis and the DTC's fine LSB and INL cost in lock,
aid actions and fractional spur: the sampled loop model on the committed corner parameter sets
(tests/cases/logic_CORNER.json). `make model-detector-costs` writes doc/notes/detector_costs.txt."""

import dataclasses
import sys

import numpy as np

from model import logic_blocks, loop, plant, presets, sampled, spectrum
from sulvo import lockfig, logic_cases
from sulvo.benches import dtc as dtc_bench
from sulvo.benches import spur
from sulvo.benches import loop as loop_bench
from sulvo.benches import model as model_bench

SET_KEYS = ("coarse_step", "f_max", "fixed_delay", "tap", "lsb", "tau_dz", "bbpd_zero")
BBPD_CORNER, BBPD_OFFSETS = "ff_hot", (0.0, 11.2e-12, -11.2e-12)    # detector bench: zero +11.2 ps at ff_hot
DZD_CORNER, HYSTERESES = "ss_cold", (0.0, 27.4e-12, -27.4e-12)      # dz_hysteresis_ps 27.4 at ss_cold
DTC_CORNER = "ss_cold"
# (fine LSB, INL as the dtc bench reads it, stage share of the INL): the set's against the plan's 2 ps and 0.3 %,
# each alone, each part of the shape alone, and twice the INL
DTC_CASES = {"set: 2.186 ps, 0.317 %": (None, 0.317, 0.5), "plan: 2.0 ps, 0.30 %": (2.0e-12, 0.30, 0.5),
             "2.186 ps, linear": (None, 0.0, 0.5), "2.0 ps, linear": (2.0e-12, 0.0, 0.5),
             "2.186 ps, 0.317 % stage error only": (None, 0.317, 1.0),
             "2.186 ps, 0.317 % fine bow only": (None, 0.317, 0.0),
             "2.186 ps, 0.634 % (INL x2)": (None, 0.634, 0.5)}
DTC_DITHERED = ("set: 2.186 ps, 0.317 %", "plan: 2.0 ps, 0.30 %", "2.186 ps, linear", "2.0 ps, linear")
INL_SWEEP = (0.05, 0.10, 0.20, 0.25)   # %
DITHER_RMS, DITHER_SEED = 1e-12, 1
LOCKED_CYCLES = 3000        # start step, lock, tracking gear; the last LOCKED_READ cycles are read
LOCKED_READ = 2048
SPUR_ROW = -35.0            # dBc, the fractional-spur row
T_REF = 1 / logic_cases.F_REF


def corner_set(name):
    """A committed parameter set, every key this study reads present."""
    return check_set(logic_cases.corner(name))


def check_set(c):
    missing = [k for k in SET_KEYS if k not in c]
    if missing:
        raise ValueError(f"parameter set {c.get('corner', '?')} lacks {', '.join(missing)}")
    return c


def dco_table(c):
    """plant.Dco of the set's bank model (logic_cases.period_model) at every code; it is linear in the fine code,
    so the table gives the model's periods exactly."""
    period = logic_cases.period_model(c)
    codes = range(plant.COARSE_CODES)
    return plant.Dco({k: period(k, 0) for k in codes}, {k: period(k, plant.FINE_MAX) for k in codes})


def linear_dtc(tap, lsb):
    return plant.Dtc([(0, 0), (31, 0), (0, 127)], [0.0, 31 * tap, 127 * lsb])


def _shape(dc, df):
    """Unit nonlinearity: stages 0-3 (1, 2, 4, 8 pairs) each long by one unit, as the chain-end trims set at tt
    leave them at ss_cold; and a fine bow of one unit at df 127 (the fine delay grows faster than linearly)."""
    return np.array([bin(c & 15).count("1") for c in dc], float), (np.asarray(df, float) / 127) ** 2


def shaped_dtc(tap, lsb, inl_pct, stage_share=0.5):
    """plant.Dtc (every tap at df 0, every fine code at dc 0; separable) whose two-gain fit over the dtc bench's
    codes (dtc.figures) reads tap, lsb and inl_pct; stage_share of the shape is stage error (1: all of it), the
    rest fine bow, each part weighted by its own INL. A shape built from the DTC note's account of its ss_cold
    INL (half each), not a measured table. Returns the table and the stage error and bow (s)."""
    if tap <= 0 or lsb <= 0 or inl_pct < 0 or not 0 <= stage_share <= 1:
        raise ValueError(f"tap {tap:.3g} s, LSB {lsb:.3g} s, INL {inl_pct} %, stage share {stage_share}: not a DTC")
    codes = np.array(dtc_bench.CODES)
    fit = np.column_stack([np.ones(len(codes)), codes[:, 0], codes[:, 1]])
    stage, bow = _shape(codes[:, 0], codes[:, 1])

    def residual(x):
        return x - fit @ np.linalg.lstsq(fit, x, rcond=None)[0]

    weights = np.array([stage_share / np.abs(residual(stage)).max(), (1 - stage_share) / np.abs(residual(bow)).max()])
    unit = weights[0] * stage + weights[1] * bow
    unit_gains = np.linalg.lstsq(fit, unit, rcond=None)[0]
    unit_inl = np.abs(residual(unit)).max()
    scale = 0.0
    for _ in range(20):    # the span moves a little with the scale
        base_tap, base_lsb = tap - scale * unit_gains[1], lsb - scale * unit_gains[2]
        found = codes[:, 0] * base_tap + codes[:, 1] * base_lsb + scale * unit
        scale = inl_pct / 100 * (found.max() - found.min()) / unit_inl
    base_tap, base_lsb = tap - scale * unit_gains[1], lsb - scale * unit_gains[2]
    table = [(dc, 0) for dc in range(32)] + [(0, df) for df in range(1, 128)]
    dc, df = np.array(table).T
    stage_all, bow_all = _shape(dc, df)
    delays = dc * base_tap + df * base_lsb + scale * (weights[0] * stage_all + weights[1] * bow_all)
    return plant.Dtc(table, delays), dict(stage=scale * weights[0], bow=scale * weights[1])


def bench_reading(table):
    """The dtc bench's figures (tap, LSB, INL %) of a table, read at that bench's codes."""
    found = np.array([table.t0 + table.delay(dc, df) for dc, df in dtc_bench.CODES])
    values, _ = dtc_bench.figures(dtc_bench.CODES, found)
    return values


def blocks(c, dco, table, **change):
    values = dict(fixed_delay=c["fixed_delay"], bbpd_zero=c["bbpd_zero"], tau_dz=c["tau_dz"]) | change
    return loop.Blocks(period=dco.period, dtc_delay=table.delay, **values)


def registers(c, dco, table):
    """The loop bench's register design at 812.5 MHz from the table's tap and LSB fits (as the spur bench)."""
    coarse, fine = dco.codes_for(presets.F_TARGET)
    return presets.design(coarse, fine, dco.kt[coarse], table.tap, table.lsb, c["tau_dz"])


def start_phase(b, base, sign):
    """Feedback minus reference at edge 0 that puts the first edge the logic reads at sign * 1.5 tau_dz from the
    window's centre, as the loop bench places its reference: the held cycles count 16 periods against 16.25 until
    the first code change reaches the DTC, MAP_EDGES edges later."""
    t_preset = b.period(base.preset_coarse, base.preset_fine)
    return b.dz_centre + sign * 1.5 * b.tau_dz + loop.MAP_EDGES * (b.t_ref - (base.fcw >> 20) * t_preset)


def step_response(b, base, sign):
    """The loop bench's settling run: edge 1 sign * 1.5 tau_dz from the window's centre, then sign * 0.5 tau_dz
    written at KICK_CYCLE; read by lockfig from edge 1 as the bench reads its edges."""
    s = dataclasses.replace(base, kick_value=sign * base.kick_value)
    r = sampled.run(b, s, loop_bench.CYCLES + 1, start_phase=start_phase(b, base, sign))
    out, _ = lockfig.figures(r["t_ref"][1:], r["t_fb"], b.tau_dz, b.dz_centre, r["fa"][1:], r["locked"][-1],
                             presets.KICK_CYCLE - 1, 0.5 * b.tau_dz)
    out["fa_actions"] = int(r["fa"].sum())
    return out


def locked_phase(b, base, sign):
    """The settling run's start without the kick, LOCKED_CYCLES long: the locked phase over the last
    LOCKED_READ cycles (mean, peak distance from the window's centre), dz_out and aid actions there."""
    s = dataclasses.replace(base, kick_cycle=-1, kick_value=0)
    r = sampled.run(b, s, LOCKED_CYCLES, start_phase=start_phase(b, base, sign))
    last = slice(-LOCKED_READ, None)
    e = r["pfd_error"][last]
    return dict(mean=float(e.mean()), peak=float(np.abs(e - b.dz_centre).max()), dz_out=int(r["dz_out"][last].sum()),
                fa=int(r["fa"][last].sum()), tracking=bool(np.all(r["tracking"][last])), locked=bool(r["locked"][-1]))


def dtc_error_spur(table, fraction):
    """The DTC's own error at a channel, open loop: the delay of each code the residue maps to (gains from the
    table's tap fit and LSB, stage weights 2^k taps) against the residue's delay, least-squares gain removed (what
    LMS leaves), as the output spur (dBc) if the loop passed it whole, which it does within its bandwidth. Also
    its peak (s)."""
    n = 16 + fraction
    t_dco = T_REF / n
    acc = (np.arange(spur.RECORD) * int(round(fraction * loop.FRAC))) % loop.FRAC
    gain, ratio = int(round(t_dco / table.tap * 2 ** 11)), int(round(table.tap / table.lsb * 2 ** 5))
    weights = logic_blocks.nominal_weights(ratio)
    delay = np.array([table.delay(*loop.dtc_code(int(a), gain, ratio, weights)) for a in acc])
    ideal = acc / loop.FRAC * t_dco
    fit = np.column_stack([np.ones(len(acc)), ideal])
    error = delay - fit @ np.linalg.lstsq(fit, delay, rcond=None)[0]
    offsets = spectrum.spur_frequencies(fraction, 1 / T_REF, spur.HARMONICS)
    levels = spectrum.tones_dbc(spectrum.phase(error, n / T_REF), T_REF, offsets)
    return float(levels.max()), float(np.abs(error).max())


def dither(sigma):
    """Seeded white offsets of the reference edges for a spur run (a stimulus that breaks the noiseless limit
    cycle's lock to the modulator's pattern, not a noise estimate); None for sigma 0."""
    if sigma == 0:
        return None
    return np.random.default_rng(DITHER_SEED).normal(0, sigma, spur.SETTLE_CYCLES + spur.RECORD)


def channels(b, base, dco, table, sigma=0.0, names=None, **change):
    """The spur bench's channels (or those named), LMS on: per channel the worst spur, the record's lock and
    window use, and the LMS gain's mean against the channel's DCO period over the table's tap."""
    out = {}
    for name, fraction in spur.channels(table, 1 / presets.F_TARGET).items():
        if names and name not in names:
            continue
        r, part = spur.channel_run(b, base, dco, fraction, ref_offset=dither(sigma), **change)
        level, offset = spur.spur_level(r, part, b, fraction)
        e = r["pfd_error"][part]
        ideal = T_REF / (16 + fraction) / table.tap * 2 ** 11
        out[name] = dict(level=level, offset=offset, locked=bool(r["locked"][-1]),
                         dz_out=int(r["dz_out"][part].sum()), fa=int(r["fa"][part].sum()),
                         cal_error=bool(np.any(r["cal_error"])), mean=float(e.mean()),
                         peak=float(np.abs(e - b.dz_centre).max()),
                         gain_error=(float(np.mean(r["gain"][part])) / ideal - 1) * 100)
    return out


def dbc(level):
    return f"{level:.1f}" if level > -150 else "< -150"   # k32's two residues: a line fits them exactly


def ps(x):
    return f"{x * 1e12:+.1f}"


def settle(out, key):
    return f"{out[key]:.0f}" if np.isfinite(out[key]) else "none"


def step_lines(cases):
    """cases: {label: (blocks, registers)}; the step runs both ways round and the long locked run."""
    lines = ["| case | steps | locked | settle 1 / 2 (ns) | aid actions | kick peak / tau | locked phase mean, "
             "peak (ps) | peak / tau | dz_out, aid in last 2048 |", "|---|---|---|---|---|---|---|---|---|"]
    for label, (b, base) in cases.items():
        for sign in (1, -1):
            out, held = step_response(b, base, sign), locked_phase(b, base, sign)
            mark = "+" if sign > 0 else "-"
            lines.append(f"| {label} | {mark}1.5, {mark}0.5 tau | {out['locked']} | {settle(out, 'settle1_ns')} / "
                         f"{settle(out, 'settle2_ns')} | {out['fa_actions']} | "
                         f"{out['kick_error_ps'] * 1e-12 / b.tau_dz:.2f} | {ps(held['mean'])}, "
                         f"{held['peak'] * 1e12:.1f} | {held['peak'] / b.tau_dz:.3f} | {held['dz_out']}, "
                         f"{held['fa']}{'' if held['locked'] and held['tracking'] else ' (not held)'} |")
    return lines


def spur_lines(cases, verdicts, tag, sigma=0.0):
    """cases: {label: (blocks, registers, dco, table)}; per case the worst spur of each channel, the worst, the
    records' lock and window use, the LMS gain error at k1 and k16. Adds (case, worst, held) to verdicts."""
    lines = []
    for label, (b, base, dco, table) in cases.items():
        found = channels(b, base, dco, table, sigma)
        if not lines:
            lines = ["| case | " + " | ".join(found) + " | worst | lock, window peak / tau | LMS gain error k1, k16 |",
                     "|---|" + "---|" * (len(found) + 3)]
        worst = max(r["level"] for r in found.values())
        held = all(r["locked"] and not r["dz_out"] and not r["cal_error"] for r in found.values())
        peak = max(r["peak"] for r in found.values()) / b.tau_dz
        lines.append(f"| {label} | " + " | ".join(f"{r['level']:.1f}" for r in found.values())
                     + f" | {worst:.1f} | {'held' if held else 'LEFT'}, {peak:.3f} | "
                     f"{found['k1']['gain_error']:+.2f}, {found['k16']['gain_error']:+.2f} % |")
        verdicts.append((f"{tag}, {label}", worst, held))
    return lines


def main():
    out = ["# Generated by sulvo/studies/detector_costs.py (make model-detector-costs); do not edit.",
           "# Figures from the sampled loop model (model/loop.py) on the committed parameter sets",
           "# tests/cases/logic_CORNER.json (DCO bank model, DTC tap and LSB, tau_dz, BBPD zero; dead zone centred",
           "# on 0 ps). Registers by the loop bench's design(). Spur runs as the spur bench's: LMS on (mu_g = "
           f"{spur.LMS_MU_G},", f"# mu_w = {spur.LMS_MU_W}, stage weights preset to 2^k taps), N = 16 + k/64 and "
           "the fraction at a tap boundary, 4000",
           "# cycles, then 2^14 recorded; dBc of the worst line among the first 64 harmonics. Noiseless unless a table",
           "# says 'dithered': then 1 ps RMS seeded white offsets on the reference edges (a stimulus, not a noise",
           "# estimate).", ""]
    verdicts = []

    c = corner_set(BBPD_CORNER)
    dco = dco_table(c)
    table = linear_dtc(c["tap"], c["lsb"])
    base = registers(c, dco, table)
    out += [f"## BBPD zero offset, {BBPD_CORNER} set (tau_dz {c['tau_dz'] * 1e12:.1f} ps; the set's zero "
            f"{c['bbpd_zero'] * 1e12:+.1f} ps replaced by each offset)", "",
            "Start step and kick as the loop bench runs them (80 cycles, judged from edge 1), both ways round;",
            f"locked phase from the same start without the kick, {LOCKED_CYCLES} cycles.", ""]
    cases = {f"zero {ps(x)} ps": (blocks(c, dco, table, bbpd_zero=x), base) for x in BBPD_OFFSETS}
    out += step_lines(cases) + [""]
    spur_cases = {k: (b, s, dco, table) for k, (b, s) in cases.items()}
    out += ["Spur channels (dBc), noiseless:", ""] + spur_lines(spur_cases, verdicts, BBPD_CORNER) + [""]
    out += ["Spur channels (dBc), dithered:", ""]
    out += spur_lines(spur_cases, verdicts, f"{BBPD_CORNER} dithered", DITHER_RMS) + [""]

    c = corner_set(DZD_CORNER)
    dco = dco_table(c)
    table = linear_dtc(c["tap"], c["lsb"])
    base = registers(c, dco, table)
    out += [f"## Dead-zone hysteresis, {DZD_CORNER} set (tau_dz {c['tau_dz'] * 1e12:.1f} ps entering; leaving at "
            "tau_dz + h after an inside decision; h = -27.4 ps bounds the other sign)", ""]
    cases = {f"h {ps(h)} ps": (blocks(c, dco, table, dz_hysteresis=h), base) for h in HYSTERESES}
    out += step_lines(cases) + [""]
    out += ["Hop 600 -> 850 MHz (the model bench's hop, carry on) and cold start (the model bench's, gain presets "
            "0.7 / 1.0 / 1.3):", "",
            "| case | locked at 600 | hop settle (us) | aid actions after the hop | aid actions, dz_out in the last "
            "20 us | cold start to lock (us) | cold start aid actions |", "|---|---|---|---|---|---|---|"]
    for label, (b, s) in cases.items():
        result, _, _, settled, _ = model_bench.hop(b, s, dco)
        last = slice(-int(round(20e-6 / b.t_ref)), None)
        colds = [model_bench.cold_start(b, s, g) for g in model_bench.COLD_GAINS]
        times = " / ".join("none" if t is None else f"{t * 1e6:.2f}" for t, _ in colds)
        actions = " / ".join(str(int(r["fa"].sum())) for _, r in colds)
        out.append(f"| {label} | {int(result['locked'][model_bench.LOCK_CYCLES - 1])} | "
                   f"{'none' if settled is None else f'{settled * 1e6:.2f}'} | "
                   f"{int(result['fa'][model_bench.LOCK_CYCLES:].sum())} | "
                   f"{int(result['fa'][last].sum())}, {int(result['dz_out'][last].sum())} | {times} | {actions} |")
        if settled is None or any(t is None for t, _ in colds):
            verdicts.append((f"{DZD_CORNER} {label}: hop or cold start", None, False))
    spur_cases = {k: (b, s, dco, table) for k, (b, s) in cases.items()}
    out += ["", "Spur channels (dBc), noiseless:", ""] + spur_lines(spur_cases, verdicts, DZD_CORNER) + [""]

    c = corner_set(DTC_CORNER)
    dco = dco_table(c)
    out += [f"## DTC fine LSB and INL, {DTC_CORNER} set (tap {c['tap'] * 1e12:.1f} ps; INL shaped as stage error "
            "of stages 0-3 and fine bow, scaled to the dtc bench's reading; not a measured table)", "",
            "dtc bench reading (its 24 codes); the shape's stage error (each of stages 0-3) and bow at df 127; the",
            "DTC's own error, open loop at each channel after the least-squares gain: its peak and the spur (dBc) it",
            "makes if the loop passes it whole, as it does for lines within its bandwidth (~2.5 MHz):", "",
            "| case | tap, LSB (ps) | INL (ps, %) | stage error, bow (ps) | error peak (ps) | "
            + " | ".join(f"k{k}" for k in spur.CHANNELS_K) + " | tap |",
            "|---|---|---|---|---|" + "---|" * (len(spur.CHANNELS_K) + 1)]
    cases = {}
    for label, (lsb, inl, stage_share) in DTC_CASES.items():
        table, shape = shaped_dtc(c["tap"], c["lsb"] if lsb is None else lsb, inl, stage_share)
        read = bench_reading(table)
        own = [dtc_error_spur(table, f) for f in spur.channels(table, 1 / presets.F_TARGET).values()]
        out.append(f"| {label} | {read['tap_ps']:.2f}, {read['fine_lsb_ps']:.3f} | {read['inl_ps']:.1f}, "
                   f"{read['inl_pct']:.3f} | {shape['stage'] * 1e12:.1f}, {shape['bow'] * 1e12:.1f} | "
                   f"{max(e for _, e in own) * 1e12:.1f} | " + " | ".join(dbc(level) for level, _ in own) + " |")
        cases[label] = (blocks(c, dco, table), registers(c, dco, table), dco, table)
    out += ["", "Spur channels (dBc), closed loop, noiseless:", ""] + spur_lines(cases, verdicts, DTC_CORNER) + [""]
    dithered = {k: cases[k] for k in DTC_DITHERED}
    out += ["Spur channels (dBc), closed loop, dithered:", ""]
    out += spur_lines(dithered, verdicts, f"{DTC_CORNER} dithered", DITHER_RMS) + [""]
    out += ["k1 with the stage weights' LMS off (mu_w = 0), noiseless:", "",
            "| case | k1 (dBc) | LMS gain error (%) | lock |", "|---|---|---|---|"]
    for label in DTC_DITHERED:
        b, s, dco, table = cases[label]
        r = channels(b, s, dco, table, names=("k1",), mu_w=0)["k1"]
        held = r["locked"] and not r["dz_out"] and not r["cal_error"]
        out.append(f"| {label} | {r['level']:.1f} | {r['gain_error']:+.2f} | {'held' if held else 'LEFT'} |")
    sweep = {}
    for inl in INL_SWEEP:
        table, _ = shaped_dtc(c["tap"], c["lsb"], inl)
        sweep[f"2.186 ps, {inl:.2f} %"] = (blocks(c, dco, table), registers(c, dco, table), dco, table)
    out += ["", "INL swept at 2.186 ps (half stage error, half bow), dithered:", ""]
    out += spur_lines(sweep, verdicts, f"{DTC_CORNER} dithered INL sweep", DITHER_RMS) + [""]

    broken = [(k, level, held) for k, level, held in verdicts if not held or (level is not None and level > SPUR_ROW)]
    out += ["## Against the rows (fractional spur <= -35 dBc; lock and window held)", ""]
    for k, level, held in broken:
        why = [] if held else ["lock or window lost"]
        why += [f"worst spur {level:.2f} dBc"] if level is not None and level > SPUR_ROW else []
        out.append(f"- {k}: {', '.join(why)}")
    if not broken:
        out.append(f"- every case held lock and the window, and every worst spur is at or below {SPUR_ROW:.0f} dBc")
    text = "\n".join(out) + "\n"
    if len(sys.argv) > 1:
        with open(sys.argv[1], "w") as f:
            f.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
