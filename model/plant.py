"""Block behaviour for the loop model, fitted from one corner's block simulations: DCO period over every
(coarse, fine) code, DTC delay per code, and the loop.Blocks record built from them."""

import numpy as np
from scipy.optimize import least_squares

from model import loop

COARSE_BITS, FINE_MAX = 9, 255
COARSE_CODES = 2 ** COARSE_BITS


def coarse_ladders():
    """Coarse codes measured: bits switched in from the LSB up (0, 1, 3, ... 511), then from the MSB down
    (256, 384, ... 510). Each ladder only turns bits on, so no off-switch drain recovery between codes."""
    up = [2 ** j - 1 for j in range(COARSE_BITS + 1)]
    down = [COARSE_CODES - 2 ** j for j in range(COARSE_BITS - 1, 0, -1)]
    return up + down


def bit_matrix(codes):
    codes = np.asarray(codes, int)
    return (codes[:, None] >> np.arange(COARSE_BITS)) & 1


def fit_coarse(codes, periods):
    """Period of every coarse code from measured ones: capacitance additive in the bits (one weight a bit),
    period quadratic in it (the ring's delay is not linear in load). Returns (periods[512], worst residue)."""
    codes, periods = np.asarray(codes, int), np.asarray(periods, float)
    bits = bit_matrix(codes)
    if len(codes) < COARSE_BITS + 3 or not np.all(bits.any(axis=0)):
        raise ValueError("coarse fit needs every bit switched in and more codes than unknowns")
    base = periods[codes == 0]
    if len(base) == 0:
        raise ValueError("coarse fit needs code 0")
    scale = periods.max() - periods.min()
    if scale <= 0:
        raise ValueError("coarse periods do not change with the code")
    unit = periods / scale                          # fit in units of the span: well-conditioned
    weights0, *_ = np.linalg.lstsq(bits, unit - unit[codes == 0][0], rcond=None)

    def model(x, b):
        load = b @ x[:COARSE_BITS]
        return x[COARSE_BITS] + load + x[COARSE_BITS + 1] * load ** 2

    x0 = np.r_[weights0, unit[codes == 0][0], 0.0]
    fit = least_squares(lambda x: model(x, bits) - unit, x0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    every = model(fit.x, bit_matrix(np.arange(COARSE_CODES))) * scale
    residue = float(np.max(np.abs(model(fit.x, bits) * scale - periods)))
    return every, residue


class Dco:
    """DCO period T(coarse, fine): fitted bands at fine 0 and 255, linear in the fine code between them."""

    def __init__(self, codes, period_fine0, period_fine255):
        self.low, self.residue_low = fit_coarse(codes, period_fine0)
        self.high, self.residue_high = fit_coarse(codes, period_fine255)
        self.kt = (self.high - self.low) / FINE_MAX   # period per fine LSB, per band
        if np.any(self.kt <= 0):
            raise ValueError(f"fine bank does not slow the DCO at coarse {int(np.argmin(self.kt))}")

    def period(self, coarse, fine):
        return self.low[coarse] + fine * self.kt[coarse]

    def codes_for(self, freq, fine_target=128):
        """The coarse code whose band reaches freq with the fine code nearest fine_target, and that fine code."""
        fine = (1 / freq - self.low) / self.kt
        inside = np.nonzero((fine >= 0) & (fine <= FINE_MAX))[0]
        if len(inside) == 0:
            raise ValueError(f"{freq / 1e6:.1f} MHz is outside every coarse band")
        best = inside[np.argmin(np.abs(fine[inside] - fine_target))]
        return int(best), int(round(fine[best]))

    def overlap_pct(self):
        """Overlap of bands k and k+1 as a share of band k's fine range (the DCO bench's definition)."""
        f_top, f_bottom = 1 / self.low, 1 / self.high
        return (f_top[1:] - f_bottom[:-1]) / (f_top[:-1] - f_bottom[:-1]) * 100


class Dtc:
    """DTC delay above code (0, 0): a table over the coarse taps at fine 0 plus a fine table at coarse 0.

    Measured taps and fine codes keep their values; others are interpolated linearly. Separable in dc and df:
    the fine stage loads the line's end, after the tap mux."""

    def __init__(self, codes, delays):
        codes = [(int(dc), int(df)) for dc, df in codes]
        delays = np.asarray(delays, float)
        table = {}
        for code, d in zip(codes, delays):
            table.setdefault(code, []).append(d)
        if (0, 0) not in table:
            raise ValueError("DTC table needs code (0, 0)")
        self.t0 = float(np.mean(table[(0, 0)]))
        taps = sorted(dc for dc, df in table if df == 0)
        fines = sorted(df for dc, df in table if dc == 0)
        if len(taps) < 2 or len(fines) < 2 or taps[-1] < 31 or fines[-1] < 127:
            raise ValueError("DTC table needs dc up to 31 at df 0 and df up to 127 at dc 0")
        tap_d = [np.mean(table[(dc, 0)]) - self.t0 for dc in taps]
        fine_d = [np.mean(table[(0, df)]) - self.t0 for df in fines]
        self.coarse = np.interp(np.arange(32), taps, tap_d)
        self.fine = np.interp(np.arange(128), fines, fine_d)
        self.tap = float(np.polyfit(taps, tap_d, 1)[0])
        self.lsb = float(self.fine[127] / 127)
        if self.tap <= 0 or self.lsb <= 0:
            raise ValueError(f"DTC delay does not rise with code: tap {self.tap:.3g} s, LSB {self.lsb:.3g} s")
        mixed = [(c, np.mean(v)) for c, v in table.items() if c[0] and c[1]]
        self.separable_error = max((abs(d - self.t0 - self.delay(*c)) for c, d in mixed), default=0.0)

    def delay(self, dc, df):
        return self.coarse[dc] + self.fine[df]

    def inl(self):
        """Worst deviation (s) of the tap and fine tables from their end-point lines."""
        tap_line = np.arange(32) * self.coarse[31] / 31
        fine_line = np.arange(128) * self.fine[127] / 127
        return float(max(np.max(np.abs(self.coarse - tap_line)), np.max(np.abs(self.fine - fine_line))))


def blocks(dco, dtc, window, retime_lag):
    """loop.Blocks from the fitted DCO and DTC, the detectors' window and the retime flop's clock-to-q."""
    return loop.Blocks(period=dco.period, dtc_delay=dtc.delay, fixed_delay=retime_lag + dtc.t0,
                       bbpd_zero=window["bbpd_zero"], dz_centre=0.5 * (window["dz_lo"] + window["dz_hi"]),
                       tau_dz=window["tau_dz"])
