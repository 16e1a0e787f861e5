"""Block behaviour for the loop model, fitted from one corner's block simulations: DCO period over every
(coarse, fine) code, DTC delay per code, and the loop.Blocks record built from them; the DCO about one channel
(ChannelDco) for the spur and noise runs."""

import numpy as np

from model import loop

COARSE_BITS, FINE_MAX = 9, 255
COARSE_CODES = 2 ** COARSE_BITS


def ladder():
    """Coarse codes of the first pass: bits switched in from the LSB up (0, 1, 3, ... 511). Each code only
    turns bits on, so no off-switch drain has to recover between codes."""
    return [2 ** j - 1 for j in range(COARSE_BITS + 1)]


def dense_codes(lo, hi, spacing=16):
    """Both sides of every carry at a multiple of spacing within [lo, hi], and the ends: interpolation between
    neighbouring measured codes then never crosses a carry of bit log2(spacing) or above."""
    lo, hi = max(0, int(lo)), min(COARSE_CODES - 1, int(hi))
    if lo > hi:
        raise ValueError("empty code range")
    codes = {lo, hi}
    for m in range(-(-lo // spacing) * spacing, hi + 1, spacing):
        codes |= {c for c in (m - 1, m) if lo <= c <= hi}
    return sorted(codes)


class Dco:
    """DCO period T(coarse, fine) from measured codes: at fine 0 interpolated over the code between measured
    codes, the fine gain K_T (period per fine LSB) from codes also measured at fine 255, interpolated the same
    way, linear in the fine code. No additivity of the bank is assumed: a carry between two measured codes
    is not seen, so the measured codes straddle the carries that matter."""

    def __init__(self, fine0, fine255):
        """fine0, fine255: {coarse code: period (s)}; fine0 must hold codes 0 and 511."""
        if 0 not in fine0 or COARSE_CODES - 1 not in fine0:
            raise ValueError("the DCO table needs coarse codes 0 and 511 at fine 0")
        if len(fine255) < 1 or not set(fine255) <= set(fine0):
            raise ValueError("codes measured at fine 255 must also be measured at fine 0")
        codes = sorted(fine0)
        self.measured = codes
        self.low = np.interp(np.arange(COARSE_CODES), codes, [fine0[c] for c in codes])
        kt_codes = sorted(fine255)
        kt = np.array([(fine255[c] - fine0[c]) / FINE_MAX for c in kt_codes])
        if np.any(kt <= 0):
            raise ValueError(f"fine bank does not slow the DCO at coarse {kt_codes[int(np.argmin(kt))]}")
        self.kt = np.interp(np.arange(COARSE_CODES), kt_codes, kt)
        self.high = self.low + FINE_MAX * self.kt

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


def locate(fine0, freq):
    """Rough coarse code for freq from a few codes at fine 0 (period interpolated over the code)."""
    codes = sorted(fine0)
    periods = np.array([fine0[c] for c in codes])
    order = np.argsort(periods)
    return int(round(np.interp(1 / freq, periods[order], np.array(codes)[order])))


class Dtc:
    """DTC delay above code (0, 0): a table over the coarse taps at fine 0 plus a fine table at coarse 0.

    Measured taps and fine codes keep their values; others are interpolated linearly. Separable in dc and df:
    the fine stage loads the line's end, after the tap mux. coarse_max: the highest tap the table covers (a
    bench that measures only the taps its loop reaches); a code above it raises."""

    def __init__(self, codes, delays, coarse_max=31):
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
        if not 1 <= coarse_max <= 31:
            raise ValueError(f"coarse_max {coarse_max} is not a tap of the line (1..31)")
        if len(taps) < 2 or len(fines) < 2 or taps[-1] < coarse_max or fines[-1] < 127:
            raise ValueError(f"DTC table needs dc up to {coarse_max} at df 0 and df up to 127 at dc 0")
        self.coarse_max = coarse_max
        tap_d = [np.mean(table[(dc, 0)]) - self.t0 for dc in taps]
        fine_d = [np.mean(table[(0, df)]) - self.t0 for df in fines]
        self.coarse = np.interp(np.arange(32), taps, tap_d)
        self.fine = np.interp(np.arange(128), fines, fine_d)
        self.tap = float(np.polyfit(taps, tap_d, 1)[0])
        self.lsb = float(self.fine[127] / 127)
        if self.tap <= 0 or self.lsb <= 0:
            raise ValueError(f"DTC delay does not rise with code: tap {self.tap:.3g} s, LSB {self.lsb:.3g} s")
        mixed = [(c, np.mean(v)) for c, v in table.items() if c[0] and c[1] and c[0] <= coarse_max]
        self.separable_error = max((abs(d - self.t0 - self.delay(*c)) for c, d in mixed), default=0.0)

    def delay(self, dc, df):
        if dc > self.coarse_max:
            raise ValueError(f"DTC code {dc} is above the table's last tap {self.coarse_max}")
        return self.coarse[dc] + self.fine[df]

    def inl(self):
        """Worst deviation (s) of the tap table (to coarse_max) and the fine table from their end-point lines."""
        k = self.coarse_max
        tap_line = np.arange(k + 1) * self.coarse[k] / k
        fine_line = np.arange(128) * self.fine[127] / 127
        return float(max(np.max(np.abs(self.coarse[:k + 1] - tap_line)), np.max(np.abs(self.fine - fine_line))))


def blocks(dco, dtc, window, retime_lag):
    """loop.Blocks from the fitted DCO and DTC, the detectors' window and the retime flop's clock-to-q."""
    return loop.Blocks(period=dco.period, dtc_delay=dtc.delay, fixed_delay=retime_lag + dtc.t0,
                       bbpd_zero=window["bbpd_zero"], dz_centre=0.5 * (window["dz_lo"] + window["dz_hi"]),
                       tau_dz=window["tau_dz"])


FINE_MID = 128


class ChannelDco:
    """The DCO about one channel: its period at fine 128, the measured period per fine LSB either side. In lock
    the DCO runs at the channel's period whatever its band; the fine gain sets the bang-bang step. The coarse
    code is not modelled: the aid may act in the start-up transient (a phase jump here, without its band step),
    and a run in which it acts during the record fails."""

    def __init__(self, t_dco, kt):
        if not (t_dco > 0 and kt > 0):
            raise ValueError(f"DCO period {t_dco:.3g} s and fine gain {kt:.3g} s must be positive")
        self.t_dco, self.kt = t_dco, kt

    def period(self, coarse, fine):
        return self.t_dco + (fine - FINE_MID) * self.kt
