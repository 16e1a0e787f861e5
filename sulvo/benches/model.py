"""Loop model bench: measures this corner's DCO bands, DTC codes, retime flop and detector window, then runs the
sampled model (model/loop.py) through the 600 -> 850 MHz hop and checks its z-domain linear form against it; its
noise part (sulvo/noise.py) adds the DCO's kicks and the detectors' .noise for the noisy run's jitter and
bandwidth. Every figure is from the model, on the block simulations of this run at this corner."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import linear, loop, plant, presets, sampled
from model.logic_blocks import ACQUIRE
from sulvo import noise, spice
from sulvo.characterise import dco, detector, divider, dtc

F_REF = 50e6
F_FROM, F_TO = 600e6, 850e6
MARGIN = 24             # coarse codes measured beyond the ladder's estimate of the hop's ends
WIDE_SPAN = 200         # codes: a wider span is measured at every 32-code carry, not every 16
LOCK_CYCLES = 2000       # at 600 MHz before the hop: a cold start (band search, acquisition, the lock flag's 64
                         # quiet cycles; 13-18 us at 812.5 MHz) in the shipped state
HOP_CYCLES = 3000        # 60 us after the frequency-word step; the settled state must hold for the last 20 us
# DTC: every fourth tap and the fine stage's binary weights; the hop runs at integer N, where only the gains
# of design() and the zero-code delay act (the spur bench measures every tap and more fine codes)
DTC_CODES = ([(dc, 0) for dc in (0, 4, 8, 12, 16, 20, 24, 28, 31)]
             + [(0, df) for df in (16, 32, 64, 127)] + [(16, 64)])
COLD_CYCLES = 5000       # 100 us: the cold-start row's limit
COLD_GAINS = (0.7, 1.0, 1.3)   # DTC gain preset against the measured one: LMS from a 30 % error either way
CHECK_CYCLES = 2 ** 18   # linear-form check: cycles analysed (2^16 left the Welch estimate 6-13 % off), after CHECK_SKIP
CHECK_SKIP = 2000
CHECK_SEED = 1
CHECK_MULT = 4          # stimulus RMS over the proportional step at the feedback edge
CHECK_TOLERANCE = 20     # % between the linear form's and the sampled run's bandwidth
CHECK_F_MAX = F_REF / 5  # highest frequency the check reads (the row's bandwidth is under f_ref/10)


# the retime deck: p set to 16 at 0.2 ns, 80 ns, a fortieth of the 850 MHz period a step, pulse clock, DTC load
RETIME_RUN = ([(0.2e-9, 16)], 80e-9, 1 / F_TO / 40, F_TO / 1e6, True)


def retime_lag(name):
    """ckv rise to ckdiv_rt rise (s): the retime flop driving the DTC, clocked at 850 MHz through inverters."""
    t, v = divider.simulate(name, *RETIME_RUN)
    ck, div, _, rt = divider.crossing_sets(t, v)
    errors, lag = divider.check_retime(ck, div, rt, 30e-9)
    if errors:
        raise spice.SimError(f"{name}: {errors} retime errors")
    return lag


def later(pool, warm, function, *args):
    """Queue function(*args, warm start): its worker waits for the warm start's run if that is still going."""
    return pool.submit(lambda: function(*args, warm.result()))


def dense_runs_of(dense):
    """The dense codes at fine 0 in two runs side by side: (deck name, codes)."""
    half = len(dense) // 2
    return [(name, [(c, 0) for c in part])
            for part, name in ((dense[:half], "dco_dense_lo"), (dense[half:], "dco_dense_hi")) if part]


def kt_settings(dense):
    """Five codes at fine 255 for K_T: 0, 511, the dense span's ends and middle."""
    return [(c, dco.FINE_MAX) for c in sorted({0, dco.COARSE_MAX, dense[0], dense[len(dense) // 2], dense[-1]})]


def measure_dco(pool, f_low, f_high, first=(), after=()):
    """DCO table from runs on the pool: the coarse ladder at fine 0 locates f_low and f_high; then both sides of
    every 16-code carry between them (32 over a span wider than WIDE_SPAN; MARGIN codes beyond) at fine 0, in
    two runs side by side, and five codes at fine 255 for K_T. Other codes are interpolated between the
    ladder's. first: (warm start, function, args...) jobs queued with the ladder behind their own warm start
    (later), the longest first; after: jobs queued behind
    the dense and fine-255 runs, which wait for the ladder and hold the longest chain, so the pool's first free
    worker takes them. Returns the plant.Dco and the futures of the first and the after jobs."""
    ladder = plant.ladder()
    ladder_run = pool.submit(dco.frequencies, [(c, 0) for c in ladder], "dco_ladder")
    early = [later(pool, *job) for job in first]
    fine0 = {c: 1 / f for c, f in zip(ladder, ladder_run.result())}
    ends = [plant.locate(fine0, f) for f in (f_high, f_low)]
    lo, hi = min(ends) - MARGIN, max(ends) + MARGIN
    spacing = 16 if hi - lo <= WIDE_SPAN else 32   # a wide span (ff_hot: 270 codes) in 16s passed 40 min
    dense = [c for c in plant.dense_codes(lo, hi, spacing) if c not in fine0]
    dense_runs = [pool.submit(dco.frequencies, codes, name) for name, codes in dense_runs_of(dense)]
    kt_codes = kt_settings(dense)
    kt_run = pool.submit(dco.frequencies, kt_codes, "dco_fine255")
    late = [pool.submit(*job) for job in after]
    found = np.concatenate([run.result() for run in dense_runs])
    fine0.update({c: 1 / f for c, f in zip(dense, found)})
    return plant.Dco(fine0, {c: 1 / f for (c, _), f in zip(kt_codes, kt_run.result())}), early, late


def measure_blocks():
    """Every block simulation the model needs, three ngspice runs at a time: the ladder beside the noise part's
    three kick runs (the DCO's impulse sensitivity, at the corner's band near 812.5 MHz: the table is not known
    yet), then the dense and fine-255 runs, then the longest of the rest first (CPU s at tt in a sign-off run
    before the noise part: ladder 254, then dense 453 and 480 and fine-255 264; DTC 228, detector 274, retime 77).
    Returns the DCO, DTC, window and retime lag, and the noise part's jobs."""
    band = dco.FINE_BAND[spice.corner()]
    with ThreadPoolExecutor(int(os.environ.get("SULVO_MODEL_JOBS", 3))) as pool:   # fewer beside another run
        kick_warm = pool.submit(noise.warm_job, band)
        first = [(kick_warm, *job) for job in noise.first_jobs(band)]
        after = [(detector.dead_zone, "detector"), (dtc.delays, DTC_CODES, "dtc_codes"), *noise.later_jobs(),
                 (retime_lag, "retime")]
        dco_model, kicks, late = measure_dco(pool, F_FROM, F_TO, first, after)
        window, delays, *detectors, lag = late
        return (dco_model, plant.Dtc(DTC_CODES, delays.result()), window.result(), lag.result(),
                (band, kicks, detectors))


def decks():
    """Every deck main() runs at this corner, without running; those that follow an earlier run at the nominal
    values they name: the dense and fine-255 codes located on periods linear in the code between
    dco.PERIOD_0_511's (the ladder's, at run time), the detector's fine pass at detector.WINDOW_NOMINAL and the
    noise part's (noise.decks)."""
    ladder = plant.ladder()
    out = [("dco_ladder", dco.deck([(c, 0) for c in ladder], "dco_ladder")[0])]
    fine0 = {c: dco.period_estimate(c) for c in ladder}
    ends = [plant.locate(fine0, f) for f in (F_TO, F_FROM)]
    lo, hi = min(ends) - MARGIN, max(ends) + MARGIN
    dense = [c for c in plant.dense_codes(lo, hi, 16 if hi - lo <= WIDE_SPAN else 32) if c not in fine0]
    note = (f"* dense codes {dense[0]} to {dense[-1]}: nominal, not from the ladder: located on periods linear in "
            "the code\n")
    out += [(name, note + dco.deck(codes, name)[0]) for name, codes in dense_runs_of(dense)]
    out.append(("dco_fine255", note + dco.deck(kt_settings(dense), "dco_fine255")[0]))
    out += detector.dead_zone_decks("detector")
    out.append(("dtc_codes", dtc._deck(DTC_CODES, "dtc_codes.dat")))
    out += noise.decks(dco.FINE_BAND[spice.corner()])
    out.append(("retime", divider.body("retime", *RETIME_RUN)))
    return out


def hop(blocks, settings, dco_model):
    """A cold start at 600 MHz in the shipped state (the presets read off the fitted bands; the band search sets
    the coarse code), then the word stepped to 850 MHz. The fine bank's carry is on, as the register block resets
    it: without it the fine code can end clamped at a rail with 850 MHz a code away (ss_cold: coarse 28 at fine 0
    is 134 ppm slow)."""
    coarse, fine = dco_model.codes_for(F_FROM)
    start = loop.Settings(**{**vars(settings), "fcw": int(F_FROM / F_REF) << 20, "preset_coarse": coarse,
                             "preset_fine": fine, "kick_cycle": -1, "kick_value": 0})
    result = sampled.run(blocks, start, LOCK_CYCLES + HOP_CYCLES, hop=(LOCK_CYCLES, int(F_TO / F_REF) << 20))
    freq, t_change = sampled.dco_frequency(result, blocks)
    settle = sampled.settle_time(freq, t_change, F_TO, t_change[LOCK_CYCLES])
    return result, freq, t_change, settle, coarse


def cold_start(blocks, settings, gain_scale, lms_hp=None):
    """From reset in the shipped state: band search, integer-N acquisition, fraction, every LMS, lock at 812.5
    MHz, the DTC gain preset gain_scale times the measured one. Returns the time (s) from reset release to the lock
    flag (None if it never rose), and the run. lms_hp: another gain LMS mode, for studies."""
    cold = loop.Settings(**{**vars(settings), "kick_cycle": -1, "kick_value": 0,
                            "gain_taps": int(round(settings.gain_taps * gain_scale)),
                            **({} if lms_hp is None else {"lms_hp": lms_hp})})
    result = sampled.run(blocks, cold, COLD_CYCLES)
    locked = np.nonzero(result["locked"])[0]
    if len(locked) == 0 or not result["locked"][-1]:
        return None, result
    return result["t_ref"][locked[0]] + blocks.update_delay, result


def linear_check(blocks, settings, dco_model):
    """Seeded white jitter on the reference edges at 812.5 MHz (a stimulus, not a noise estimate); the
    bandwidth of reference-to-feedback from the sampled run against the linear form with the gains of the same
    run: the detector's per modulator phase, the integral's rounding, K_T at the coarse code the loop holds."""
    n = presets.N_TARGET
    step = n * loop.tracking_step(settings) * dco_model.kt[settings.preset_coarse]   # proportional step at the feedback edge
    sigma_in = min(CHECK_MULT * step, blocks.tau_dz / 8)            # dominates the limit cycle, never reaches the window
    rng = np.random.default_rng(CHECK_SEED)
    total = CHECK_SKIP + CHECK_CYCLES
    stimulus = rng.normal(0, sigma_in, total)
    quiet = loop.Settings(**{**vars(settings), "kick_cycle": -1, "kick_value": 0})
    result = sampled.run(blocks, quiet, total, ref_offset=stimulus)
    part = slice(CHECK_SKIP, total)
    if not np.all(result["tracking"][part]) or np.any(result["dz_out"][part]):
        raise spice.SimError("linear check: the loop left tracking during the analysed cycles")
    kt = dco_model.kt[int(np.median(result["coarse"][part]))]   # ff_hot: preset 191, held at 192
    response = result["t_fb"][part] - np.arange(CHECK_SKIP, total) * blocks.t_ref
    response -= np.polyval(np.polyfit(np.arange(CHECK_CYCLES), response, 1), np.arange(CHECK_CYCLES))
    freqs, mag = linear.estimate(stimulus[part], response, blocks.t_ref)
    # below f_ref/5 only: the limit cycle's lines at f_ref/4 and f_ref/2 (N = 16.25) lift |H| in the top bins
    band = freqs < CHECK_F_MAX
    freqs, mag = freqs[band], mag[band]
    smooth = np.convolve(mag, np.ones(5) / 5, mode="same")
    sampled_bw = linear.bandwidth(freqs[2:-2], smooth[2:-2])
    # The detector's gain per modulator phase (the residue of the code written the update before; the DTC's
    # residual moves each phase's mean by up to 18 ps against 5-7 ps RMS). The fine code's delta-sigma passes the
    # integral at unit gain on average (the rounding it replaced acted as a quantizer of gain 0.1-3 at this
    # stimulus: doc/design_notes.md).
    kbpd = linear.detector_gain_mixture(result["error"][part], result["residue"][CHECK_SKIP - 1:total - 1],
                                        blocks.bbpd_zero)
    kq = 1.0
    # share of the divider cycle left after the update: the period changes update_delay after the reference
    share = float(np.mean((result["t_div"][CHECK_SKIP + 1:] - result["t_ref"][CHECK_SKIP:-1]
                           - blocks.update_delay) / blocks.t_ref))
    system = linear.closed_loop(kbpd, n, kt, settings.alpha_trk, loop.tracking_step(settings), share, blocks.t_ref,
                                kq=kq)
    linear_bw = linear.bandwidth(freqs, linear.magnitude(system, freqs))
    return dict(sigma_in=sigma_in, sigma_error=float(np.std(result["error"][part])), kbpd=kbpd, kq=kq, share=share,
                sampled_bw=sampled_bw, linear_bw=linear_bw)


def main():
    print("# figures from the loop model, run on this corner's block simulations in this run", flush=True)
    dco_model, dtc_model, window, lag, noise_jobs = measure_blocks()
    blocks = plant.blocks(dco_model, dtc_model, window, lag)
    np.savez(spice.folder() / "blocks.npz", period_fine0=dco_model.low, period_fine255=dco_model.high,
             measured=dco_model.measured,
             dtc_coarse=dtc_model.coarse, dtc_fine=dtc_model.fine, dtc_t0=dtc_model.t0, retime_lag=lag,
             **window)   # the run's record of what it measured; nothing reads it back
    c812, f812 = dco_model.codes_for(presets.F_TARGET)
    # the shipped state: the register reset, with the presets an integrator writes from a characterisation
    settings = presets.shipped(c812, f812, dtc_model.tap, dtc_model.lsb)

    spice.figure("dco_fmax_mhz", 1e-6 / dco_model.low[0])
    spice.figure("dco_fmin_mhz", 1e-6 / dco_model.high[-1])
    spice.figure("dco_codes_measured", len(dco_model.measured))
    spice.figure("dco_overlap_min_pct", float(np.min(dco_model.overlap_pct())))
    spice.figure("dtc_t0_ns", dtc_model.t0 * 1e9)
    spice.figure("dtc_tap_ps", dtc_model.tap * 1e12)
    spice.figure("dtc_lsb_ps", dtc_model.lsb * 1e12)
    spice.figure("dtc_inl_ps", dtc_model.inl() * 1e12)
    spice.figure("dtc_separable_error_ps", dtc_model.separable_error * 1e12)
    spice.figure("retime_lag_ps", lag * 1e12)
    spice.figure("bbpd_zero_ps", window["bbpd_zero"] * 1e12)
    spice.figure("dz_centre_ps", blocks.dz_centre * 1e12)
    spice.figure("tau_dz_ps", window["tau_dz"] * 1e12)
    spice.figure("coarse_812", c812)
    spice.figure("kt_812_fs", dco_model.kt[c812] * 1e15)
    spice.figure("beta_acq", settings.beta_acq)
    spice.figure("alpha_acq", settings.alpha_acq)
    spice.figure("bb_step_acq_ps", presets.N_TARGET * settings.beta_acq * dco_model.kt[c812] * 1e12)
    spice.figure("lambda_ps", settings.lam / loop.FRAC / presets.F_TARGET * 1e12)

    result, freq, t_change, settle, c600 = hop(blocks, settings, dco_model)
    c850, _ = dco_model.codes_for(F_TO)
    spans = slice(min(c600, c850), max(c600, c850) + 1)
    step = np.diff(dco_model.low[spans]) / dco_model.low[spans][:-1]   # period rise a code; < 0: a reversed carry
    spice.figure("coarse_600", c600)
    spice.figure("coarse_850", c850)
    spice.figure("hop_coarse_step_max_pct", float(step.max() * 100))
    spice.figure("hop_coarse_step_min_pct", float(step.min() * 100))
    spice.figure("kt_850_fs", dco_model.kt[c850] * 1e15)
    spice.figure("locked_600", result["locked"][LOCK_CYCLES - 1])
    spice.figure("hop_fa_actions", float(result["fa"][LOCK_CYCLES:].sum()))
    spice.figure("hop_pfd_slips", float(np.max(np.abs(result["slips"]))))
    spice.figure("hop_final_coarse", result["coarse"][-1])
    np.savetxt(spice.folder() / "hop.txt",
               np.column_stack([t_change, freq, result["coarse"], result["fine"], result["pfd_error"]]),
               header=f"model hop, corner {spice.corner()}: update time (s), DCO frequency (Hz), coarse, fine, "
                      f"PFD error (s); word step at {t_change[LOCK_CYCLES]:.9e} s")
    if not result["locked"][LOCK_CYCLES - 1]:
        print("hop_settle_us: the model did not lock at 600 MHz before the hop, so no settling time", flush=True)
    elif settle is None:
        print("hop_settle_us: the 1 us mean did not stay within 100 ppm of 850 MHz for the last 20 us", flush=True)
    else:
        spice.figure("hop_settle_us", settle * 1e6)

    cold = {}
    for scale in COLD_GAINS:
        time, result = cold_start(blocks, settings, scale)
        tag = f"g{round(scale * 100):03d}"
        spice.figure(f"cold_{tag}_search_coarse", result["coarse"][np.argmax(result["state"] == ACQUIRE)])
        spice.figure(f"cold_{tag}_final_coarse", result["coarse"][-1])
        ideal = presets.F_TARGET ** -1 / dtc_model.tap * 2 ** 11
        spice.figure(f"cold_{tag}_gain_error_pct", (result["gain"][-1] / ideal - 1) * 100)
        if time is None:
            print(f"cold_{tag}_us: no lock held to the end of {COLD_CYCLES} cycles", flush=True)
        else:
            spice.figure(f"cold_{tag}_us", time * 1e6)
        cold[tag] = time
    if any(t is None for t in cold.values()):
        print("cold_start_us: a cold start did not lock, so no figure", flush=True)
    else:
        spice.figure("cold_start_us", max(cold.values()) * 1e6)   # the worst of the three gain presets

    check = linear_check(blocks, settings, dco_model)
    spice.figure("check_stimulus_ps", check["sigma_in"] * 1e12)
    spice.figure("check_error_rms_ps", check["sigma_error"] * 1e12)
    spice.figure("check_kbpd_per_ps", check["kbpd"] * 1e-12)
    spice.figure("check_integral_rounding_gain", check["kq"])
    spice.figure("check_update_share", check["share"])
    spice.figure("check_bw_sampled_mhz", check["sampled_bw"] / 1e6)
    spice.figure("check_bw_linear_mhz", check["linear_bw"] / 1e6)
    error = (check["linear_bw"] / check["sampled_bw"] - 1) * 100
    spice.figure("check_bw_error_pct", error)
    print(f"# linear form against the sampled run: {error:+.1f} % (tolerance {CHECK_TOLERANCE} %)", flush=True)

    band, kicks, detectors = noise_jobs
    noise.figures(noise.collect(band, kicks, detectors, dco_model.kt[c812], dtc_model, window, lag))


if __name__ == "__main__":
    main()
