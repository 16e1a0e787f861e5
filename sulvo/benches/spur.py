"""Spur bench: the DTC's delay per code from its simulation at this corner (and mismatch sample), the DCO bands
near 800-825 MHz and the detector window, then the sampled model with LMS on and its output phase spectrum over
the fractional channels of the specification's spur row. Every figure is from the model, on this run's block simulations."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import loop, plant, sampled, spectrum
from sulvo import spice
from sulvo.benches import detector, dtc
from sulvo.benches import loop as loop_bench
from sulvo.benches import model as model_bench

F_REF = 50e6
T_REF = 1 / F_REF
CHANNELS_K = (1, 4, 8, 16, 32)        # N = 16 + k/64
SETTLE_CYCLES = 4000                  # lock, the tracking gear, and the limit cycle's start-up gone
RECORD = 2 ** 14                      # a multiple of 64: the k/64 channels' spurs fall on bins
HARMONICS = 64
# Every tap at fine 0, and fine codes at tap 0: each binary weight alone, the carries below each weight,
# every 8th code, and mixed codes to check that the two sections add.
TAP_CODES = [(dc, 0) for dc in range(32)]
FINE_CODES = sorted({(0, df) for df in [0, 127] + [2 ** j for j in range(7)] + [2 ** j - 1 for j in range(2, 7)]
                     + list(range(8, 128, 8))}) + [(15, 64), (16, 63), (31, 127), (8, 33)]


def measure():
    with ThreadPoolExecutor(2) as pool:
        dco_model, (taps, fines, window) = model_bench.measure_dco(
            pool, 16 * F_REF, 16.5 * F_REF, [(dtc.delays, TAP_CODES, "dtc_taps"), (dtc.delays, FINE_CODES, "dtc_fine"),
                                             (detector.window, "detector")])
        table = plant.Dtc(TAP_CODES + FINE_CODES, np.r_[taps.result(), fines.result()])
        return dco_model, table, window.result()


def channels(table, t_dco):
    """{name: fraction}: the k/64 channels and the fraction whose residue steps by one measured tap."""
    found = {f"k{k}": k / 64 for k in CHANNELS_K}
    found["tap"] = round(table.tap / t_dco * loop.FRAC) / loop.FRAC
    return found


def channel_run(blocks, base, dco_model, fraction, ref_offset=None, **change):
    """One channel from the preset codes and gains, LMS on, SETTLE_CYCLES then RECORD cycles: the run and the
    recorded part. ref_offset: per-cycle reference edge offsets (sampled.run); change: other register values."""
    n = 16 + fraction
    coarse, fine = dco_model.codes_for(n * F_REF)
    settings = loop.Settings(**{**vars(base), "fcw": (16 << 20) | int(round(fraction * loop.FRAC)),
                                "preset_coarse": coarse, "preset_fine": fine, "kick_cycle": -1, "kick_value": 0,
                                "lms_enable": 1, "mu_g": model_bench.LMS_MU_G, "mu_r": model_bench.LMS_MU_R, **change})
    result = sampled.run(blocks, settings, SETTLE_CYCLES + RECORD, ref_offset=ref_offset)
    return result, slice(SETTLE_CYCLES, SETTLE_CYCLES + RECORD)


def spur_level(result, part, blocks, fraction):
    """Worst spur (dBc) of a channel's recorded part among its first HARMONICS lines, and that line's offset (Hz)."""
    n = 16 + fraction
    count = np.cumsum(np.r_[0, result["p"][:-1]])        # DCO edges before each divider edge
    t_dco = blocks.t_ref / n
    edge_error = result["t_div"][part] - count[part] * t_dco
    phi = spectrum.phase(edge_error, n * F_REF)
    offsets = spectrum.spur_frequencies(fraction, F_REF, HARMONICS)
    levels = spectrum.tones_dbc(phi, T_REF, offsets)
    return float(levels.max()), float(offsets[int(np.argmax(levels))])


def channel_spurs(blocks, base, dco_model, fraction):
    """One channel (channel_run): worst spur (dBc) after SETTLE_CYCLES, its offset, the RMS detector error, and
    the LMS gain's mean over the record (sign-sign LMS dithers by its step)."""
    result, part = channel_run(blocks, base, dco_model, fraction)
    if not result["locked"][-1] or np.any(result["dz_out"][part]) or np.any(result["cal_error"]):
        raise spice.SimError(f"N = {16 + fraction:.5f}: the model left lock or the dead zone, or LMS hit a clamp")
    level, offset = spur_level(result, part, blocks, fraction)
    return dict(level=level, offset=offset, error_rms=float(np.std(result["error"][part])),
                gain=float(np.mean(result["gain"][part])))


def main():
    print("# figures from the loop model, run on this corner's block simulations in this run", flush=True)
    dco_model, table, window = measure()
    lag = 0.0   # the retime flop's delay only shifts every feedback edge alike: no bearing on a spur
    blocks = plant.blocks(dco_model, table, window, lag)
    c812, f812 = dco_model.codes_for(loop_bench.F_TARGET)
    base = loop_bench.design(c812, f812, dco_model.kt[c812], table.tap, table.lsb, window["tau_dz"])
    spice.figure("dtc_tap_ps", table.tap * 1e12)
    spice.figure("dtc_lsb_ps", table.lsb * 1e12)
    spice.figure("dtc_fine_range_taps", table.fine[127] / table.tap)
    spice.figure("dtc_inl_ps", table.inl() * 1e12)
    spice.figure("dtc_separable_error_ps", table.separable_error * 1e12)
    spice.figure("kt_812_fs", dco_model.kt[c812] * 1e15)
    spice.figure("tau_dz_ps", window["tau_dz"] * 1e12)
    worst, results = {}, {}
    for name, fraction in channels(table, 1 / loop_bench.F_TARGET).items():
        found = channel_spurs(blocks, base, dco_model, fraction)
        worst[name], results[name] = found["level"], found
        spice.figure(f"{name}_fraction", fraction)
        spice.figure(f"{name}_dbc", found["level"])
        spice.figure(f"{name}_offset_mhz", found["offset"] / 1e6)
        spice.figure(f"{name}_error_rms_ps", found["error_rms"] * 1e12)
    name, level = spectrum.worst(worst)
    print(f"# worst channel: {name} (noiseless model: the bang-bang limit cycle is the only dither)", flush=True)
    spice.figure("worst_dbc", level)
    # The same runs with a DTC that is exactly the measured tap and fine LSB: the noiseless loop's own spur
    # floor (its limit cycle locks to the modulator's pattern), apart from the DTC's nonlinearity.
    linear = plant.Dtc([(0, 0), (31, 0), (0, 127)], [table.t0, table.t0 + 31 * table.tap, table.t0 + 127 * table.lsb])
    floor = {n: channel_spurs(plant.blocks(dco_model, linear, window, lag), base, dco_model, f)["level"]
             for n, f in channels(table, 1 / loop_bench.F_TARGET).items()}
    spice.figure("linear_dtc_worst_dbc", spectrum.worst(floor)[1])
    # gain error at 812.5 MHz (N = 16.25): the LMS gain's mean against the DCO period over the measured tap
    ideal = 1 / loop_bench.F_TARGET / table.tap * 2 ** 11
    spice.figure("dtc_gain_preset_error_pct", (base.gain_taps / ideal - 1) * 100)
    spice.figure("dtc_gain_error_signed_pct", (results["k16"]["gain"] / ideal - 1) * 100)
    spice.figure("dtc_gain_error_pct", abs(results["k16"]["gain"] / ideal - 1) * 100)


if __name__ == "__main__":
    main()
