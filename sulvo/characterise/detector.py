"""The detectors' window (BBPD zero, dead-zone edges) from refbuf driving bbpd and dzd, ckfb's offset to ckref
stepped once a reference period: the detector bench's sweeps and the loop, model and spur benches' window."""

import numpy as np

from sulvo import measure, spice

T_REF = 20e-9
REF_START = 2e-9                 # ref PULSE delay; its 1 ns edge is mid-rail 0.5 ns later
FB_EDGE = 60e-12                 # ckfb source edge, 0-100 %
WARMUP = 2                       # first comparisons after power-up are not counted
MAX_STEP = 20e-12                # well under T/200; edges are refined further by the step control
# 20 ps with trtol 7 leaves the BBPD zero 2.4 ps from a 10 ps run's at tt (doc/notes/detector.md)
BBPD_STEP = 1e-12
DZ_STEP = 2e-12
COARSE = np.r_[5, 10, 20, 40, 60, 100, 150, np.arange(200, 701, 25), 750, 800] * 1e-12


def deck(offsets, vdd, data_file):
    """Deck for one sweep: offsets[k] is the intended ckfb - ckref delay of comparison k (s)."""
    n = len(offsets)
    stop = REF_START + (n + 0.7) * T_REF
    points = ["0 0"]
    for k, d in enumerate(offsets):
        # 0.37 ps keeps these breakpoints off the ref PULSE's (coinciding ones stop the run)
        rise = REF_START + 0.5e-9 + k * T_REF + d - FB_EDGE / 2 + 0.37e-12
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + FB_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + FB_EDGE:.6e} 0"]
    return spice.template("detector_sweep", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=vdd, ref_start=REF_START, ref_high=T_REF / 2 - 1e-9, t_ref=T_REF,
                          fb_points="\n".join("+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8)),
                          stop=f"{stop:.6e}", max_step=f"{MAX_STEP:.3e}", data_file=data_file)


def sweep(name, offsets):
    """Runs one sweep; returns per counted comparison: measured offset, early, out, sign, clk-q of early."""
    vdd = spice.vdd()
    offsets = np.r_[np.zeros(WARMUP), offsets]
    spice.run(name, deck(offsets, vdd, f"{name}.dat"))
    t, v = spice.waves(spice.folder() / f"{name}.dat", ["ckref", "ckfb", "early", "out", "sign", "cklogic"])
    half = vdd / 2
    try:
        ref = measure.crossings(t, v["ckref"], half, "rise")
        ref_fall = measure.crossings(t, v["ckref"], half, "fall")
        fb = measure.crossings(t, v["ckfb"], half, "rise")
        early_edges = measure.crossings(t, v["early"], half, "both")
    except ValueError as err:
        raise spice.SimError(f"{name}: {err}") from None
    if len(ref) < len(offsets):
        raise spice.SimError(f"{name}: {len(ref)} ckref edges for {len(offsets)} comparisons")
    ref = ref[:len(offsets)]                          # the run ends after one more ckref edge
    try:
        delta = measure.phase_error(ref, fb)
    except ValueError as err:
        raise spice.SimError(f"{name}: {err}") from None

    def level(sig, when):
        return bool(np.interp(when, t, v[sig]) > half)

    rows = []
    for k in range(WARMUP, len(ref)):
        t_ref = ref[k]
        t_sample = ref_fall[ref_fall > t_ref][0]          # the logic samples at ckref's fall
        t_settle = max(t_ref, t_ref + delta[k]) + 3e-9    # dzd outputs must be final 3 ns after the later edge
        t_next = t_ref + T_REF - 50e-12                   # just before the next comparison
        early = level("early", t_sample)
        early_ok = early == level("early", t_next)            # holds until the next comparison
        out = [level("out", x) for x in (t_settle, t_sample, t_next)]
        sign = [level("sign", x) for x in (t_settle, t_sample, t_next)]
        moved = early_edges[(early_edges > t_ref) & (early_edges < t_ref + T_REF / 2)]
        rows.append(dict(delta=delta[k], early=early, early_ok=early_ok,
                         out=out[0] if len(set(out)) == 1 else None,
                         sign=sign[0] if len(set(sign)) == 1 else None,
                         clk_q=moved[0] - t_ref if len(moved) else None))
    return rows


def bracket(rows, key, low, high, outside, outside_low):
    """The two nearest offsets within [low, high] around the edge of rows[key]: the innermost one showing the
    outside value and the nearest one beyond it (towards the inside) that does not. outside_low: outside is below."""
    part = [r for r in rows if low <= r["delta"] <= high and r[key] is not None]
    out_side = [r["delta"] for r in part if r[key] == outside]
    if not out_side:
        raise spice.SimError(f"{key} never {outside} between {low * 1e12:.0f} and {high * 1e12:.0f} ps")
    edge = max(out_side) if outside_low else min(out_side)
    in_side = [r["delta"] for r in part if r[key] != outside and (r["delta"] > edge) == outside_low]
    if not in_side:
        raise spice.SimError(f"{key} does not leave {outside} between {low * 1e12:.0f} and {high * 1e12:.0f} ps")
    return edge, (min(in_side) if outside_low else max(in_side))


def flip(rows, key, low, high, outside, outside_low):
    """Edge of rows[key]: the midpoint of its bracket."""
    return 0.5 * sum(bracket(rows, key, low, high, outside, outside_low))


def analyse(rows):
    zero = flip(rows, "early", -400e-12, 400e-12, True, True)
    dz_lo = flip(rows, "out", -2e-9, zero, True, True)
    dz_hi = flip(rows, "out", zero, 2e-9, True, False)
    return zero, dz_lo, dz_hi


def coarse_pass(name):
    """The coarse sweep's rows, and the map from a wanted measured offset to the source offset that gives it:
    the two differ by the drivers' delays, by a few ps more where the two edges meet."""
    intended = coarse_offsets()
    coarse = sweep(f"{name}_coarse", intended)
    measured = np.array([r["delta"] for r in coarse])
    order = np.argsort(measured)
    return coarse, lambda wanted: np.interp(wanted, measured[order], intended[order])


def fine_offsets(bbpd_points, dz_lo, dz_hi):
    """The fine pass's monotonic part: the BBPD's bracket filled, then each window edge in DZ_STEP steps."""
    edge_steps = np.arange(-7, 8) * DZ_STEP
    return np.concatenate([bbpd_points, dz_lo + edge_steps, dz_hi + edge_steps])


def bbpd_fill(coarse):
    """Offsets filling the BBPD's coarse bracket in ~1 ps steps: the drivers' skew may leave it 50 ps wide."""
    return bracket_fill(bracket(coarse, "early", -400e-12, 400e-12, True, True))


def bracket_fill(early_bracket):
    span = abs(early_bracket[1] - early_bracket[0]) + 8e-12
    count = min(int(np.ceil(span / BBPD_STEP)) + 1, 41)
    return np.linspace(min(early_bracket) - 4e-12, max(early_bracket) + 4e-12, count)


def dead_zone(name):
    """The detectors' window for the closed-loop bench, in seconds: bbpd_zero, dz_lo, dz_hi, tau_dz. The coarse
    pass, then the BBPD's bracket and the window's two edges in the fine pass's steps: no hysteresis probes.
    The loop model needs the BBPD zero to the ps (the coarse pass leaves it ~20 ps out at tt)."""
    coarse, to_intended = coarse_pass(name)
    zero, dz_lo, dz_hi = analyse(coarse)
    fine = sweep(f"{name}_fine", to_intended(fine_offsets(bbpd_fill(coarse), dz_lo, dz_hi)))
    zero, dz_lo, dz_hi = analyse(coarse + fine)
    return dict(bbpd_zero=zero, dz_lo=dz_lo, dz_hi=dz_hi, tau_dz=0.5 * (dz_hi - dz_lo))


# dead_zone_decks writes the fine pass at these nominal tt values (its run takes them from the coarse pass)
WINDOW_NOMINAL = dict(bracket=(-20e-12, 5e-12), dz_lo=-380e-12, dz_hi=380e-12)


def dead_zone_decks(name):
    """dead_zone's two decks, without running: the fine pass at WINDOW_NOMINAL, its source offsets as wanted."""
    return nominal_decks(name, WINDOW_NOMINAL)


def nominal_decks(name, nominal, probes=()):
    """A coarse pass and a fine pass at nominal values (bracket, window edges, and the zero where given) with
    probes after it, the source offsets as wanted (the coarse pass's map from wanted to source offsets not applied)."""
    vdd = spice.vdd()
    fine = np.r_[fine_offsets(bracket_fill(nominal["bracket"]), nominal["dz_lo"], nominal["dz_hi"]), probes]
    zero = f", zero {nominal['zero'] * 1e12:g} ps" if "zero" in nominal else ""
    note = (f"* nominal, not from a coarse pass: BBPD bracket {nominal['bracket'][0] * 1e12:g} to "
            f"{nominal['bracket'][1] * 1e12:g} ps{zero}, window edges {nominal['dz_lo'] * 1e12:g} and "
            f"{nominal['dz_hi'] * 1e12:g} ps, source offsets as wanted\n")
    return [(f"{name}_coarse", deck(np.r_[np.zeros(WARMUP), coarse_offsets()], vdd, f"{name}_coarse.dat")),
            (f"{name}_fine", note + deck(np.r_[np.zeros(WARMUP), fine], vdd, f"{name}_fine.dat"))]


def coarse_offsets():
    return np.concatenate([[s, -s] for s in COARSE[::-1]] + [[0.0]])
