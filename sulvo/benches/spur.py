"""Spur bench: the DTC codes and detector window simulated at this corner (and mismatch sample), the DCO's fine gain
at one band near 812.5 MHz, then the sampled model with LMS on over the spur row's channels and its phase spectrum.
Every figure is from the model, on this run's simulations."""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from model import loop, plant, presets, sampled, spectrum
from model.plant import FINE_MID, ChannelDco
from sulvo import spice
from sulvo.characterise import dco, detector, dtc

F_REF = 50e6
T_REF = 1 / F_REF
CHANNELS_K = (1, 4, 8, 16, 32)        # N = 16 + k/64
SETTLE_CYCLES = 32768                 # lock, the tracking gear, and the LMS's convergence from the preset gains: the
                                      # shipped weight step (1/8 LSB) at N = 16 + 1/64, where each stage bit turns
                                      # once in 64 cycles (4000 cycles sufficed at 1 LSB a step)
RECORD = 2 ** 14                      # a multiple of 64: the k/64 channels' spurs fall on bins
HARMONICS = 64
# LMS steps (2^(mu-1) LSB; 0: not calibrated) and the gain LMS's mode: the register reset (the shipped state)
LMS_MU_G, LMS_MU_W, LMS_HP = (getattr(loop.Settings(), k) for k in ("mu_g", "mu_w", "lms_hp"))
# Fine codes at tap 0: each binary weight alone, the carries below each weight, every 8th code, and mixed codes
# to check that the two sections add (their taps, 8 to 31, also give the tap estimate that sets the tap codes).
FINE_CODES = sorted({(0, df) for df in [0, 127] + [2 ** j for j in range(7)] + [2 ** j - 1 for j in range(2, 7)]
                     + list(range(8, 128, 8))}) + [(15, 64), (16, 63), (31, 127), (8, 33)]
# Tap codes: every tap at fine 0 up to the highest the loop reaches on the spur row's channels (dtc_map: delay =
# residue x gain_taps, residue < 1, so one DCO period, 1.25 ns at N = 16 + 1/64, over the tap) and REACH_MARGIN
# taps more for the gain's start from its preset and the stages' errors; the binary stages' taps 2^k beside them
# for the stage weights. The table has no tap above the reach, and a model run that asks for one fails. The
# reach comes from the fine deck's codes (31, 127) and (0, 127), which gave the same reach as a deck of their own
# at every corner and sample (one DCO period over 7.58 to 16.39 taps; the model note)
REACH_PERIOD = T_REF / (16 + 1 / 64)
REACH_CODES = [(0, 127), (31, 127)]
REACH_MARGIN = 3
JOBS = int(os.environ.get("SULVO_SPUR_JOBS", 3))   # ngspice runs at once (fewer for development runs beside another)


def tap_codes(reach):
    return sorted({(dc, 0) for dc in range(reach + 1)} | {(2 ** k, 0) for k in range(5)})


def reach(codes, delays):
    """Highest tap the table needs, from the codes (31, 127) and (0, 127) of a deck: 31 taps apart."""
    if len(codes) != len(delays):
        raise spice.SimError(f"{len(delays)} delays for {len(codes)} codes")
    found = dict(zip(codes, delays))
    tap = (found[(31, 127)] - found[(0, 127)]) / 31
    if not tap > 0:
        raise spice.SimError(f"DTC tap estimate {tap:.3g} s is not positive")
    return min(31, int(np.ceil(REACH_PERIOD / tap)) + REACH_MARGIN)


def fine_gain(name="dco_kt"):
    """Period per fine LSB (s) of the corner's band near 812.5 MHz, from fine 0 and 255 in one transient."""
    band = dco.FINE_BAND[spice.corner()]
    found = 1 / dco.frequencies([(band, 0), (band, dco.FINE_MAX)], name)   # fine bits only turn on
    return band, (found[1] - found[0]) / dco.FINE_MAX


def measure():
    """The fine codes, then the taps the loop reaches (the reach from the fine codes), beside the detector window
    and the DCO's fine gain: three ngspice runs at a time, the fine codes first and the taps after them the
    longest chain (CPU s at tt: fine 118, taps 85, detector 111, fine gain 39; the model note). The window's fine
    pass stays: with the coarse pass's BBPD zero alone (18 ps off at tt) the noiseless loop's worst spur moved by
    8 dB. Returns the table, the window, the fine gain and the tap codes."""
    with ThreadPoolExecutor(JOBS) as pool:
        # ckref over the line's falling edge (dtc.REF_OVER_FALL): the detector loads' steps shared with it
        fines = pool.submit(dtc.delays, FINE_CODES, "dtc_fine", dtc.REF_OVER_FALL)
        window = pool.submit(detector.dead_zone, "detector")  # the window without the hysteresis probes
        kt = pool.submit(fine_gain)
        last = reach(FINE_CODES, fines.result())
        codes = tap_codes(last)
        taps = pool.submit(dtc.delays, codes, "dtc_taps", dtc.REF_OVER_FALL)
        table = plant.Dtc(codes + FINE_CODES, np.r_[taps.result(), fines.result()], coarse_max=last)
        return table, window.result(), kt.result(), codes


def channels(table, t_dco):
    """{name: fraction}: the k/64 channels and the fraction whose residue steps by one measured tap, moved by the
    fewest modulator LSBs (1/2^20 each, 1.2 fs of residue) that keep its first HARMONICS lines clear of the window's
    main lobes at DC and f_ref/2 (at ss_cold one line fell 10 kHz from 25 MHz, where no level can be read)."""
    found = {f"k{k}": k / 64 for k in CHANNELS_K}
    tap = round(table.tap / t_dco * loop.FRAC)
    for step in sorted(range(-256, 257), key=lambda j: (abs(j), j)):
        fraction = (tap + step) / loop.FRAC
        if spectrum.resolvable(spectrum.spur_frequencies(fraction, F_REF, HARMONICS), T_REF, RECORD):
            found["tap"] = fraction
            return found
    raise ValueError(f"no fraction within 256 LSBs of {tap / loop.FRAC:.6f} has its lines clear of the window's lobes")


def channel_run(blocks, base, dco_model, fraction, ref_offset=None, **change):
    """One channel from the preset gains (and the codes dco_model gives for it, if one is given), LMS on,
    SETTLE_CYCLES then RECORD cycles: the run and the recorded part. ref_offset: per-cycle reference edge offsets
    (sampled.run); change: other register values."""
    n = 16 + fraction
    codes = {}
    if dco_model is not None:
        codes = dict(zip(("preset_coarse", "preset_fine"), dco_model.codes_for(n * F_REF)))
    settings = loop.Settings(**{**vars(base), "fcw": (16 << 20) | int(round(fraction * loop.FRAC)), **codes,
                                "kick_cycle": -1, "kick_value": 0, "lms_enable": 1, "mu_g": LMS_MU_G,
                                "mu_w": LMS_MU_W, "lms_hp": LMS_HP, **change})
    result = sampled.run(blocks, settings, SETTLE_CYCLES + RECORD, ref_offset=ref_offset)
    return result, slice(SETTLE_CYCLES, SETTLE_CYCLES + RECORD)


def spur_level(result, part, blocks, fraction):
    """Worst spur (dBc) of a channel's recorded part among its first HARMONICS lines, and that line's offset (Hz).
    In lock the DCO runs at the channel's period, t_ref / N."""
    n = 16 + fraction
    phi = spectrum.phase(spectrum.divider_edge_error(result, part, blocks.t_ref, n), n * F_REF)
    offsets = spectrum.spur_frequencies(fraction, F_REF, HARMONICS)
    levels = spectrum.tones_dbc(phi, T_REF, offsets)
    return float(levels.max()), float(offsets[int(np.argmax(levels))])


def linear_dtc(table):
    """A DTC that is exactly the measured table's fitted tap and fine LSB (no INL)."""
    return plant.Dtc([(0, 0), (31, 0), (0, 127)], [table.t0, table.t0 + 31 * table.tap, table.t0 + 127 * table.lsb])


def channel_record(table, window, kt, base, fraction, mu_g=LMS_MU_G, mu_w=LMS_MU_W, ref_offset=None,
                   lms_hp=LMS_HP):
    """One channel from the preset gains and stage weights, LMS on, at its period (ChannelDco): the run, its
    recorded part and the blocks. ref_offset: reference edge offsets (sampled.run), for studies; the bench runs
    without."""
    n = 16 + fraction
    lag = 0.0   # the retime flop's delay shifts every feedback edge alike (70 / 84 ps at tt / ss_cold moved no
                # worst spur by more than 0.1 dB in model trials on this bench's tables), so it is not simulated
    blocks = plant.blocks(ChannelDco(T_REF / n, kt), table, window, lag)
    result, part = channel_run(blocks, base, None, fraction, ref_offset=ref_offset, preset_fine=FINE_MID,
                               mu_g=mu_g, mu_w=mu_w, lms_hp=lms_hp)
    if (not result["locked"][-1] or np.any(result["dz_out"][part]) or np.any(result["fa"][part])
            or np.any(result["cal_error"])):
        raise spice.SimError(f"N = {n:.5f}: the model left lock or the dead zone, the aid acted, or cal_error rose "
                             "(an LMS clamp or a clamped fine code)")
    return result, part, blocks


def dtc_gain(result, part, t_dco):
    """The DTC's realised gain over a record: least-squares slope of the code's delay against residue * T_DCO
    (1 = the residue cancelled exactly). With the stage weights learned, the gain register alone no longer
    carries the DTC's scale."""
    q, d = np.asarray(result["residue"], float)[part], np.asarray(result["dtc_delay"], float)[part]
    if q.shape != d.shape or q.ndim != 1 or len(q) < 8 or not (np.all(np.isfinite(q)) and np.all(np.isfinite(d))):
        raise spice.SimError("DTC gain: the record needs eight or more finite residues and delays")
    if np.ptp(q) < 0.1:
        raise spice.SimError(f"DTC gain: the residue spans {np.ptp(q):.3f} of a period: no slope to fit")
    return float(np.polyfit(q * t_dco, d, 1)[0])


def channel_spurs(table, window, kt, base, fraction, mu_g=LMS_MU_G, mu_w=LMS_MU_W, ref_offset=None,
                  lms_hp=LMS_HP):
    """One channel (channel_record): worst spur (dBc) after SETTLE_CYCLES, its offset, the RMS detector error, and
    the LMS gain's, ratio's and weights' means over the record (the LMS dithers by its step)."""
    result, part, blocks = channel_record(table, window, kt, base, fraction, mu_g, mu_w, ref_offset, lms_hp)
    level, offset = spur_level(result, part, blocks, fraction)
    return dict(level=level, offset=offset, error_rms=float(np.std(result["error"][part])),
                gain=float(np.mean(result["gain"][part])), ratio=float(np.mean(result["ratio"][part])),
                weights=np.mean(result["weights"][part], axis=0),
                dtc_gain=dtc_gain(result, part, T_REF / (16 + fraction)))


def main():
    print("# figures from the loop model, run on this corner's block simulations in this run", flush=True)
    start = time.monotonic()
    table, window, (band, kt), codes = measure()
    spice.figure("block_runs_min", (time.monotonic() - start) / 60)
    print(f"# DCO: fine gain from coarse {band} at fine 0 and 255; each channel's period at fine 128 (ChannelDco)",
          flush=True)
    # the shipped state (register reset), stage weights preset to 2^k fitted taps, as a chip without a bench has
    # them: the LMS learns the rest; a preset start in tracking, as the channel's DCO is one band (ChannelDco)
    base = presets.shipped(band, FINE_MID, table.tap, table.lsb, preset_start=1)
    # the run's record; no bench reads it back (sulvo/studies/spur_floor.py does, offline)
    np.savez(spice.folder() / "blocks.npz", dtc_codes=np.array(codes + FINE_CODES), dtc_coarse=table.coarse,
             dtc_fine=table.fine, dtc_t0=table.t0, kt=kt, **window)
    spice.figure("dtc_tap_ps", table.tap * 1e12)
    spice.figure("dtc_lsb_ps", table.lsb * 1e12)
    spice.figure("dtc_fine_range_taps", table.fine[127] / table.tap)
    spice.figure("dtc_taps_measured", table.coarse_max)
    spice.figure("dtc_inl_ps", table.inl() * 1e12)   # over taps 0 to the reach
    spice.figure("dtc_separable_error_ps", table.separable_error * 1e12)
    for k in range(5):   # each binary stage against 2^k fitted taps: its mux's mismatch shows here
        spice.figure(f"dtc_stage{k}_error_ps", (table.coarse[2 ** k] - 2 ** k * table.tap) * 1e12)
    spice.figure("dco_band", band)
    spice.figure("kt_fs", kt * 1e15)
    spice.figure("tau_dz_ps", window["tau_dz"] * 1e12)
    spice.figure("beta_trk", base.beta_trk)
    spice.figure("beta_trk_frac", base.beta_trk_frac)
    spice.figure("mu_w", base.mu_w)
    start = time.monotonic()
    worst, results = {}, {}
    for name, fraction in channels(table, 1 / presets.F_TARGET).items():
        found = channel_spurs(table, window, kt, base, fraction)
        worst[name], results[name] = found["level"], found
        spice.figure(f"{name}_fraction", fraction)
        spice.figure(f"{name}_dbc", found["level"])
        spice.figure(f"{name}_offset_mhz", found["offset"] / 1e6)
        spice.figure(f"{name}_error_rms_ps", found["error_rms"] * 1e12)
        spice.figure(f"{name}_gain_error_pct", (found["dtc_gain"] - 1) * 100)
        ideal = T_REF / (16 + fraction) / table.tap * 2 ** 11   # this channel's DCO period over the fitted tap
        spice.figure(f"{name}_gain_register_pct", (found["gain"] / ideal - 1) * 100)   # g alone, for reference
    name, level = spectrum.worst(worst)
    print(f"# worst channel: {name} (noiseless model: the bang-bang limit cycle is the only dither)", flush=True)
    spice.figure("worst_dbc", level)
    # the same from stage weights measured on this table (a bench's presets), and with the weights' LMS off
    measured = replace(base, stage_weights=presets.stage_weights(
        {(dc, 0): table.t0 + table.coarse[dc] for dc, _ in codes}, table.lsb))
    for label, settings, mu_w in (("measured_weights", measured, LMS_MU_W), ("binary_weights_no_lms", base, 0)):
        levels = {n: channel_spurs(table, window, kt, settings, f, mu_w=mu_w)["level"]
                  for n, f in channels(table, 1 / presets.F_TARGET).items()}
        spice.figure(f"{label}_worst_dbc", spectrum.worst(levels)[1])
    # The same runs with a DTC that is exactly the measured tap and fine LSB: the noiseless loop's own spur
    # floor, apart from the DTC's nonlinearity (the sign-sign gain LMS's bias set it at slow fractions: model note).
    linear = linear_dtc(table)
    floor = {n: channel_spurs(linear, window, kt, base, f)["level"]
             for n, f in channels(table, 1 / presets.F_TARGET).items()}
    spice.figure("linear_dtc_worst_dbc", spectrum.worst(floor)[1])
    # gain error at 812.5 MHz (N = 16.25): the DTC's realised delay per residue against the DCO period over the
    # record (dtc_gain); the gain register's preset against the DCO period over the measured tap beside it
    ideal = 1 / presets.F_TARGET / table.tap * 2 ** 11
    spice.figure("dtc_gain_preset_error_pct", (base.gain_taps / ideal - 1) * 100)
    spice.figure("dtc_gain_error_signed_pct", (results["k16"]["dtc_gain"] - 1) * 100)
    spice.figure("dtc_gain_error_pct", abs(results["k16"]["dtc_gain"] - 1) * 100)
    spice.figure("model_min", (time.monotonic() - start) / 60)


if __name__ == "__main__":
    main()
