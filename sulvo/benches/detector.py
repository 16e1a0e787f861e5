# Detector bench: refbuf drives bbpd and dzd; ckfb's offset to ckref is stepped once a reference period,
# coarse first, then in fine steps around the BBPD zero and the two dead-zone edges found by the coarse pass.
# Deck: benches/detector_sweep.sp.

import numpy as np

from sulvo import measure, spice
from sulvo.characterise.detector import (BBPD_STEP, DZ_STEP, analyse, bbpd_fill, coarse_pass, fine_offsets, flip,
                                         nominal_decks, sweep)


def errors(rows, zero, dz_lo, dz_hi):
    outside = [r for r in rows if r["delta"] < dz_lo or r["delta"] > dz_hi]
    sign_err = sum(1 for r in outside if r["sign"] is None or r["sign"] != (r["delta"] < 0))
    out_err = sum(1 for r in outside if r["out"] is not True)
    inside_out = sum(1 for r in rows if dz_lo < r["delta"] < dz_hi and r["out"] is not False)
    early_err = sum(1 for r in rows if not r["early_ok"] or
                    (abs(r["delta"] - zero) > 2 * BBPD_STEP and r["early"] != (r["delta"] < zero)))
    return sign_err, out_err, inside_out, early_err


def measure_all(name):
    """Coarse pass, then one fine pass. Returns the counted rows, (zero, dz_lo, dz_hi), the window edges'
    hysteresis (each edge probed again, every probe preceded by a comparison inside the window) and the
    BBPD's fine step."""
    coarse, to_intended = coarse_pass(name)
    zero, dz_lo, dz_hi = analyse(coarse)
    bbpd_points = bbpd_fill(coarse)
    monotonic = fine_offsets(bbpd_points, dz_lo, dz_hi)
    fine = sweep(f"{name}_fine", to_intended(np.r_[monotonic, hysteresis_probes(zero, dz_lo, dz_hi)]))
    rows = coarse + fine[:len(monotonic)]
    zero, dz_lo, dz_hi = analyse(rows)
    probes = fine[len(monotonic) + 1::2]
    inside_lo = flip(probes, "out", -2e-9, zero, True, True)
    inside_hi = flip(probes, "out", zero, 2e-9, True, False)
    hysteresis = max(abs(inside_lo - dz_lo), abs(inside_hi - dz_hi))
    return rows, (zero, dz_lo, dz_hi), hysteresis, bbpd_points[1] - bbpd_points[0]


def clock_edges(name):
    """Slowest 10-90 % rise and fall of ckref and cklogic in a sweep's data (s)."""
    vdd = spice.vdd()
    t, v = spice.waves(spice.folder() / f"{name}.dat", ["ckref", "ckfb", "early", "out", "sign", "cklogic"])
    worst = {}
    for sig in ("ckref", "cklogic"):
        try:
            for edge, a, b in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
                start = measure.crossings(t, v[sig], a * vdd, edge)
                end = measure.crossings(t, v[sig], b * vdd, edge)
                pos = np.searchsorted(end, start)
                keep = pos < len(end)
                if not np.any(keep):
                    raise ValueError(f"no {edge} edges")
                worst[f"{sig}_{edge}"] = float(np.max(end[pos[keep]] - start[keep]))
        except ValueError as err:
            raise spice.SimError(f"{name}: {sig}: {err}") from None
    return worst


def hysteresis_probes(zero, dz_lo, dz_hi):
    """Each window edge probed again in 2 * DZ_STEP steps, every probe preceded by a comparison at the zero."""
    edge_steps = np.arange(-7, 8) * DZ_STEP
    return np.ravel([[zero, e] for e in np.r_[dz_lo + 2 * edge_steps, dz_hi + 2 * edge_steps]])


# the fine pass follows the coarse pass's result; decks() writes it at these nominal tt values instead
NOMINAL = dict(bracket=(-20e-12, 5e-12), zero=-6e-12, dz_lo=-380e-12, dz_hi=380e-12)


def decks(name="detector"):
    """The decks main() runs: the coarse pass, and the fine pass at NOMINAL with its hysteresis probes."""
    return nominal_decks(name, NOMINAL, hysteresis_probes(NOMINAL["zero"], NOMINAL["dz_lo"], NOMINAL["dz_hi"]))


def main():
    rows, (zero, dz_lo, dz_hi), hysteresis, bbpd_step = measure_all("detector")
    sign_err, out_err, inside_out, early_err = errors(rows, zero, dz_lo, dz_hi)
    # clk-q away from the zero; within a few ps of it the comparator is metastable and resolves later
    clk_q = [r["clk_q"] for r in rows if r["clk_q"] is not None and abs(r["delta"] - zero) >= 10e-12]
    if not clk_q:
        raise spice.SimError("early never changed away from its zero")
    slow = [abs(r["delta"] - zero) for r in rows if r["clk_q"] is not None and r["clk_q"] > 1e-9]
    spice.figure("bbpd_zero_ps", zero * 1e12)
    spice.figure("bbpd_resolution_ps", bbpd_step * 1e12)
    spice.figure("bbpd_clk_q_ns", max(clk_q) * 1e9)
    spice.figure("bbpd_errors", early_err)
    spice.figure("bbpd_slow_decisions", len(slow))
    spice.figure("bbpd_slow_within_ps", max(slow, default=0.0) * 1e12)
    spice.figure("dzd_zero_ps", 0.5 * (dz_lo + dz_hi) * 1e12)
    spice.figure("tau_dz_ps", 0.5 * (dz_hi - dz_lo) * 1e12)
    spice.figure("dz_lo_ps", dz_lo * 1e12)
    spice.figure("dz_hi_ps", dz_hi * 1e12)
    spice.figure("dz_resolution_ps", DZ_STEP * 1e12)
    spice.figure("dz_hysteresis_ps", hysteresis * 1e12)
    spice.figure("sign_errors", sign_err)
    spice.figure("out_errors", out_err)
    spice.figure("out_inside_errors", inside_out)
    spice.figure("comparisons", len(rows))
    for key, value in clock_edges("detector_coarse").items():
        spice.figure(f"{key}_ps", value * 1e12)


if __name__ == "__main__":
    main()
