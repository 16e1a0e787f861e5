"""The DTC calibration over a long run in the shipped state: a cold start with every LMS on at 812.5 MHz on a model
bench run's blocks (its DCO table, DTC table and window), then 10^6 cycles; and the noisy loop of the bench's noise
part held as long. Prints the DTC's realised gain error (the code's delay per residue against the DCO period) and
the gain register's, at 1500 cycles and at their farthest after it. The model bench's DTC table holds 14 codes
(taps between them interpolated, which no stage weights represent); SPUR_RUN, a spur bench run's folder, gives its
table of every tap the loop reaches instead. python3 -m sulvo.studies.calibration RUN [SPUR_RUN] [cycles]"""

import pickle
import sys
from pathlib import Path

import numpy as np

from model import loop, plant, presets, sampled
from sulvo import noise

CYCLES = 10 ** 6
AT = 1500             # cycles from reset: the calibration's convergence is read here
WINDOW = 500          # cycles a gain figure is fitted over (ends at the cycle it is read at)
EVERY = 10 ** 4       # the long run is read every this many cycles
LIMIT_PCT = 0.5       # the project's DTC gain error target


def realised_gain(result, end, t_dco, window=WINDOW):
    """Least-squares slope of the code's delay against residue x T_DCO over the window ending at `end` (1: the
    residue cancelled exactly), as the spur bench's dtc_gain."""
    part = slice(end - window, end)
    q, d = np.asarray(result["residue"], float)[part], np.asarray(result["dtc_delay"], float)[part]
    if len(q) < 8 or np.ptp(q) < 0.1:
        raise ValueError("the window's residues span no slope")
    return float(np.polyfit(q * t_dco, d, 1)[0])


def dco_from(blocks_file):
    """The model bench's DCO table (plant.Dco) from its run's blocks.npz."""
    saved = np.load(blocks_file)
    low, high = saved["period_fine0"], saved["period_fine255"]
    codes = range(len(low))
    return plant.Dco({c: low[c] for c in codes}, {c: high[c] for c in codes})


def spur_table(blocks_file):
    """The spur bench's DTC table (every tap it measured, the fine codes) from its run's blocks.npz."""
    saved = np.load(blocks_file)
    taps = sorted({int(dc) for dc, df in saved["dtc_codes"] if df == 0})
    coarse, fine, t0 = saved["dtc_coarse"], saved["dtc_fine"], float(saved["dtc_t0"])
    codes = [(dc, 0) for dc in taps] + [(0, df) for df in range(1, 128)]
    return plant.Dtc(codes, [t0 + coarse[dc] for dc in taps] + [t0 + fine[df] for df in range(1, 128)],
                     coarse_max=max(taps))


def gain_errors(result, table, t_dco, reads):
    """(cycle, realised gain error %, gain register error %) at each read cycle."""
    ideal = t_dco / table.tap * 2 ** 11
    return [(k, (realised_gain(result, k, t_dco) - 1) * 100, (result["gain"][k - 1] / ideal - 1) * 100)
            for k in reads]


def report(label, rows, out):
    first = next(r for r in rows if r[0] == AT)
    later = [r for r in rows if r[0] > AT]
    drift = max(abs(r[1] - first[1]) for r in later) if later else float("nan")
    register = max(abs(r[2] - first[2]) for r in later) if later else float("nan")
    worst = max(abs(r[1]) for r in later) if later else float("nan")
    out(f"{label}: realised gain error {first[1]:+.3f} % at {AT} cycles, at most {worst:.3f} % after it "
        f"(drift {drift:.3f} %); the gain register {first[2]:+.2f} % at {AT}, drift {register:.2f} % "
        f"(limit {LIMIT_PCT} % on the realised gain: {'met' if abs(first[1]) <= LIMIT_PCT and worst <= LIMIT_PCT else 'not met'})")
    for k, realised, reg in rows:
        if k in (AT, 10 ** 4, 10 ** 5, rows[-1][0]):
            out(f"  cycle {k}: realised {realised:+.3f} %, register {reg:+.2f} %")


def main():
    args = sys.argv[1:]
    cycles = int(args.pop()) if args and args[-1].isdigit() else CYCLES
    if len(args) not in (1, 2):
        raise SystemExit("usage: python3 -m sulvo.studies.calibration RUN [SPUR_RUN] [cycles] (RUN: a model bench "
                         "run's folder, with blocks.npz and noise_measured.pkl; SPUR_RUN: a spur bench run's folder)")
    run = Path(args[0])
    with open(run / "noise_measured.pkl", "rb") as record:
        measured = pickle.load(record)
    table, window, lag = measured["table"], measured["window"], measured["lag"]
    if len(args) == 2:
        table = spur_table(Path(args[1]) / "blocks.npz")
        measured = dict(measured, table=table)
    dco = dco_from(run / "blocks.npz")
    t_dco = 1 / presets.F_TARGET
    reads = [AT] + list(range(EVERY, cycles + 1, EVERY))
    out = lambda line: print(line, flush=True)
    out(f"# DTC calibration over {cycles} cycles in the shipped state, model on the blocks of {run}"
        f"{f' with the DTC table of {args[1]}' if len(args) == 2 else ''} (noiseless cold start; then the noise "
        "part's noisy loop, preset start in tracking on one band)")
    c812, f812 = dco.codes_for(presets.F_TARGET)
    settings = presets.shipped(c812, f812, table.tap, table.lsb, kick_cycle=-1, kick_value=0)
    cold = sampled.run(plant.blocks(dco, table, window, lag), settings, cycles)
    if not cold["locked"][AT - 1] or not cold["locked"][-1] or np.any(cold["cal_error"]):
        out(f"cold start: locked at {AT} {bool(cold['locked'][AT - 1])}, at the end {bool(cold['locked'][-1])}, "
            f"cal_error {bool(np.any(cold['cal_error']))}: not held")
    report("cold start, noiseless", gain_errors(cold, table, t_dco, reads), out)

    dco_noise, _ = noise.dco_phase_noise(measured)
    sigma_ref, sigma_fb = noise.detector_sigmas(measured)
    rng = np.random.default_rng(noise.SEED)
    steps = dco_noise.steps(cycles, noise.T_REF, rng)
    ref, fb = rng.normal(0, sigma_ref, cycles), rng.normal(0, sigma_fb, cycles)
    held = presets.shipped(measured["band"], noise.FINE, table.tap, table.lsb, preset_start=1, kick_cycle=-1,
                              kick_value=0)
    blocks = plant.blocks(plant.ChannelDco(noise.T_REF / noise.N, measured["kt"]), table, window, lag)
    noisy = sampled.run(blocks, held, cycles, ref_offset=ref, fb_offset=fb, dco_steps=steps)
    left = np.nonzero(~noisy["tracking"][AT:].astype(bool) | noisy["dz_out"][AT:].astype(bool))[0]
    if len(left):
        out(f"noisy hold: left tracking or the window at cycle {AT + left[0]} ({len(left)} cycles in all)")
    report("noisy hold", gain_errors(noisy, table, t_dco, reads), out)


if __name__ == "__main__":
    main()
