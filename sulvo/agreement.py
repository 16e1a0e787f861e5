"""The sampled model against a transistor loop run: blocks from the loop bench's own preset measurements, the model
run from the same preset state and first measured error, and the model_error figure over the run's phase steps."""

from dataclasses import dataclass

import numpy as np

from model import loop, sampled
from sulvo import lockfig, measure

MAX_MATCH_ERROR = 1e-15   # s: the model's first compared edge must land on the transistor's
MATCH_RUNS = 8
MAX_WRONG_DECISIONS = 2   # decisions off any one BBPD zero (metastable ones within ps of it)
# a DTC code's own BBPD zero this far from the pooled zero is taken for a misread decision, not for the code's edge
# (the codes of the tt tracking run read 0-1.7 ps apart)
MAX_CODE_ZERO_SHIFT = 3e-12
KICK_SETTLED_CYCLES = 4   # the short corner run's settled phase: its last four cycles (two limit-cycle periods)
MAX_DTC_SCALE_ERROR = 0.1  # the run's DTC against the bench's table: a deck's integration moves it by a few %
MIN_CODE_SPREAD = 100e-12  # s: the run's codes must span this much DTC delay for a slope
# Fewest cycles with a code change for the update delay's median: at the tracking gains the fine code holds for
# cycles at a time (14 changes in 33 cycles in the first tt tracking run; half the cycles was asked before)
MIN_CODE_CHANGES = 8


class GridDco:
    """DCO period near the preset from the loop bench's grid: each coarse code measured at fine 128, the fine shape
    (a quadratic through fine 0, 128 and 255 at the one code measured there) taken for every code. A code the grid
    did not measure has no period: the run that reaches it is no comparison."""

    def __init__(self, grid, freqs, offset=0.0):
        grid = [(int(c), int(f)) for c, f in grid]
        freqs = np.asarray(freqs, float)
        if len(grid) != len(freqs) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
            raise ValueError("DCO grid: codes and frequencies must match and be finite and positive")
        self.mid = {c: 1 / fr + offset for (c, f), fr in zip(grid, freqs) if f == 128}
        shape = {}
        for (c, f), fr in zip(grid, freqs):
            shape.setdefault(c, {})[f] = 1 / fr
        full = [c for c, fines in shape.items() if {0, 128, 255} <= set(fines)]
        edges = [c for c, fines in shape.items() if {0, 255} <= set(fines)]
        if not self.mid or not edges:
            raise ValueError("DCO grid needs codes at fine 128 and one code at fine 0 and 255")
        c = (full or edges)[0]
        if c not in self.mid:
            raise ValueError(f"DCO grid has fine 0 and 255 at coarse {c} but not fine 128")
        points = [0, 128, 255]
        periods = [shape[c][0], self.mid[c] - offset, shape[c][255]]
        self.bow = np.polyfit(points, periods, 2)
        self.bow[-1] = 0.0
        self.kt = (shape[c][255] - shape[c][0]) / 255
        if self.kt <= 0:
            raise ValueError(f"the DCO period does not rise with the fine code at coarse {c}")

    def period(self, coarse, fine):
        if coarse not in self.mid:
            raise ValueError(f"coarse code {coarse} is not in the measured grid {sorted(self.mid)}")
        return self.mid[coarse] + np.polyval(self.bow, fine) - np.polyval(self.bow, 128)


class TableDtc:
    """DTC delay above code (0, 0) from a few measured codes ({(dc, df): delay}): taps at fine 0 and fine codes
    at tap 0, each interpolated, the two added (the fine stage loads the line's end, after the tap mux)."""

    def __init__(self, table):
        table = {(int(dc), int(df)): float(d) for (dc, df), d in dict(table).items()}
        if (0, 0) not in table or not np.all(np.isfinite(list(table.values()))):
            raise ValueError("DTC table: a finite delay for each code, code (0, 0) among them")
        self.t0 = table[(0, 0)]
        self.taps = sorted(dc for dc, df in table if df == 0)
        fines = sorted(df for dc, df in table if dc == 0)
        if len(self.taps) < 2 or len(fines) < 2:
            raise ValueError("DTC table needs two taps at fine 0 and two fine codes at tap 0")
        self.tap_d = np.array([table[(dc, 0)] - self.t0 for dc in self.taps])
        self.fines, self.fine_d = np.array(fines), np.array([table[(0, df)] - self.t0 for df in fines])
        self.slope = np.polyfit(self.taps, self.tap_d, 1)[0]
        if self.slope <= 0 or self.fine_d[-1] <= 0:
            raise ValueError("DTC delay does not rise with its code")

    def delay(self, dc, df):
        if not (0 <= dc < 32 and 0 <= df < 128):
            raise ValueError(f"DTC code ({dc}, {df}) out of range")
        if dc <= self.taps[-1]:
            tap = np.interp(dc, self.taps, self.tap_d)
        else:   # beyond the last measured tap: the taps' straight line
            tap = self.tap_d[-1] + (dc - self.taps[-1]) * self.slope
        return float(tap + np.interp(df, self.fines, self.fine_d))


def update_delay(t, coarse, fine, ref_edges):
    """Median time (s) from each reference edge to the first change of the codes the logic drives in that cycle;
    cycles without a change are left out, and fewer than MIN_CODE_CHANGES cycles with one is an error."""
    t, coarse, fine = np.asarray(t, float), np.asarray(coarse, float), np.asarray(fine, float)
    codes = np.rint(coarse) * 256 + np.rint(fine)
    changed = t[1:][codes[1:] != codes[:-1]]
    ref = np.asarray(ref_edges, float)
    delays = []
    for a, b in zip(ref[:-1], ref[1:]):
        inside = changed[(changed > a) & (changed < b)]
        if len(inside):
            delays.append(inside[0] - a)
    if len(delays) < MIN_CODE_CHANGES:
        raise ValueError(f"codes changed in only {len(delays)} of {max(len(ref) - 1, 0)} reference cycles")
    return float(np.median(delays))


def retime_delays(ckv, ckdiv, ckfb, ref_edges):
    """Per reference edge: the feedback edge minus the ckv edge that retimed it (the first ckv rise after the
    divider's rise, as the divider bench's retime check has it). That is t_rt + t_DTC0 + d_DTC(code)."""
    ckv, ckdiv, ckfb = (np.asarray(x, float) for x in (ckv, ckdiv, ckfb))
    out = []
    for r in np.asarray(ref_edges, float):
        fb = ckfb[np.abs(ckfb - r) < 10e-9]
        if len(fb) != 1:
            raise ValueError(f"{len(fb)} feedback edges within 10 ns of the reference edge at {r * 1e9:.2f} ns")
        div = ckdiv[ckdiv < fb[0]]
        if not len(div):
            raise ValueError("a feedback edge with no divider edge before it")
        clock = ckv[ckv > div[-1]]
        if not len(clock) or clock[0] > fb[0]:
            raise ValueError("no ckv edge between a divider edge and its feedback edge")
        out.append(fb[0] - clock[0])
    return np.array(out)


def dtc_scale(transistor, code_delay):
    """The DTC as the run has it against the table: least-squares fit transistor = intercept + scale * code_delay
    over the run's feedback edges (each edge's retiming-ckv-to-feedback delay against the table's code delay of
    the model's code on the same edge). Returns (scale, intercept). The loop decks' integration (trtol 7, steps
    capped at T/50) makes the DTC's delays 1-3 % long against its bench's, which the scale takes in."""
    transistor, code_delay = np.asarray(transistor, float), np.asarray(code_delay, float)
    if transistor.shape != code_delay.shape or transistor.ndim != 1 or len(transistor) < 3:
        raise ValueError("run and table delays must be two equal 1-D arrays of three or more edges")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(code_delay))):
        raise ValueError("run and table delays must be finite")
    if np.ptp(code_delay) < MIN_CODE_SPREAD:
        raise ValueError(f"the run's codes span {np.ptp(code_delay) * 1e12:.1f} ps of DTC delay: no slope to fit")
    scale, intercept = np.polyfit(code_delay, transistor, 1)
    if abs(scale - 1) > MAX_DTC_SCALE_ERROR:
        raise ValueError(f"the run's DTC is {scale:.3f} times the table's: not the same DTC")
    return float(scale), float(intercept)


def scaled_table(dtc_table, scale):
    """The table with every delay above code (0, 0) scaled."""
    t0 = dtc_table[(0, 0)]
    return {code: t0 + scale * (d - t0) for code, d in dtc_table.items()}


def filter_decisions(fine_after, gains, preset_fine):
    """The BBPD's decision each update from the fine code after it, by bb_filter's arithmetic replayed from the
    preset (the integral and the fine code's delta-sigma residue): the decision whose code matches the run's.
    gains: (alpha, prop) in 2^-8 LSB at each update for the gear the lock flag gives, and the other gear's beside
    it, tried where the first matches neither way (the gear's change may fall an update either side of the flag).
    The fine code moves by less than one LSB past the proportional step when the residue wraps, so its move's sign
    alone no longer reads a one-LSB tracking step."""
    codes = np.rint(np.asarray(fine_after, float)).astype(int)
    if codes.ndim != 1 or not len(codes) or len(gains) != len(codes):
        raise ValueError("one fine code and one pair of gear settings for each update")
    integ, residue, early = int(preset_fine) << 8, 0, []
    for k, code in enumerate(codes):
        for alpha, prop in gains[k]:
            found = []
            for e in (1, -1):
                moved = loop.clamp(integ + alpha * e, 0, 0xFFFF)
                level = loop.clamp(moved + prop * e, 0, 0xFFFF) + residue
                if min(level >> 8, 255) == code:
                    found.append((e, moved, level & 0xFF))
            if len(found) == 1:
                break
        if len(found) != 1:
            raise ValueError(f"update {k}: fine code {code} follows from {'both' if found else 'neither'} decision")
        e, integ, residue = found[0]
        early.append(e > 0)
    return np.array(early)


def loop_bbpd_zero(error, early):
    """The error (s) where the BBPD's decisions flip, from a run's errors and decisions: the middle of the gap
    that splits them with the fewest decisions on the wrong side (early below the zero). Returns the zero,
    the gap's width and the count on the wrong side."""
    error, early = np.asarray(error, float), np.asarray(early, bool)
    if error.shape != early.shape or error.ndim != 1 or not np.all(np.isfinite(error)):
        raise ValueError("errors and decisions must be two equal 1-D arrays of finite values")
    if early.all() or not early.any():
        raise ValueError("the decisions never change: no zero to read")
    e, d, wrong = split_counts(error, early)
    wrong = wrong[1:-1]   # the splits between two decisions: split k + 1 lies between e[k] and e[k + 1]
    best = np.nonzero(wrong == wrong.min())[0]
    i = best[len(best) // 2]
    return float(0.5 * (e[i] + e[i + 1])), float(e[i + 1] - e[i]), int(wrong.min())


def split_counts(error, early):
    """Errors and decisions sorted by error, and for each split k (the k lowest errors below it, k = 0 .. n) the
    count on its wrong side: late below it, early above it."""
    order = np.argsort(error)
    e, d = error[order], early[order]
    return e, d, np.r_[0, np.cumsum(~d)] + (np.sum(d) - np.r_[0, np.cumsum(d)])


def loop_bbpd_zeros(error, early, codes):
    """The BBPD's zero for each DTC code of a run's edges. The loop deck's step smears ckfb's edge by an amount that
    depends on the code (20-80 % rise 64-79 ps over the four codes of the tt tracking run), which moves the
    detectors' zero with it. A code whose decisions all agree with the pooled zero of all decisions (loop_bbpd_zero)
    takes it; a code with a decision on its wrong side takes its own: of the splits of its own decisions with the
    fewest on the wrong side, the one nearest the pooled zero (the middle of its gap). codes: the (dc, df) of each
    edge. Returns (pooled zero, its gap, {code: zero} of the codes with their own, the count of decisions on the wrong
    side of their code's zero). A code's zero more than MAX_CODE_ZERO_SHIFT from the pooled one is an error."""
    error, early = np.asarray(error, float), np.asarray(early, bool)
    codes = [tuple(int(x) for x in c) for c in codes]
    if len(codes) != len(error):
        raise ValueError(f"{len(codes)} codes for {len(error)} decisions")
    pooled, gap, _ = loop_bbpd_zero(error, early)
    zeros, wrong = {}, 0
    for code in sorted(set(codes)):
        mine = np.array([c == code for c in codes])
        e, d = error[mine], early[mine]
        if np.all(d == (e < pooled)):
            continue
        e, d, counts = split_counts(e, d)
        # split k lies between e[k - 1] and e[k]; the outer two 0.5 ps beyond the last decisions
        edges = np.r_[e[0] - 1e-12, e, e[-1] + 1e-12]
        mids = 0.5 * (edges[:-1] + edges[1:])
        best = np.nonzero(counts == counts.min())[0]
        zero = float(mids[best[np.argmin(np.abs(mids[best] - pooled))]])
        if abs(zero - pooled) > MAX_CODE_ZERO_SHIFT:
            raise ValueError(f"DTC code {code}: its decisions flip {(zero - pooled) * 1e12:+.1f} ps from the pooled "
                             f"BBPD zero, past {MAX_CODE_ZERO_SHIFT * 1e12:g} ps: a misread decision")
        zeros[code], wrong = zero, wrong + int(counts.min())
    return pooled, gap, zeros, wrong


def preset_blocks(dco_grid, dco_freqs, dtc_table, window, fixed_delay, upd_delay, t_ref=20e-9, period_offset=0.0):
    """loop.Blocks from the loop bench's preset measurements: its DCO grid (moved by period_offset, s), its DTC
    codes ({(dc, df): delay}), the detector window (bbpd_zero, dz_lo, dz_hi, tau_dz), the fixed delay (retiming
    ckv edge to feedback edge at DTC code (0, 0)) and the update delay (reference edge to new codes)."""
    dco, dtc = GridDco(dco_grid, dco_freqs, period_offset), TableDtc(dtc_table)
    return loop.Blocks(period=dco.period, dtc_delay=dtc.delay, fixed_delay=fixed_delay,
                       bbpd_zero=window["bbpd_zero"], bbpd_code_zero=dict(window.get("bbpd_code_zero", {})),
                       dz_centre=0.5 * (window["dz_lo"] + window["dz_hi"]),
                       tau_dz=window["tau_dz"], t_ref=t_ref, update_delay=upd_delay), dco, dtc


def run_from(blocks, settings, first_error, first_index, cycles):
    """The model's run from the presets with its edge first_index landing on first_error (s), the transistor
    run's first measured error. The start phase is corrected by each run's miss: edges up to first_index move
    with it nearly one for one (the part of a cycle run at the updated period moves too); no convergence in
    MATCH_RUNS runs is an error."""
    if not np.isfinite(first_error):
        raise ValueError("the first measured error is not finite")
    start = first_error
    for _ in range(MATCH_RUNS):
        result = sampled.run(blocks, settings, cycles, start_phase=start)
        miss = result["error"][first_index] - first_error
        if abs(miss) <= MAX_MATCH_ERROR:
            return result, start
        start -= miss
    raise ValueError(f"the model's edge {first_index} stays {miss * 1e12:.3f} ps off the transistor's first error")


def one_step_misses(blocks, settings, error, early, start, held=loop.MAP_EDGES):
    """The model's plant one cycle at a time along a run: before each compared edge the plant is put back on the
    run's measured error, and the logic takes the run's own decisions (early[i] at error[held + i]; before that,
    the error against the BBPD zero; the aid's from the error against the window), so the codes follow the run's.
    Returns, for error[held:], the run's error minus the plant's prediction from the edge before (s): the
    plant's accuracy apart from the bang-bang loop's divergence, which one decision near the zero starts.
    error[0] is at reference edge 1; start: the model's start phase that lands edge 1 on error[0] (run_from)."""
    error, early = np.asarray(error, float), np.asarray(early, bool)
    if error.ndim != 1 or not np.all(np.isfinite(error)) or not 0 < held < len(error):
        raise ValueError(f"{error.shape} finite errors needed past the {held} held edges")
    if early.ndim != 1 or len(early) != len(error) - held:
        raise ValueError(f"{len(early)} decisions for {len(error) - held} compared edges")
    b = blocks
    logic = loop.Logic(settings)
    plant = loop.Plant(b, logic.coarse, logic.fine, logic.p, logic.dc, logic.df, start)
    misses = []
    for k in range(len(error) + 1):
        decisions = plant.compare()
        if k >= 1 and not plant.restarting:
            e = error[k - 1]
            shift = e - plant.err
            if k - 1 >= held:
                misses.append(shift)
            plant.t_div, plant.t_fb, plant.err = plant.t_div + shift, plant.t_fb + shift, e
            decided = early[k - 1 - held] if k - 1 >= held else e < b.bbpd_zero
            decisions = (bool(decided), abs(e - b.dz_centre) > b.tau_dz, e < b.dz_centre)
        logic.step(*decisions)
        plant.update(logic.coarse, logic.fine, logic.p, logic.dc, logic.df, logic.restart)
    return np.array(misses)


@dataclass
class StepError:
    """One step's comparison: settling in cycles, the settling-time share, the RMS share, the larger."""

    settle_transistor: int
    settle_model: int
    settle_pct: float
    rms_pct: float

    @property
    def pct(self):
        return max(self.settle_pct, self.rms_pct)


def step_error(transistor, model, step, tolerance, centre=None, settled_cycles=lockfig.FIT_CYCLES):
    """Model against transistor over one step's response window (both arrays, in s, one value a reference edge,
    from the step's first compared edge to the window's end).

    Settled (lockfig.settle_index): from the first cycle after which |error - centre| stays within tolerance.
    centre None: each run's own settled phase, the mean of its last settled_cycles values. step: the step's
    size (s), which scales the RMS difference. Raises ValueError on garbled input or a run that did not settle."""
    tr, mo = np.asarray(transistor, float), np.asarray(model, float)
    if tr.ndim != 1 or tr.shape != mo.shape or len(tr) < 2:
        raise ValueError(f"trajectories of {tr.shape} and {mo.shape} values: need two equal 1-D ones")
    if not (np.all(np.isfinite(tr)) and np.all(np.isfinite(mo))):
        raise ValueError("a trajectory holds a non-finite value")
    if not (np.isfinite(step) and step != 0 and np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"step {step} and tolerance {tolerance} must be finite and non-zero")
    if centre is None and not 1 <= settled_cycles < len(tr):
        raise ValueError(f"{settled_cycles} settled cycles from a window of {len(tr)}")
    settle = []
    for e in (tr, mo):
        phase = np.mean(e[-settled_cycles:]) if centre is None else centre
        k = lockfig.settle_index(e, tolerance, phase)
        if k >= len(e):
            raise ValueError(f"the {'transistor' if e is tr else 'model'} run did not settle within the window")
        settle.append(k)
    if settle[0] == 0:
        raise ValueError("the transistor run was settled from the step's first edge: no settling time to compare")
    settle_pct = 100 * abs(settle[1] - settle[0]) / settle[0]
    rms_pct = 100 * np.sqrt(np.mean((mo - tr) ** 2)) / abs(step)
    return StepError(settle[0], settle[1], float(settle_pct), float(rms_pct))


def worst(steps):
    """The step with the larger error of {name: StepError}, and that error (%)."""
    if not steps:
        raise ValueError("no steps to compare")
    name = max(steps, key=lambda k: steps[k].pct)
    return name, steps[name].pct


def compare_tt(blocks, settings, error, kick_index, tau, centre, t_ref=20e-9):
    """Both steps of the tt settling run: error[j] is the transistor's error at reference edge j + 1 (edge 0
    carries the preset cycle; phase_error.txt). Aid step: edges 1 to the kick, settled inside the window
    (lockfig's settle1). Bang-bang step: from the kick's first edge (error index kick_index) to the run's end,
    settled back within a quarter of the kick about each run's own settled phase (lockfig's settle2)."""
    error = np.asarray(error, float)
    if error.ndim != 1 or not 8 < kick_index < len(error) - lockfig.FIT_CYCLES:
        raise ValueError(f"{error.shape} errors with the kick at {kick_index}: too short")
    model, start = run_from(blocks, settings, error[0], 1, len(error) + 1)
    mo = model["error"][1:]
    kick = settings.kick_value / loop.FRAC * blocks.period(settings.preset_coarse, settings.preset_fine)
    steps = {"aid": step_error(error[:kick_index], mo[:kick_index], error[0] - centre, tau, centre),
             "bb": step_error(error[kick_index:], mo[kick_index:], kick, 0.25 * abs(kick))}
    return steps, model, start


def compare_kick(blocks, settings, error, first_index, kick_index, settled_cycles):
    """Bang-bang step of a short transistor run started in lock (the corners' form).

    settings: the registers and presets that run started from (its kick_cycle and kick_value); error: its
    saved per-cycle error (s), error[0] at the model's reference edge first_index; kick_index: index into error
    of the kick's first edge; settled_cycles: how many last values of each run give its settled phase. Settled
    back within a quarter of the kick, as the tt run's second step."""
    error = np.asarray(error, float)
    if error.ndim != 1 or not 0 <= kick_index < len(error) - settled_cycles:
        raise ValueError(f"{error.shape} errors with the kick at {kick_index} and {settled_cycles} settled cycles")
    model, start = run_from(blocks, settings, error[0], first_index, first_index + len(error))
    mo = model["error"][first_index:]
    kick = settings.kick_value / loop.FRAC * blocks.period(settings.preset_coarse, settings.preset_fine)
    return ({"bb": step_error(error[kick_index:], mo[kick_index:], kick, 0.25 * abs(kick), None, settled_cycles)},
            model, start)


def preset_period(fb_edges, modulus, settled_from, average=False):
    """DCO period (s) at the presets from an open-loop run (logic in reset, the divider at its preset modulus):
    the last feedback period after settled_from over the modulus; average: the mean of every feedback period after
    settled_from (the open-loop periods scatter by about +-0.1 ps a DCO period past 145 ns at tt, +-80 ppm)."""
    fb = np.asarray(fb_edges, float)
    fb = fb[fb > settled_from]
    if len(fb) < 2 or modulus < 1:
        raise ValueError(f"{len(fb)} feedback edges after {settled_from * 1e9:.0f} ns: no period at the presets")
    return float((fb[-1] - fb[0]) / (len(fb) - 1) if average else fb[-1] - fb[-2]) / modulus


def tt_blocks(settings, dco_grid, dco_freqs, dtc_table, window, prerun_fb, settled_from, settle, ref_edges, error,
              vdd, t_ref=20e-9, gears=None, average_period=False):
    """Blocks for the tt settling run, every fixed delay measured: the DCO grid moved to the period the open-loop
    run measured at the presets; the update delay from the settling run's codes; the BBPD zero from its
    decisions (read off the fine code), the window moved with it; the fixed delay from its ckv,
    ckdiv and ckfb edges against the model's DTC delay on the same edges (a first model run with the DTC's
    zero-code delay alone gives those). gears: the tracking gear at each update of ref_edges (True: tracking
    gains), where the run's gear is known; None: read from the lock flag. average_period: the DCO period at the
    presets from the mean open-loop period (preset_period). Returns the blocks and the measured values."""
    t, w = settle
    half = vdd / 2
    measured = {"preset_period": preset_period(prerun_fb, settings.fcw >> 20, settled_from, average_period)}
    grid_dco = GridDco(dco_grid, dco_freqs)
    measured["period_offset"] = measured["preset_period"] - grid_dco.period(settings.preset_coarse,
                                                                           settings.preset_fine)
    measured["update_delay"] = update_delay(t, w["coarse"], w["fine"], ref_edges)
    # The BBPD's zero as this run's detectors see ckfb: the loop deck's step smears the DTC's output edge
    # (74 ps 10-90 % at T/50 steps, 31 ps in the detector bench), which moves both detectors' offsets alike.
    upd = measured["update_delay"]
    ref_edges = np.asarray(ref_edges, float)
    # the gear: tracking gains from the update after the lock flag rises (the flag rises with the gear's count)
    tracking = np.interp(ref_edges + 0.5 * upd, t, w["lock"]) > half if gears is None else np.asarray(gears, bool)
    if tracking.shape != ref_edges.shape:
        raise ValueError(f"{tracking.shape} gears for {ref_edges.shape} reference edges")
    # the first MAP_EDGES updates after the release hold (their edges ran on the presets): decisions from the next.
    # ref_edges start at edge 1, so the filter's first step is the update of ref_edges[MAP_EDGES - 1] (edge
    # MAP_EDGES): the replay starts there, its integral and residue running on from the preset
    held, first = loop.MAP_EDGES, loop.MAP_EDGES - 1
    acquire = (settings.alpha_acq, loop.proportional(settings.beta_acq))
    track = (settings.alpha_trk, loop.proportional(settings.beta_trk, settings.beta_trk_frac))
    early = filter_decisions(np.interp(ref_edges[first:] + 0.5 * (upd + t_ref), t, w["fine"]),
                             [(track, acquire) if gear else (acquire, track) for gear in tracking[first:]],
                             settings.preset_fine)[held - first:]
    # each edge's DTC code: the one in force 1 ns before its reference edge (the codes change ~10 ns after one)
    codes = np.rint(np.column_stack([np.interp(ref_edges[held:] - 1e-9, t, w[n]) for n in ("dtc_coarse", "dtc_fine")]))
    zero, gap, code_zero, wrong = loop_bbpd_zeros(np.asarray(error, float)[held:], early, codes)
    if wrong > MAX_WRONG_DECISIONS:
        raise ValueError(f"{wrong} BBPD decisions of the run fall on the wrong side of their DTC code's zero")
    measured.update(bbpd_zero_loop=zero, bbpd_gap=gap, bbpd_wrong_side=wrong, bbpd_code_zero=code_zero,
                    detector_shift=zero - window["bbpd_zero"], decisions=early)
    window = {k: window[k] + measured["detector_shift"] for k in ("bbpd_zero", "dz_lo", "dz_hi")} | {
        "tau_dz": window["tau_dz"], "bbpd_code_zero": code_zero}
    edges = [measure.crossings(t, w[n], half, "rise") for n in ("ckv", "ckdiv", "ckfb")]
    transistor = retime_delays(*edges, ref_edges)
    t0 = TableDtc(dtc_table).t0

    def build(table, fixed):
        return preset_blocks(dco_grid, dco_freqs, table, window, fixed, measured["update_delay"], t_ref,
                             measured["period_offset"])[0]

    first = build(dtc_table, t0)
    # the first model run only gives the DTC code delay on each edge: t_fb - t_div - fixed
    run, _ = run_from(first, settings, error[0], 1, len(ref_edges) + 1)
    code_delay = (run["t_fb"] - run["t_div"])[1:] - t0
    # the DTC's scale and the retime lag as the run has them
    measured["dtc_scale"], intercept = dtc_scale(transistor, code_delay)
    measured["retime_lag"] = intercept - t0
    if not 0 < measured["retime_lag"] < measured["preset_period"]:
        raise ValueError(f"retime lag {measured['retime_lag'] * 1e12:.1f} ps is outside one DCO period")
    return build(scaled_table(dtc_table, measured["dtc_scale"]), t0 + measured["retime_lag"]), measured


def model_agreement(settings, dco_grid, dco_freqs, dtc_table, window, prerun_fb, settled_from, settle, ref_edges,
                    error, kick_index, vdd, folder, figure):
    """The loop bench's comparison at tt: blocks measured as tt_blocks has them, the model from the presets and
    the transistor's first error, both steps compared (compare_tt); prints the figures through figure(name,
    value) and writes model_phase_error.txt (reference edge, transistor error, model error) to folder. A
    comparison that cannot be made is said and gives no model_error_pct."""
    # settling read as lockfig reads the run: about the window the detector bench measured
    centre = 0.5 * (window["dz_lo"] + window["dz_hi"])
    return compared(lambda blocks: compare_tt(blocks, settings, error, kick_index, window["tau_dz"], centre),
                    (settings, dco_grid, dco_freqs, dtc_table, window, prerun_fb, settled_from, settle, ref_edges,
                     error, vdd), ref_edges, error, folder, figure)


def model_agreement_kick(settings, dco_grid, dco_freqs, dtc_table, window, prerun_fb, settled_from, run, ref_edges,
                         error, kick_index, vdd, folder, figure, settled_cycles=KICK_SETTLED_CYCLES):
    """The corners' comparison on the short transistor run started in lock: blocks measured as tt_blocks has
    them, on that run and its own open-loop run at the same presets; the model from its presets and first error
    (error[0] at reference edge 1) against its one bang-bang step (compare_kick). Prints as model_agreement."""
    return compared(lambda blocks: compare_kick(blocks, settings, error, 1, kick_index, settled_cycles),
                    (settings, dco_grid, dco_freqs, dtc_table, window, prerun_fb, settled_from, run, ref_edges,
                     error, vdd), ref_edges, error, folder, figure)


def compared(compare, block_inputs, ref_edges, error, folder, figure):
    """Blocks from tt_blocks(*block_inputs), then compare(blocks) -> (steps, model run, start phase), reported;
    the steps, or None with the reason said when the comparison cannot be made."""
    try:
        blocks, measured = tt_blocks(*block_inputs)
        steps, model, start = compare(blocks)
        _, pct = worst(steps)
        measured["one_step"] = one_step_misses(blocks, block_inputs[0], error, measured["decisions"], start)
    except ValueError as err:
        print(f"model_error_pct: no comparison: {err}", flush=True)
        return None
    report(blocks, measured, steps, model, start, pct, ref_edges, error, first_index=1, folder=folder,
           figure=figure)
    return steps


def report(blocks, measured, steps, model, start, pct, ref_edges, error, first_index, folder, figure):
    """Prints a comparison's inputs and figures and writes model_phase_error.txt (reference edge, transistor
    error, model error)."""
    t_ref = blocks.t_ref
    mo = model["error"][first_index:first_index + len(error)]
    np.savetxt(folder / "model_phase_error.txt", np.column_stack([ref_edges, error, mo]))
    for key, scale in (("preset_period", 1e12), ("period_offset", 1e12), ("update_delay", 1e9),
                       ("retime_lag", 1e12), ("bbpd_zero_loop", 1e12), ("bbpd_gap", 1e12), ("detector_shift", 1e12)):
        figure(f"model_{key}_{'ns' if scale == 1e9 else 'ps'}", measured[key] * scale)
    figure("model_bbpd_wrong_side", measured["bbpd_wrong_side"])
    figure("model_bbpd_code_zeros", len(measured["bbpd_code_zero"]))
    # the plant's own accuracy along the run's codes (one_step_misses), beside the loop's divergence
    figure("model_one_step_ps_rms", float(np.sqrt(np.mean(measured["one_step"] ** 2))) * 1e12)
    figure("model_one_step_ps_max", float(np.max(np.abs(measured["one_step"]))) * 1e12)
    figure("model_dtc_scale", measured["dtc_scale"])
    figure("model_start_phase_ps", start * 1e12)
    figure("model_coarse_codes", len(set(model["coarse"].astype(int))))
    figure("model_fa_actions", int(model["fa"].sum()))
    for step, label in (("aid", "1"), ("bb", "2")):
        if step not in steps:
            continue
        figure(f"model_settle{label}_ns", steps[step].settle_model * t_ref * 1e9)
        figure(f"model_error_{step}_step_settle_pct", steps[step].settle_pct)
        figure(f"model_error_{step}_step_rms_pct", steps[step].rms_pct)
        figure(f"model_error_{step}_step_pct", steps[step].pct)
    figure("model_error_pct", pct)


def gear_updates(fine_after, gains, preset_fine):
    """How many updates the fine codes show at the gains asked: bb_filter's arithmetic replayed from the preset with
    one (alpha, prop) pair an update (2^-8 LSB), no other gear tried. A code that follows from neither decision at
    its update's gains is an error, so the count is every update or none."""
    if not len(gains) or any(len(pair) != 2 for pair in gains):
        raise ValueError("one (alpha, prop) pair for each update")
    filter_decisions(fine_after, [[tuple(pair)] for pair in gains], preset_fine)
    return len(gains)


def compare_tracking(blocks, settings, error, held):
    """A run started in lock at the tracking gains: the model from its presets and first error (error[0] at
    reference edge 1), and the residual (RMS about the mean, and the mean; s) of both over error[held:]. Returns
    (transistor (rms, mean), model (rms, mean), model run, start phase)."""
    error = np.asarray(error, float)
    if error.ndim != 1 or not 0 <= held < len(error) - 1:
        raise ValueError(f"{error.shape} errors with {held} held: fewer than two judged")
    model, start = run_from(blocks, settings, error[0], 1, len(error) + 1)
    mo = model["error"][1:]
    return ((float(np.std(error[held:])), float(np.mean(error[held:]))),
            (float(np.std(mo[held:])), float(np.mean(mo[held:]))), model, start)
